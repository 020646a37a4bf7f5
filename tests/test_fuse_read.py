# Tests of the fuse read model
import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fuse_read  # noqa: E402
from fuse_read import LINK_OHM, Column  # noqa: E402

DISTRIBUTION = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model",
                            "fuse_distribution.toml")


def column(**changes):
    values = dict(supply=3.3, v_reference=0.66, r_load=50e3, r_cell=1000.0, c_bitline=1e-12,
                  t_sense=1e-6, offset=0.0, sigma=0.01)
    values.update(changes)
    return Column(**values)


def distribution(**changes):
    values = dict(blown_median=100e3, blown_sigma=0.5, tail_weight=1e-4, tail_median=12e3,
                  tail_sigma=0.2, unblown_median=53.0, unblown_sigma=0.32)
    values.update(changes)
    return fuse_read.FuseDistribution(**values)


class Settling(unittest.TestCase):
    def test_settled_bitline_is_the_divider(self):
        print("model test: settled bitline")
        # 10 kOhm of path under 50 kOhm of load: 3.3 V x 10 / 60
        v = fuse_read.bitline_voltage(column(), 9000 + LINK_OHM)
        self.assertAlmostEqual(v, 0.55, places=6)

    def test_one_time_constant(self):
        print("model test: one time constant")
        # tau = 1 pF x (50 k || 10 k) = 8.333 ns, so the bitline is 1 - 1/e of 0.55 V
        v = fuse_read.bitline_voltage(column(t_sense=1e-12 * 50e3 * 10e3 / 60e3), 9000 + LINK_OHM)
        self.assertAlmostEqual(v, 0.55 * (1 - math.exp(-1)), places=6)


class Threshold(unittest.TestCase):
    def test_settled_threshold(self):
        print("model test: settled threshold")
        # k = 0.2: RL k / (1 - k) = 12.5 kOhm of path, less the cell, plus its own link
        expected = 12500 - 1000 + LINK_OHM
        self.assertAlmostEqual(fuse_read.steady_threshold(column()), expected, places=6)
        self.assertAlmostEqual(fuse_read.threshold(column()) / expected, 1.0, places=6)

    def test_positive_offset_raises_threshold(self):
        print("model test: offset sign")
        # A latch that needs INP 10 mV above INN wants 10 mV more bitline. dV/dR at 12.5 kOhm of
        # path is 3.3 x 50 k / 62.5 k^2 = 42.24 uV/Ohm, so about 237 Ohm more.
        shift = fuse_read.threshold(column(offset=0.01)) - fuse_read.threshold(column())
        self.assertGreater(shift, 200)
        self.assertLess(shift, 280)

    def test_short_sense_time_raises_threshold(self):
        print("model test: settling raises the threshold")
        settled = fuse_read.threshold(column())
        early = fuse_read.threshold(column(t_sense=20e-9))
        self.assertGreater(early, settled * 1.05)

    def test_no_crossing_fails(self):
        print("model test: a threshold out of range fails")
        with self.assertRaises(ValueError):
            fuse_read.threshold(column(), low=20e3, high=1e6)


class ErrorRate(unittest.TestCase):
    def test_half_at_threshold(self):
        print("model test: error rate at the threshold")
        c = column()
        self.assertAlmostEqual(fuse_read.error_rate_blown(c, fuse_read.threshold(c)), 0.5, places=6)

    def test_one_sigma(self):
        print("model test: error rate one sigma out")
        c = column()
        # A blown link whose bitline sits one sigma (10 mV) above VREF reads 0 with P = 0.1587
        r_path = (0.67 * 50e3) / (3.3 - 0.67)
        rate = fuse_read.error_rate_blown(c, r_path - 1000 + LINK_OHM)
        self.assertAlmostEqual(fuse_read.margin_blown(c, r_path - 1000 + LINK_OHM), 1.0, places=6)
        self.assertAlmostEqual(fuse_read.margin_unblown(c, r_path - 1000 + LINK_OHM), -1.0, places=6)
        self.assertAlmostEqual(rate, 0.158655, places=5)
        self.assertAlmostEqual(fuse_read.error_rate_unblown(c, r_path - 1000 + LINK_OHM), 0.841345,
                               places=5)

    def test_population_of_one_resistance(self):
        print("model test: a narrow distribution gives its median's rate")
        c = column()
        r_path = (0.67 * 50e3) / (3.3 - 0.67)
        median = r_path - 1000 + LINK_OHM
        fuses = distribution(blown_median=median, blown_sigma=1e-4, tail_weight=0.0)
        self.assertAlmostEqual(fuse_read.error_rate_blown_population(c, fuses), 0.158655, places=4)

    def test_tail_weight_counts(self):
        print("model test: the low tail's weight")
        c = column()
        fuses = distribution(blown_median=1e6, blown_sigma=0.1, tail_weight=0.01,
                             tail_median=5000.0, tail_sigma=1e-4)
        # the body never errs, the tail sits far below the threshold and always does
        self.assertAlmostEqual(fuse_read.error_rate_blown_population(c, fuses), 0.01, places=6)

    def test_rate_floor(self):
        print("model test: rates below the floor are stated as the bound")
        self.assertEqual(fuse_read.stated_rate(2e-69), (1e-12, True))
        self.assertEqual(fuse_read.stated_rate(1e-12), (1e-12, False))
        self.assertEqual(fuse_read.stated_rate(2.2e-7), (2.2e-7, False))


class Confidence(unittest.TestCase):
    def test_chi_square_quantiles(self):
        print("model test: chi-square quantiles against the tables")
        for probability, dof, expected in ((0.05, 1, 0.003932), (0.05, 4, 0.711), (0.05, 9, 3.325),
                                           (0.05, 29, 17.708), (0.95, 9, 16.919),
                                           (0.975, 4, 11.143)):
            with self.subTest(probability=probability, dof=dof):
                quantile = fuse_read.chi_square_quantile(probability, dof)
                self.assertAlmostEqual(quantile / expected, 1.0, places=3)

    def test_two_degrees_of_freedom(self):
        print("model test: chi-square with two degrees of freedom")
        # P(chi2 < x) = 1 - exp(-x / 2) at two degrees of freedom
        self.assertAlmostEqual(fuse_read.chi_square_cdf(3.0, 2), 1 - math.exp(-1.5), places=12)

    def test_upper_bound_of_sigma(self):
        print("model test: upper 95 % bound of a sample sigma")
        # sqrt(9 / 3.325) and sqrt(29 / 17.708)
        self.assertAlmostEqual(fuse_read.sigma_upper_bound(8e-3, 10) / 8e-3, 1.6452, places=3)
        self.assertAlmostEqual(fuse_read.sigma_upper_bound(8e-3, 30) / 8e-3, 1.2797, places=3)

    def test_bad_confidence_input_fails(self):
        print("model test: a quantile or bound out of range fails")
        for call in (lambda: fuse_read.chi_square_quantile(0.0, 9),
                     lambda: fuse_read.chi_square_quantile(1.0, 9),
                     lambda: fuse_read.chi_square_quantile(0.05, 0),
                     lambda: fuse_read.sigma_upper_bound(8e-3, 1),
                     lambda: fuse_read.sigma_upper_bound(8e-3, 10, confidence=1.0)):
            with self.assertRaises(ValueError):
                call()


class Calibration(unittest.TestCase):
    def test_first_passing_tap_plus_one(self):
        print("model test: calibration keeps the first passing tap plus one")
        c = column()
        times = [1e-9, 2e-9, 20e-9, 40e-9, 60e-9, 80e-9, 100e-9, 120e-9]
        references = [0.66] * 8
        # 12 kOhm gives 0.582 V at 20 ns and 0.665 V at 40 ns against 0.66 V, so tap 3 is the
        # first to pass
        self.assertEqual(fuse_read.calibrated_tap(c, times, references), (4, True))

    def test_no_tap_passes(self):
        print("model test: calibration with no passing tap")
        c = column()
        self.assertEqual(fuse_read.calibrated_tap(c, [1e-12] * 8, [0.66] * 8), (7, False))


class Inputs(unittest.TestCase):
    def test_missing_or_garbled_input_fails(self):
        print("model test: missing and garbled inputs")
        for name, value in (("r_load", 0.0), ("sigma", float("nan")), ("c_bitline", None),
                            ("t_sense", -1e-9), ("v_reference", 3.5)):
            with self.subTest(name=name), self.assertRaises(ValueError):
                column(**{name: value})

    def test_shipped_distribution(self):
        print("model test: the shipped fuse distribution")
        fuses = fuse_read.load_distribution(DISTRIBUTION)
        self.assertEqual(fuses, distribution())

    def test_missing_or_garbled_distribution_fails(self):
        print("model test: missing and garbled fuse distributions")
        with open(DISTRIBUTION) as handle:
            shipped = handle.read()
        for name, text in (("empty", ""),
                           ("no table", shipped.replace("[unblown]", "")),
                           ("no key", shipped.replace("sigma = 0.5\n", "")),
                           ("misspelt key", shipped.replace("weight =", "wieght =")),
                           ("text value", shipped.replace("= 0.2", '= "0.2"')),
                           ("negative sigma", shipped.replace("= 0.32", "= -0.32")),
                           ("weight above one", shipped.replace("= 1e-4", "= 1.5")),
                           ("broken syntax", shipped.replace("= 100e3", "= 100 kOhm"))):
            with self.subTest(name=name), tempfile.TemporaryDirectory() as folder:
                self.assertNotEqual(text, shipped)
                path = os.path.join(folder, "fuses.toml")
                with open(path, "w") as handle:
                    handle.write(text)
                with self.assertRaises(ValueError):
                    fuse_read.load_distribution(path)

    def test_netlist_without_bitline_fails(self):
        print("model test: a netlist with no bitline capacitance")
        sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
        import bench
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(".subckt sense_column BL VSS\nC1 Q VSS 1f\n.ends\n")
        try:
            with self.assertRaises(SystemExit):
                bench.bitline_wiring(handle.name)
        finally:
            os.unlink(handle.name)


if __name__ == "__main__":
    unittest.main()
