# Tests of the memory bench stimulus
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stimulus  # noqa: E402

OPERATIONS = os.path.join(os.path.dirname(__file__), "cases", "memory_ops.txt")
FULL = os.path.join(os.path.dirname(__file__), "cases", "full_pattern.txt")


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def level_at(points, time):
    level = points[0][1]
    for when, new in sorted(points, key=lambda item: item[0]):
        if when <= time:
            level = new
    return level


class StimulusTest(unittest.TestCase):
    def test_memory_operations_match_the_intended_pattern(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import pattern
        operations = stimulus.read_operations(OPERATIONS)
        ones = {(row, column) for row, column, din, event in operations if din == 1}
        intended = pattern.read_pattern(os.path.join(os.path.dirname(OPERATIONS), "memory_pattern.txt"))
        expected = {(r, c) for r in range(16) for c in range(14) if intended[r][c]}
        self.assertEqual(ones, expected)
        self.assertEqual(sum(1 for operation in operations if operation[2] == 0), 1)
        self.assertIn("reset", [operation[3] for operation in operations])
        self.assertIn("wake", [operation[3] for operation in operations])

    def test_first_operation_addresses_row_and_column(self):
        changes, end = stimulus.schedule([(5, 9, 1, "")])
        start = stimulus.START_NS + 0.5
        code = sum(level_at(changes[f"addr{bit}"], start + 1) << bit for bit in range(8))
        self.assertEqual(code, 0x59)
        self.assertEqual(level_at(changes["pgm"], start + 1), 1)
        self.assertEqual(level_at(changes["pgm"], start + 3 * stimulus.PERIOD_NS + 1), 0)
        self.assertEqual(level_at(changes["din"], start + 1), 1)

    def test_address_changes_while_busy(self):
        changes, end = stimulus.schedule([(5, 9, 1, "")])
        later = stimulus.START_NS + 0.5 + 2 * stimulus.PERIOD_NS + 1
        code = sum(level_at(changes[f"addr{bit}"], later) << bit for bit in range(8))
        self.assertEqual(code, 0x6A)
        self.assertEqual(level_at(changes["din"], later), 0)

    def test_reset_event_pulses_rstn_with_pgm_high(self):
        changes, end = stimulus.schedule([(3, 3, 1, "reset")])
        start = stimulus.START_NS + 0.5
        self.assertEqual(level_at(changes["rstn"], start + 7.5 * stimulus.PERIOD_NS), 0)
        self.assertEqual(level_at(changes["rstn"], start + 9 * stimulus.PERIOD_NS), 1)
        self.assertEqual(level_at(changes["pgm"], start + 9 * stimulus.PERIOD_NS), 1)

    def test_slots_follow_each_other(self):
        changes, end = stimulus.schedule([(0, 0, 1, ""), (1, 1, 0, "")])
        self.assertEqual(end, stimulus.START_NS + 2 * stimulus.SLOT_CYCLES * stimulus.PERIOD_NS)
        second = stimulus.START_NS + stimulus.SLOT_CYCLES * stimulus.PERIOD_NS + 1.5
        self.assertEqual(level_at(changes["addr4"], second), 1)
        self.assertEqual(level_at(changes["din"], second), 0)

    def test_pwl_has_one_nanosecond_edges(self):
        text = stimulus.pwl([(0.0, 0), (100.0, 1), (200.0, 0)], "{vcore}")
        self.assertEqual(text, "0 0 100n 0 101n {vcore} 200n {vcore} 201n 0")

    def test_garbled_operation_fails(self):
        with self.assertRaises(ValueError):
            stimulus.read_operations(write("pgm 3 3\n"))
        with self.assertRaises(ValueError):
            stimulus.read_operations(write("pgm 3 3 2\n"))
        with self.assertRaises(ValueError):
            stimulus.read_operations(write("pgm 16 3 1\n"))
        with self.assertRaises(ValueError):
            stimulus.read_operations(write("pgm 3 3 1 twice\n"))

    def test_empty_list_fails(self):
        with self.assertRaises(ValueError):
            stimulus.read_operations(write("# nothing\n"))


class PatternStimulusTest(unittest.TestCase):
    def setUp(self):
        import pattern
        self.pattern = pattern
        self.rows = pattern.read_pattern(FULL)

    def test_every_one_of_the_rows_is_programmed(self):
        operations = stimulus.pattern_operations(self.rows, 2, 3)
        ones = {(row, column) for row, column, din, event in operations if din == 1}
        expected = {(r, c) for r in (2, 3) for c in range(14) if self.rows[r][c]}
        self.assertEqual(ones, expected)
        self.assertEqual(len(operations), len(expected) + 1)

    def test_one_din_zero_operation_on_a_zero_of_the_first_row(self):
        operations = stimulus.pattern_operations(self.rows, 4, 5)
        zeros = [(row, column) for row, column, din, event in operations if din == 0]
        self.assertEqual(len(zeros), 1)
        row, column = zeros[0]
        self.assertEqual(row, 4)
        self.assertEqual(self.rows[row][column], 0)

    def test_row_without_zero_fails(self):
        rows = [[1] * 14 for _ in range(16)]
        with self.assertRaises(ValueError):
            stimulus.pattern_operations(rows, 0, 1)

    def test_earlier_rows_start_programmed(self):
        values = stimulus.programmed_links(self.rows, 4)
        for r in range(16):
            for c in range(14):
                blown = r < 4 and self.rows[r][c]
                expected = 12e3 if blown else self.pattern.UNBLOWN_OHM
                self.assertEqual(values[r][c], expected, f"row {r} column {c}")

    def test_first_part_starts_unblown(self):
        values = stimulus.programmed_links(self.rows, 0)
        self.assertEqual({value for line in values for value in line}, {self.pattern.UNBLOWN_OHM})

    def test_row_range_reads(self):
        self.assertEqual(stimulus.parse_rows("14-15"), (14, 15))
        for text in ("3", "5-4", "15-16", "a-b", "-1-2"):
            with self.assertRaises(ValueError):
                stimulus.parse_rows(text)

    def test_command_writes_stimulus_and_links(self):
        folder = tempfile.mkdtemp()
        out = os.path.join(folder, "stimulus.spice")
        links = os.path.join(folder, "links.spice")
        stimulus.main(["stimulus.py", FULL, out, "--rows", "2-3", "--links", links])
        with open(out) as handle:
            text = handle.read()
        end = stimulus.START_NS + 15 * stimulus.SLOT_CYCLES * stimulus.PERIOD_NS
        self.assertIn(f".param t_program_end={end * 1e-9:g}", text)
        with open(links) as handle:
            text = handle.read()
        self.assertIn("rf_0_2=12000", text)
        self.assertIn("rf_0_0=50.44", text)
        self.assertIn("rf_2_1=50.44", text)

    def test_command_keeps_the_operations_list(self):
        folder = tempfile.mkdtemp()
        out = os.path.join(folder, "stimulus.spice")
        stimulus.main(["stimulus.py", OPERATIONS, out])
        with open(out) as handle:
            text = handle.read()
        self.assertIn(".param t_program_end=2.29e-05", text)

    def test_links_without_rows_fail(self):
        folder = tempfile.mkdtemp()
        with self.assertRaises(SystemExit):
            stimulus.main(["stimulus.py", OPERATIONS, os.path.join(folder, "out.spice"),
                           "--links", os.path.join(folder, "links.spice")])


if __name__ == "__main__":
    unittest.main()
