# Tests of the full pattern and its record configuration
import os
import sys
import tomllib
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pattern  # noqa: E402
import stimulus  # noqa: E402

FULL = os.path.join(ROOT, "tests", "cases", "full_pattern.txt")
RECORD = os.path.join(ROOT, "records", "full_pattern.toml")


class FullPatternTest(unittest.TestCase):
    def setUp(self):
        self.rows = pattern.read_pattern(FULL)
        with open(RECORD, "rb") as handle:
            self.record = tomllib.load(handle)

    def test_about_half_ones(self):
        ones = sum(sum(row) for row in self.rows)
        self.assertTrue(100 <= ones <= 124, ones)

    def test_every_row_and_column_holds_both_values(self):
        for r, row in enumerate(self.rows):
            self.assertEqual(set(row), {0, 1}, f"row {r}")
        for c in range(pattern.COLUMNS):
            self.assertEqual({row[c] for row in self.rows}, {0, 1}, f"column {c}")

    def test_parts_cover_every_row_once(self):
        covered = []
        for bench in self.record["bench"]:
            first, last = (int(word) for word in bench["name"].split("_")[1:])
            covered += range(first, last + 1)
        self.assertEqual(covered, list(range(pattern.ROWS)))

    def test_each_part_reads_the_rows_programmed_so_far(self):
        for bench in self.record["bench"]:
            last = int(bench["name"].rsplit("_", 1)[1])
            self.assertIn(f"--rows {last + 1} tests/cases/full_pattern.txt", bench["post"])
            self.assertEqual(bench["deck"], f"build/full_pattern/{bench['name']}.sp")

    def test_blown_links_rows_count_the_ones_of_each_part(self):
        rows = {spec["figure"]: spec for spec in self.record["spec"]}
        for bench in self.record["bench"]:
            first, last = (int(word) for word in bench["name"].split("_")[1:])
            ones = sum(sum(self.rows[r]) for r in range(first, last + 1))
            blown = rows[f"{bench['name']}.blown_links"]
            self.assertEqual((blown["min"], blown["max"]), (ones, ones), bench["name"])
            self.assertEqual(rows[f"{bench['name']}.bit_errors"]["max"], 0)
            self.assertEqual(rows[f"{bench['name']}.disturbed_links"]["max"], 0)

    def test_a_din_zero_operation_is_kept(self):
        zeros = 0
        for bench in self.record["bench"]:
            first, last = (int(word) for word in bench["name"].split("_")[1:])
            operations = stimulus.pattern_operations(self.rows, first, last)
            zeros += sum(1 for step in operations.cases[1] if step[0] == "pgm" and step[3] == 0)
        self.assertGreaterEqual(zeros, 1)


if __name__ == "__main__":
    unittest.main()
