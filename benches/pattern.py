#!/usr/bin/env python3
# Fuse pattern parameters
import sys

ROWS = 16
COLUMNS = 14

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
    if len(argv) == 4 and argv[1] == "params":
        values = link_resistances(read_pattern(argv[2]))
        out = argv[3]
    elif len(argv) == 3 and argv[1] == "unblown":
        values = link_resistances([[0] * COLUMNS for _ in range(ROWS)])
        out = argv[2]
    else:
        sys.exit("usage: pattern.py params PATTERN OUT | pattern.py unblown OUT")
    with open(out, "w") as handle:
        handle.write("* Link resistances written by benches/pattern.py\n")
        handle.write(parameter_lines(values))
    print(f"pattern: wrote {out}")


if __name__ == "__main__":
    main(sys.argv)
