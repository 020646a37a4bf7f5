# Tests of the capture setup and hold margins
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import capture_margins  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "capture_margins.py")
SUPPLY = 1.8
NS = 1e-9


def ramp(points, times):
    """Piecewise-linear waveform through (time in ns, volts) points, sampled at times."""
    values = []
    for t in times:
        ns = t / NS
        if ns <= points[0][0]:
            values.append(points[0][1])
            continue
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if t0 <= ns <= t1:
                values.append(v0 + (v1 - v0) * (ns - t0) / (t1 - t0))
                break
        else:
            values.append(points[-1][1])
    return values


def clock(times):
    """10 MHz clock with 1 ns edges centred on 200, 300, ... 700 ns."""
    points = [(0, 0)]
    for edge in range(200, 800, 100):
        points += [(edge - 0.5, 0), (edge + 0.5, SUPPLY), (edge + 49.5, SUPPLY), (edge + 50.5, 0)]
    return ramp(points, times)


def columns(signals, enable=((305, 404.5),)):
    """A table as the benches write it: clock, capture enable, core supply, latch outputs."""
    times = [i * 0.1 * NS for i in range(8000)]
    points = [(0, 0)]
    for rise, fall in enable:
        points += [(rise - 0.25, 0), (rise + 0.25, SUPPLY), (fall - 0.25, SUPPLY), (fall + 0.25, 0)]
    table = {"time": times, "v(clk)": clock(times), "v(capture)": ramp(points, times),
             "v(vddc)": [SUPPLY] * len(times)}
    for index, signal in enumerate(signals):
        table[f"v(qc{index})"] = ramp(signal, times)
    return table


# A 1 read: low until SAEN, rising from 339.5 to 341.5 ns, and reset by the next precharge at
# 504.5 ns
ONE = [(0, 0), (339.5, 0), (341.5, SUPPLY), (504.5, SUPPLY), (506.5, 0)]
# A 1 read whose edge runs through the 400 ns capture edge
LATE = [(0, 0), (398, 0), (401, SUPPLY), (504.5, SUPPLY), (506.5, 0)]
# A 1 read that arrives at 419 ns, after the capture took a 0
AFTER = [(0, 0), (419, 0), (421, SUPPLY)]
# A 0 read after a 1: falls at the launch and stays low
FALL = [(0, SUPPLY), (209, SUPPLY), (211, 0)]
# A 1 read that settles at 370 ns and is reset at 550 ns
SHORT = [(0, 0), (369, 0), (371, SUPPLY), (549, SUPPLY), (551, 0)]
QUIET = [(0, 0)]
# A 1 read in the second read only, settling at 680 ns
SECOND = [(0, 0), (679, 0), (681, SUPPLY)]


def crossing(start, end, level):
    """Time in ns at which a straight edge from 0 to SUPPLY over start..end reaches level."""
    return start + (end - start) * level / SUPPLY


class CaptureMarginTest(unittest.TestCase):
    def test_capture_edge_is_the_clock_edge_before_the_enable_falls(self):
        table = columns([ONE])
        edges = capture_margins.capture_edges(table["time"], table["v(clk)"], table["v(capture)"],
                                              SUPPLY / 2)
        self.assertEqual(len(edges), 1)
        self.assertAlmostEqual(edges[0] / NS, 400.0, delta=0.05)

    def test_known_setup_and_hold(self):
        table = columns([ONE])
        setup, hold = capture_margins.margins(table["time"], table["v(qc0)"], 400 * NS, SUPPLY)
        self.assertAlmostEqual(setup / NS, 400 - crossing(339.5, 341.5, 0.9 * SUPPLY), delta=0.05)
        self.assertAlmostEqual(hold / NS, 504.5 + 2 * 0.1 - 400, delta=0.05)

    def test_late_signal_gives_negative_setup(self):
        table = columns([LATE])
        setup, hold = capture_margins.margins(table["time"], table["v(qc0)"], 400 * NS, SUPPLY)
        self.assertAlmostEqual(setup / NS, 400 - (398 + 3 * 0.9), delta=0.05)
        self.assertLess(setup, 0)
        self.assertEqual(hold, 0.0)

    def test_data_after_the_edge_is_a_short_hold(self):
        # The logic took a 0, so the late 1 shows as the 0 leaving its band 19.2 ns later
        table = columns([AFTER])
        setup, hold = capture_margins.margins(table["time"], table["v(qc0)"], 400 * NS, SUPPLY)
        self.assertIsNone(setup)
        self.assertAlmostEqual(hold / NS, 419 + 2 * 0.1 - 400, delta=0.05)

    def test_falling_output_settles_at_the_low_band(self):
        table = columns([FALL])
        setup, hold = capture_margins.margins(table["time"], table["v(qc0)"], 400 * NS, SUPPLY)
        self.assertAlmostEqual(setup / NS, 400 - (209 + 2 * 0.9), delta=0.05)
        self.assertIsNone(hold)

    def test_quiet_output_sets_no_margin(self):
        table = columns([QUIET])
        self.assertEqual(capture_margins.margins(table["time"], table["v(qc0)"], 400 * NS, SUPPLY),
                         (None, None))

    def test_worst_is_taken_in_either_order(self):
        for order in ([ONE, SHORT], [SHORT, ONE]):
            table = columns(order)
            names = ["v(qc0)", "v(qc1)"]
            setup, hold, count = capture_margins.worst_margins(table, names)
            self.assertEqual(count, 1)
            self.assertAlmostEqual(setup / NS, 400 - crossing(369, 371, 0.9 * SUPPLY), delta=0.05)
            self.assertAlmostEqual(hold / NS, 504.5 + 0.2 - 400, delta=0.05)

    def test_every_capture_counts(self):
        # Captures at 400 and 700 ns; only the second sees SECOND settle, 19.2 ns before it
        table = columns([ONE, SHORT, SECOND], enable=((305, 404.5), (605, 704.5)))
        setup, hold, count = capture_margins.worst_margins(table, ["v(qc0)", "v(qc1)", "v(qc2)"])
        self.assertEqual(count, 2)
        self.assertAlmostEqual(setup / NS, 700 - crossing(679, 681, 0.9 * SUPPLY), delta=0.05)
        self.assertAlmostEqual(hold / NS, 504.5 + 0.2 - 400, delta=0.05)

    def test_no_capture_fails(self):
        table = columns([ONE], enable=())
        with self.assertRaises(ValueError):
            capture_margins.worst_margins(table, ["v(qc0)"])

    def test_enable_without_a_clock_edge_fails(self):
        table = columns([ONE], enable=((105, 154.5),))
        with self.assertRaises(ValueError):
            capture_margins.worst_margins(table, ["v(qc0)"])


class TableTest(unittest.TestCase):
    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        handle.write(text)
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        return handle.name

    def test_reads_named_columns(self):
        path = self.write(" time v(clk)\n 0 0\n 1e-9 1.8\n")
        table = capture_margins.read_table(path)
        self.assertEqual(table["v(clk)"], [0.0, 1.8])

    def test_missing_header_fails(self):
        path = self.write(" 0 0\n 1e-9 1.8\n")
        with self.assertRaises(ValueError):
            capture_margins.read_table(path)

    def test_short_row_fails(self):
        path = self.write(" time v(clk)\n 0 0\n 1e-9\n")
        with self.assertRaises(ValueError):
            capture_margins.read_table(path)

    def test_garbled_number_fails(self):
        path = self.write(" time v(clk)\n 0 0\n 1e-9 x1.8\n")
        with self.assertRaises(ValueError):
            capture_margins.read_table(path)

    def test_missing_latch_outputs_fail_the_script(self):
        path = self.write(" time v(clk) v(capture) v(vddc) v(qc0)\n 0 0 0 1.8 0\n 1e-9 0 0 1.8 0\n")
        done = subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("t_setup_ns", done.stdout)

    def test_missing_file_fails_the_script(self):
        done = subprocess.run([sys.executable, SCRIPT, "/nonexistent/capture.txt"], capture_output=True,
                              text=True)
        self.assertNotEqual(done.returncode, 0)


if __name__ == "__main__":
    unittest.main()
