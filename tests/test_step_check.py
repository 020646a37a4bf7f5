# Tests of the step-tolerance comparison
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import step_check  # noqa: E402

SHIPPED = """Configured netlists
wake tt: t_wake_us=5.6818, iboot_mean_ma=0.4614, bit_errors=0, valid=1
wake sf: t_wake_us=5.6818, iboot_mean_ma=0.514, bit_errors=0, valid=1
row wake_time, met: 5.6818 us (at most 20) at tt
"""
TIGHT = """wake tt: t_wake_us=5.6818, iboot_mean_ma=0.4600, bit_errors=0, valid=1
wake sf: t_wake_us=5.6818, iboot_mean_ma=0.514, bit_errors=0, valid=1
"""


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class StepCheckTest(unittest.TestCase):
    def test_reads_each_run(self):
        runs = step_check.read_results(write(SHIPPED))
        self.assertEqual(set(runs), {"wake tt", "wake sf"})
        self.assertEqual(runs["wake tt"]["iboot_mean_ma"], "0.4614")

    def test_point_is_part_of_the_key(self):
        runs = step_check.read_results(write("access tt temp=-40: t_hold_ns=105.1\n"))
        self.assertEqual(set(runs), {"access tt temp=-40"})

    def test_figures_may_differ_and_decisions_agree(self):
        lines, disagreements = step_check.compare(step_check.read_results(write(SHIPPED)),
                                                  step_check.read_results(write(TIGHT)))
        self.assertEqual(disagreements, [])
        changed = [line for line in lines if "iboot_mean_ma" in line and "wake tt" in line]
        self.assertIn("+0.304 %", changed[0])

    def test_a_flipped_decision_is_listed_either_way(self):
        flipped = TIGHT.replace("bit_errors=0, valid=1\nwake sf", "bit_errors=3, valid=0\nwake sf")
        for first, second in ((SHIPPED, flipped), (flipped, SHIPPED)):
            _, disagreements = step_check.compare(step_check.read_results(write(first)),
                                                  step_check.read_results(write(second)))
            self.assertEqual(len(disagreements), 2)
            self.assertTrue(all(line.startswith("wake tt") for line in disagreements))

    def test_a_missing_run_is_listed(self):
        _, disagreements = step_check.compare(step_check.read_results(write(SHIPPED)),
                                              step_check.read_results(write(TIGHT.split("\n")[0])))
        self.assertEqual(disagreements, ["wake sf: run only in shipped"])

    def test_a_log_without_figures_fails(self):
        with self.assertRaises(ValueError):
            step_check.read_results(write("ngspice stopped\n"))

    def test_a_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            step_check.read_results(write("wake tt: t_wake_us=5.68, =0\n"))


if __name__ == "__main__":
    unittest.main()
