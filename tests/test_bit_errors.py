# Tests of the trim bit error count
import contextlib
import io
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import bit_errors  # noqa: E402
import pattern  # noqa: E402

STORED = os.path.join(os.path.dirname(__file__), "cases", "stored_pattern.txt")
MEMORY = os.path.join(os.path.dirname(__file__), "cases", "memory_pattern.txt")
OPERATIONS = os.path.join(os.path.dirname(__file__), "cases", "memory_ops.txt")


def words(rows):
    return {f"trim_row{r}": float(sum(bit << c for c, bit in enumerate(row))) for r, row in enumerate(rows)}


def write_log(state, extra=""):
    handle = tempfile.NamedTemporaryFile("w", suffix=".log", delete=False)
    handle.write("Circuit: wake\n")
    for name, value in state.items():
        handle.write(f"{name} = {value:g}\n")
    handle.write(extra)
    handle.close()
    return handle.name


class BitErrorTest(unittest.TestCase):
    def setUp(self):
        self.rows = pattern.read_pattern(STORED)

    def test_exact_pattern_has_no_error(self):
        state = words(self.rows)
        state["valid"] = 1
        self.assertEqual(bit_errors.count_errors(state, self.rows), 0)

    def test_column_zero_is_bit_zero(self):
        # Row 0 starts 1011, so its word ends in binary 1101
        state = words(self.rows)
        self.assertEqual(int(state["trim_row0"]) & 0xF, 0b1101)

    def test_two_flipped_bits_count_two(self):
        rows = [list(row) for row in self.rows]
        rows[3][0] ^= 1
        rows[15][13] ^= 1
        state = words(rows)
        state["valid"] = 1
        self.assertEqual(bit_errors.count_errors(state, self.rows), 2)

    def test_mirrored_columns_count_as_errors(self):
        rows = [list(reversed(row)) for row in self.rows]
        state = words(rows)
        state["valid"] = 1
        self.assertGreater(bit_errors.count_errors(state, self.rows), 20)

    def test_unknown_bit_fails_its_row(self):
        state = words(self.rows)
        state["valid"] = 1
        state["trim_row4"] += 0.5
        self.assertEqual(bit_errors.count_errors(state, self.rows), 14)

    def test_no_valid_fails_every_bit(self):
        state = words(self.rows)
        state["valid"] = 0
        self.assertEqual(bit_errors.count_errors(state, self.rows), 224)

    def test_missing_row_fails(self):
        state = words(self.rows)
        state["valid"] = 1
        del state["trim_row7"]
        with self.assertRaises(ValueError):
            bit_errors.count_errors(state, self.rows)

    def test_log_is_read_back(self):
        state = words(self.rows)
        state["valid"] = 1
        path = write_log(state, "trim_row99 garbled\n")
        self.assertEqual(bit_errors.count_errors(bit_errors.read_state(path), self.rows), 0)

    def test_garbled_log_fails(self):
        path = write_log({"valid": 1}, "trim_row0 = \n")
        with self.assertRaises(ValueError):
            bit_errors.count_errors(bit_errors.read_state(path), self.rows)

    def test_rows_after_the_programmed_ones_read_zero(self):
        expected = bit_errors.programmed_rows(self.rows, 4)
        state = words(expected)
        state["valid"] = 1
        self.assertEqual(bit_errors.count_errors(state, expected), 0)
        self.assertEqual(expected[3], self.rows[3])
        self.assertEqual(expected[4], [0] * 14)
        self.assertEqual(bit_errors.count_errors(words(self.rows) | {"valid": 1}, expected),
                         sum(sum(row) for row in self.rows[4:]))

    def test_programmed_rows_out_of_range_fail(self):
        with self.assertRaises(ValueError):
            bit_errors.programmed_rows(self.rows, 17)

    def test_command_counts_against_the_programmed_rows(self):
        state = words(bit_errors.programmed_rows(self.rows, 2))
        state["valid"] = 1
        path = write_log(state)
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            bit_errors.main(["bit_errors.py", "--rows", "2", STORED, path])
        self.assertEqual(output.getvalue().strip(), "bit_errors = 0")
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            bit_errors.main(["bit_errors.py", STORED, path])
        self.assertEqual(output.getvalue().strip(), f"bit_errors = {sum(sum(row) for row in self.rows[2:])}")



class ReadBackTest(unittest.TestCase):
    def setUp(self):
        import stimulus
        self.rows = pattern.read_pattern(MEMORY)
        self.operations = stimulus.read_operations(OPERATIONS)

    def log(self, case, rows, flags=None, order=None):
        lines = [f"memory_case = {case}"]
        for name, value in (flags or {"busy": 0, "pgm_fail": 0}).items():
            lines.append(f"{name} = {value}")
        for r in order if order is not None else rows:
            word = sum(bit << c for c, bit in enumerate(rows[r]))
            lines.append(f"read_row{r} = {word}")
        return write_log({}, "\n".join(lines) + "\n")

    def count(self, path):
        reads, flags = bit_errors.read_back_state(path)
        return bit_errors.count_read_errors(reads, flags, self.rows, self.operations)

    def test_case_one_reads_rows_zero_and_one(self):
        self.assertEqual(self.count(self.log(1, self.rows, order=[0, 1])), 0)

    def test_case_two_reads_row_two(self):
        self.assertEqual(self.count(self.log(2, self.rows, order=[2])), 0)

    def test_a_bit_from_a_missed_substitution_counts(self):
        # Row 0 column 9 goes to S; a read without the substitution gives 0 there
        rows = [list(row) for row in self.rows]
        rows[0][9] = 0
        rows[1][13] = 1
        self.assertEqual(self.count(self.log(1, rows, order=[0, 1])), 2)

    def test_wrong_or_missing_rows_fail_every_bit(self):
        self.assertEqual(self.count(self.log(1, self.rows, order=[1, 0])), 28)
        self.assertEqual(self.count(self.log(1, self.rows, order=[0])), 28)
        self.assertEqual(self.count(self.log(2, self.rows, order=[0, 1])), 14)

    def test_pgm_fail_or_busy_fails_every_bit(self):
        self.assertEqual(self.count(self.log(1, self.rows, {"busy": 0, "pgm_fail": 1}, [0, 1])), 28)
        self.assertEqual(self.count(self.log(1, self.rows, {"busy": 1, "pgm_fail": 0}, [0, 1])), 28)

    def test_missing_flag_or_case_fails(self):
        with self.assertRaises(ValueError):
            self.count(self.log(1, self.rows, {"busy": 0}, [0, 1]))
        with self.assertRaises(ValueError):
            self.count(self.log(3, self.rows, order=[0]))
        path = write_log({}, "read_row0 = 512\n")
        with self.assertRaises(ValueError):
            self.count(path)

    def test_command_prints_the_count(self):
        path = self.log(1, self.rows, order=[0, 1])
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            bit_errors.main(["bit_errors.py", MEMORY, path, "--operations", OPERATIONS])
        self.assertEqual(output.getvalue().strip(), "bit_errors = 0")


if __name__ == "__main__":
    unittest.main()
