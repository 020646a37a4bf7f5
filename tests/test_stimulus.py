# Tests of the memory bench program and links
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pattern  # noqa: E402
import stimulus  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")
OPERATIONS = os.path.join(CASES, "memory_ops.txt")
REPAIR = os.path.join(CASES, "repair_ops.txt")
FULL = os.path.join(CASES, "full_pattern.txt")


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


def ones_of(operations, case):
    """Return (row, column) of every bit that a case's byte programs set."""
    bits = set()
    for step in operations.cases[case]:
        if step[0] == "byte":
            bits |= set(stimulus.byte_bits(step[1], step[2]))
    return bits


class StimulusTest(unittest.TestCase):
    def test_memory_cases_program_the_intended_pattern(self):
        operations = stimulus.read_operations(OPERATIONS)
        intended = pattern.read_pattern(os.path.join(CASES, "memory_pattern.txt"))
        expected = {(r, c) for r in range(16) for c in range(14) if intended[r][c]}
        self.assertEqual(ones_of(operations, 1) | ones_of(operations, 2), expected)
        reads = {step[1] for case in (1, 2) for step in operations.cases[case] if step[0] == "read"}
        self.assertEqual(reads, {r for r, _ in expected})

    def test_memory_cases_hold_the_required_events(self):
        operations = stimulus.read_operations(OPERATIONS)
        events = [step[3] for step in operations.cases[1] + operations.cases[2] if step[0] == "byte"]
        self.assertIn("wake", events)
        self.assertIn("reset", events)
        rows = {r for r, _ in ones_of(operations, 1)}
        self.assertEqual(len(rows), 2, "case 1's byte spans two rows")
        self.assertIn(operations.repair, {c for _, c in ones_of(operations, 1)})
        weak = [link for link, needed in operations.links.items() if needed == 2]
        self.assertTrue(set(weak) & ones_of(operations, 1))

    def test_byte_bits_follow_trim_order(self):
        # Byte 1 bit 1 is trim bit 9 (row 0 column 9), bit 7 is trim bit 15 (row 1 column 1)
        self.assertEqual(stimulus.byte_bits(1, 0b10000010), [(0, 9), (1, 1)])
        self.assertEqual(stimulus.byte_bits(27, 0b10000000), [(15, 13)])
        self.assertEqual(stimulus.byte_bits(0, 0), [])

    def test_program_calls_the_tester_tasks(self):
        operations = stimulus.read_operations(OPERATIONS)
        text = "\n".join(stimulus.program_lines(operations))
        self.assertIn("byte_program(5'd1, 8'b10000010, EVENT_WAKE);", text)
        self.assertIn("byte_program(5'd5, 8'b00000001, EVENT_RESET);", text)
        self.assertIn("read_back(4'd2);", text)
        self.assertLess(text.index("program_case == 1'b0"), text.index("program_case == 1'b1"))

    def test_links_hold_the_preset_repair_and_the_weak_link(self):
        operations = stimulus.read_operations(OPERATIONS)
        text = "\n".join(stimulus.link_lines(operations))
        # Code 1_1001: copies in columns 0, 3, 4 / 5, 8, 9 / 10, 13, 14 of row 16
        for c in (0, 3, 4, 5, 8, 9, 10, 13, 14):
            self.assertNotIn(f"rf_16_{c}=50.44", text)
        for c in (1, 2, 6, 7, 11, 12):
            self.assertIn(f"rf_16_{c}=50.44", text)
        self.assertIn("rf_0_9=50.44", text)
        self.assertIn(".csparam special_links=1 special_row_0=1 special_column_0=1 special_needed_0=2", text)
        self.assertNotIn("special_row_1", text)

    def test_repair_record_has_a_dead_link_and_copies(self):
        operations = stimulus.read_operations(REPAIR)
        text = "\n".join(stimulus.link_lines(operations))
        self.assertIn("special_row_0=4 special_column_0=6 special_needed_0=0", text)
        self.assertIn("rf_1_6=12000", text)
        self.assertNotIn("rf_9_6=50.44", text)
        self.assertIn((4, 6), ones_of(operations, 1))
        self.assertEqual(operations.cases[1][-1], ("wake",))

    def test_garbled_operation_fails(self):
        for text in ("case 1\nbyte 1 1000001\n", "case 1\nbyte 28 00000001\n",
                     "case 1\nbyte 1 00000002\n", "byte 1 00000001\n", "case 3\nread 0\n",
                     "case 1\nread 16\n", "case 1\nbyte 1 00000001 later\n", "repair 14\ncase 1\nread 0\n",
                     "weak 17 0\ncase 1\nread 0\n", "case 1\nfly 1\n"):
            with self.assertRaises(ValueError, msg=text):
                stimulus.read_operations(write(text))

    def test_empty_first_case_fails(self):
        with self.assertRaises(ValueError):
            stimulus.read_operations(write("# nothing\ncase 2\nread 0\n"))

    def test_every_one_of_the_rows_is_programmed(self):
        rows = pattern.read_pattern(FULL)
        operations = stimulus.pattern_operations(rows, 2, 3)
        ones = {(step[1], step[2]) for step in operations.cases[1] if step[0] == "pgm" and step[3] == 1}
        self.assertEqual(ones, {(r, c) for r in (2, 3) for c in range(14) if rows[r][c]})
        self.assertEqual(operations.cases[1][-1], ("wake",))

    def test_one_din_zero_operation_on_a_zero_of_the_first_row(self):
        rows = pattern.read_pattern(FULL)
        operations = stimulus.pattern_operations(rows, 4, 5)
        zeros = [step for step in operations.cases[1] if step[0] == "pgm" and step[3] == 0]
        self.assertEqual(len(zeros), 1)
        self.assertEqual(zeros[0][1], 4)
        self.assertEqual(rows[4][zeros[0][2]], 0)

    def test_earlier_rows_start_programmed(self):
        rows = pattern.read_pattern(FULL)
        operations = stimulus.pattern_operations(rows, 4, 5)
        self.assertEqual(operations.blown, {(r, c) for r in range(4) for c in range(14) if rows[r][c]})

    def test_row_without_zero_fails(self):
        rows = [[1] * 14 for _ in range(16)]
        with self.assertRaises(ValueError):
            stimulus.pattern_operations(rows, 0, 1)

    def test_row_range_reads(self):
        self.assertEqual(stimulus.parse_rows("4-7"), (4, 7))
        for text in ("7-4", "4", "a-b", "15-16"):
            with self.assertRaises(ValueError):
                stimulus.parse_rows(text)

    def test_command_writes_program_and_links(self):
        folder = tempfile.mkdtemp()
        program = os.path.join(folder, "memory_program.svh")
        links = os.path.join(folder, "links.spice")
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stimulus.py"), OPERATIONS,
                                 program, links], capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        with open(program) as handle:
            self.assertIn("byte_program", handle.read())
        with open(links) as handle:
            text = handle.read()
        self.assertIn(".csparam special_links=1 ", text)
        self.assertIn("t_stop_1=", text)

    def test_command_fails_on_a_missing_list(self):
        folder = tempfile.mkdtemp()
        result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "stimulus.py"),
                                 os.path.join(folder, "none.txt"), os.path.join(folder, "p.svh"),
                                 os.path.join(folder, "l.spice")], capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
