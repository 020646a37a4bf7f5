#!/usr/bin/env python3
# Fuse pattern parameters
import sys

ROWS = 16
COLUMNS = 14

# Physical array: the spare column S after the data columns, the repair row after the data rows
SPARE = 14
REPAIR_ROW = 16
ARRAY_ROWS = 17
ARRAY_COLUMNS = 15
CODE_BITS = 5

# Drawn link of an unblown fuse, from cells/efuse_cell.sch
UNBLOWN_OHM = 50.44

# Post-program tail for blown links, weakest accepted first
BLOWN_OHM = (12e3, 30e3, 100e3, 1e6)


def read_pattern(path):
    """Return a list of 16 rows of 14 bits from a pattern file."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            text = line.split("#", 1)[0].strip()
            if not text:
                continue
            if len(text) != COLUMNS or set(text) - {"0", "1"}:
                raise ValueError(f"{path}:{number}: expected {COLUMNS} characters of 0 and 1, got {text!r}")
            rows.append([int(ch) for ch in text])
    if len(rows) != ROWS:
        raise ValueError(f"{path}: expected {ROWS} rows, got {len(rows)}")
    return rows


def repair_code(column):
    """Return the enabled 5-bit repair code that maps S onto a data column."""
    if not 0 <= column < COLUMNS:
        raise ValueError(f"a repair names a data column 0 to {COLUMNS - 1}, got {column}")
    return 1 << (CODE_BITS - 1) | column


def array_bits(rows, repair=None, complement=False):
    """Return the 17 x 15 bits that the array holds for a trim pattern.

    With a repair, S holds the pattern's bits of the replaced column and the repair row holds the
    code three times, copy k in columns 5k to 5k + 4 with code bit j in column 5k + j. The
    replaced column keeps the pattern, or holds its complement with complement set.
    """
    bits = [list(row) + [0] for row in rows] + [[0] * ARRAY_COLUMNS]
    if repair is not None:
        code = repair_code(repair)
        for r in range(ROWS):
            bits[r][SPARE] = rows[r][repair]
            if complement:
                bits[r][repair] = 1 - rows[r][repair]
        for copy in range(3):
            for j in range(CODE_BITS):
                bits[REPAIR_ROW][CODE_BITS * copy + j] = code >> j & 1
    return bits


def link_resistances(rows):
    """Map each bit to a link resistance, stepping blown bits through the tail."""
    values = []
    blown = 0
    for row in rows:
        line = []
        for bit in row:
            if bit:
                line.append(BLOWN_OHM[blown % len(BLOWN_OHM)])
                blown += 1
            else:
                line.append(UNBLOWN_OHM)
        values.append(line)
    return values


def parameter_lines(values):
    lines = [f".param rfuse_unblown={UNBLOWN_OHM:g}"]
    for r, line in enumerate(values):
        lines.append(".param " + " ".join(f"rf_{r}_{c}={value:g}" for c, value in enumerate(line)))
    return "\n".join(lines) + "\n"


def main(argv):
    usage = "usage: pattern.py params PATTERN OUT [--repair COLUMN] | pattern.py unblown OUT"
    repair = None
    if len(argv) == 6 and argv[4] == "--repair":
        try:
            repair = int(argv[5])
        except ValueError:
            sys.exit(usage)
        argv = argv[:4]
    if len(argv) == 4 and argv[1] == "params":
        values = link_resistances(array_bits(read_pattern(argv[2]), repair, complement=True))
        out = argv[3]
    elif len(argv) == 3 and argv[1] == "unblown":
        values = link_resistances([[0] * ARRAY_COLUMNS for _ in range(ARRAY_ROWS)])
        out = argv[2]
    else:
        sys.exit(usage)
    with open(out, "w") as handle:
        handle.write("* Link resistances written by benches/pattern.py\n")
        handle.write(parameter_lines(values))
    state = f"S in place of column {repair}, which holds the complement" if repair is not None else "no repair"
    print(f"pattern: {state}, wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
