# Tests of the memory bench stimulus
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import stimulus  # noqa: E402

OPERATIONS = os.path.join(os.path.dirname(__file__), "cases", "memory_ops.txt")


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


if __name__ == "__main__":
    unittest.main()
