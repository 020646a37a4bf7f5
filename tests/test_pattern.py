# Tests of the fuse pattern parameters
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import pattern  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def write(text):
    handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
    handle.write(text)
    handle.close()
    return handle.name


class PatternTest(unittest.TestCase):
    def test_stored_pattern_reads(self):
        rows = pattern.read_pattern(os.path.join(CASES, "stored_pattern.txt"))
        self.assertEqual(len(rows), 16)
        self.assertEqual(rows[0], [1, 0, 1, 1, 0, 0, 1, 0, 0, 1, 1, 0, 1, 0])
        self.assertEqual(rows[15][2], 1)

    def test_blown_links_step_through_tail(self):
        rows = [[0] * 14 for _ in range(16)]
        rows[0][0] = rows[0][5] = rows[3][13] = rows[15][1] = rows[15][2] = 1
        values = pattern.link_resistances(rows)
        self.assertEqual(values[0][0], 12e3)
        self.assertEqual(values[0][5], 30e3)
        self.assertEqual(values[3][13], 100e3)
        self.assertEqual(values[15][1], 1e6)
        self.assertEqual(values[15][2], 12e3)
        self.assertEqual(values[0][1], pattern.UNBLOWN_OHM)

    def test_parameter_names_follow_row_and_column(self):
        rows = [[0] * 14 for _ in range(16)]
        rows[2][7] = 1
        text = pattern.parameter_lines(pattern.link_resistances(rows))
        self.assertIn("rf_2_7=12000", text)
        self.assertIn("rf_7_2=50.44", text)

    def test_repair_row_holds_three_copies_of_the_code(self):
        rows = [[0] * 14 for _ in range(16)]
        bits = pattern.array_bits(rows, 6)
        # Code 1_0110, bit j of copy k in column 5k + j
        self.assertEqual(bits[16], [0, 1, 1, 0, 1] * 3)
        self.assertEqual(len(bits), 17)
        self.assertEqual({len(row) for row in bits}, {15})

    def test_spare_takes_the_replaced_column(self):
        rows = [[0] * 14 for _ in range(16)]
        rows[3][6] = rows[9][6] = rows[9][7] = 1
        bits = pattern.array_bits(rows, 6, complement=True)
        self.assertEqual([bits[r][14] for r in range(16)], [row[6] for row in rows])
        self.assertEqual([bits[r][6] for r in range(16)], [1 - row[6] for row in rows])
        self.assertEqual(bits[9][7], 1)
        kept = pattern.array_bits(rows, 6)
        self.assertEqual([kept[r][6] for r in range(16)], [row[6] for row in rows])

    def test_no_repair_leaves_spare_and_repair_row_unblown(self):
        rows = [[1] * 14 for _ in range(16)]
        bits = pattern.array_bits(rows)
        self.assertEqual(bits[16], [0] * 15)
        self.assertEqual({row[14] for row in bits}, {0})

    def test_repair_of_a_column_above_13_fails(self):
        rows = [[0] * 14 for _ in range(16)]
        for column in (14, 15, -1):
            with self.assertRaises(ValueError):
                pattern.array_bits(rows, column)

    def test_short_line_fails(self):
        path = write("1011001001101\n" * 16)
        with self.assertRaises(ValueError):
            pattern.read_pattern(path)

    def test_bad_character_fails(self):
        path = write("10110010011012\n" * 16)
        with self.assertRaises(ValueError):
            pattern.read_pattern(path)

    def test_missing_row_fails(self):
        path = write("10110010011010\n" * 15)
        with self.assertRaises(ValueError):
            pattern.read_pattern(path)

    def test_missing_file_fails(self):
        with self.assertRaises(OSError):
            pattern.read_pattern(os.path.join(CASES, "no_such_pattern.txt"))


if __name__ == "__main__":
    unittest.main()
