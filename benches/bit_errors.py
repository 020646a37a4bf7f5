#!/usr/bin/env python3
# Trim bit errors of a wake
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

LINE = re.compile(r"^\s*(trim_row\d+|busy|valid|cal_fail|ref_err)\s*=\s*(\S+)\s*$")
READ_LINE = re.compile(r"^\s*(read_row\d+|memory_case|busy|pgm_fail)\s*=\s*(\S+)\s*$")


def read_state(path):
    """Return the trim words and flags that a wake deck printed."""
    state = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line)
            if match:
                state[match.group(1)] = float(match.group(2))
    return state


def count_errors(state, rows):
    """Count trim bits that differ from the pattern or are unknown."""
    missing = [f"trim_row{r}" for r in range(pattern.ROWS) if f"trim_row{r}" not in state]
    missing += [flag for flag in ("valid",) if flag not in state]
    if missing:
        raise ValueError("the run printed no " + ", ".join(missing))
    errors = 0
    for r, expected in enumerate(rows):
        word = state[f"trim_row{r}"]
        if word != int(word) or not 0 <= word < 1 << pattern.COLUMNS:
            # An unknown bit makes the word fractional, so every bit of the row is suspect
            errors += pattern.COLUMNS
            continue
        word = int(word)
        for c, bit in enumerate(expected):
            if (word >> c) & 1 != bit:
                errors += 1
    if state["valid"] != 1:
        errors = pattern.ROWS * pattern.COLUMNS
    return errors


def read_back_state(path):
    """Return the rows, in order, and the flags that a memory deck printed."""
    reads, flags = [], {}
    with open(path) as handle:
        for line in handle:
            match = READ_LINE.match(line)
            if not match:
                continue
            name, value = match.group(1), float(match.group(2))
            if name.startswith("read_row"):
                reads.append((int(name[len("read_row"):]), value))
            else:
                flags[name] = value
    return reads, flags


def count_read_errors(reads, flags, rows, operations):
    """Count bits of the rows read back that differ from the pattern or are unknown.

    The rows read must be exactly the case's read operations, in order, and the last byte
    program must have ended with PGM_FAIL low and the macro idle; otherwise every bit counts.
    """
    missing = [flag for flag in ("memory_case", "busy", "pgm_fail") if flag not in flags]
    if missing:
        raise ValueError("the run printed no " + ", ".join(missing))
    case = int(flags["memory_case"])
    if case not in operations.cases:
        raise ValueError(f"the run printed memory case {case}, which the operations do not hold")
    expected_rows = [step[1] for step in operations.cases[case] if step[0] == "read"]
    everything = len(expected_rows) * pattern.COLUMNS
    if [r for r, _ in reads] != expected_rows or flags["busy"] != 0 or flags["pgm_fail"] != 0:
        return max(everything, pattern.COLUMNS)
    errors = 0
    for r, word in reads:
        if word != int(word) or not 0 <= word < 1 << pattern.COLUMNS:
            errors += pattern.COLUMNS
            continue
        for c, bit in enumerate(rows[r]):
            if (int(word) >> c) & 1 != bit:
                errors += 1
    return errors


def programmed_rows(rows, count):
    """Return the pattern with only its first count rows programmed."""
    if not 0 <= count <= pattern.ROWS:
        raise ValueError(f"expected 0 to {pattern.ROWS} programmed rows, got {count}")
    return [list(row) if r < count else [0] * pattern.COLUMNS for r, row in enumerate(rows)]


def main(argv):
    parser = argparse.ArgumentParser(prog="bit_errors.py")
    parser.add_argument("pattern", help="expected pattern")
    parser.add_argument("log", nargs="?", help="run log; defaults to $SIGNOFF_DIR/run.log")
    parser.add_argument("--rows", type=int, metavar="COUNT",
                        help="only the first COUNT rows of the pattern are programmed, the rest read 0")
    parser.add_argument("--operations", metavar="FILE",
                        help="compare the rows that a memory run read back, per the case's read operations")
    arguments = parser.parse_args(argv[1:])
    cases = arguments.pattern
    log = arguments.log or os.path.join(os.environ["SIGNOFF_DIR"], "run.log")

    # Compare a memory run's read-back with the pattern
    if arguments.operations:
        import stimulus
        operations = stimulus.read_operations(arguments.operations)
        reads, flags = read_back_state(log)
        errors = count_read_errors(reads, flags, pattern.read_pattern(cases), operations)
        rows_read = ", ".join(str(r) for r, _ in reads) or "none"
        print(f"bit_errors: compared rows {rows_read} of {log} with {cases}", file=sys.stderr)
        print(f"bit_errors = {errors}")
        return

    # Compare the wake's trim words with the expected rows
    rows = pattern.read_pattern(cases)
    if arguments.rows is not None:
        rows = programmed_rows(rows, arguments.rows)
    state = read_state(log)
    errors = count_errors(state, rows)
    scope = f"rows 0 to {arguments.rows - 1} of " if arguments.rows is not None else ""
    print(f"bit_errors: compared {log} with {scope}{cases}", file=sys.stderr)
    print(f"bit_errors = {errors}")


if __name__ == "__main__":
    main(sys.argv)
