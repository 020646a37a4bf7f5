#!/usr/bin/env python3
# Memory bench stimulus from program operations or a pattern's rows
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

PERIOD_NS = 100.0
EDGE_NS = 1.0
SLOT_CYCLES = 28
START_NS = 500.0
WAKE_CYCLES = 80
SETTLE_CYCLES = 20

PINS = ["rstn", "wake", "pgm", "din"] + [f"addr{bit}" for bit in range(8)]

# Weakest accepted blown fuse, as the memory bench sets a link it has blown
PROGRAMMED_OHM = pattern.BLOWN_OHM[0]


def read_operations(path):
    """Return (row, column, din, event) for each program operation."""
    operations = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            if words[0] != "pgm" or len(words) not in (4, 5):
                raise ValueError(f"{path}:{number}: expected 'pgm ROW COLUMN DIN [EVENT]'")
            row, column, din = (int(word) for word in words[1:4])
            event = words[4] if len(words) == 5 else ""
            if not (0 <= row < 16 and 0 <= column < 16 and din in (0, 1)):
                raise ValueError(f"{path}:{number}: row, column or din out of range")
            if event not in ("", "reset", "wake"):
                raise ValueError(f"{path}:{number}: unknown event {event!r}")
            operations.append((row, column, din, event))
    if not operations:
        raise ValueError(f"{path}: no operation")
    return operations


def parse_rows(text):
    """Return (first, last) from a row range such as 4-7."""
    try:
        first, last = (int(word) for word in text.split("-"))
    except ValueError:
        raise ValueError(f"expected a row range FIRST-LAST, got {text!r}") from None
    if not 0 <= first <= last < pattern.ROWS:
        raise ValueError(f"row range {text!r} is outside rows 0 to {pattern.ROWS - 1}")
    return first, last


def pattern_operations(rows, first, last):
    """Return one operation for each 1 of rows first to last, and one DIN = 0 operation."""
    operations = []
    for r in range(first, last + 1):
        operations += [(r, c, 1, "") for c, bit in enumerate(rows[r]) if bit]

        # Address the first 0 of the range's first row with DIN = 0, which must leave it unblown
        if r == first:
            zeros = [c for c, bit in enumerate(rows[r]) if not bit]
            if not zeros:
                raise ValueError(f"row {r} holds no 0 for the DIN = 0 operation")
            operations.append((r, zeros[0], 0, ""))
    return operations


def programmed_links(rows, first):
    """Map each bit to a link resistance, with the ones of the rows before first programmed."""
    return [[PROGRAMMED_OHM if r < first and bit else pattern.UNBLOWN_OHM for bit in row]
            for r, row in enumerate(rows)]


def schedule(operations):
    """Return each pin's level changes as (time_ns, level) and the end of programming."""
    changes = {pin: [(0.0, 0)] for pin in PINS}
    changes["rstn"].append((250.0, 1))

    def drive(pin, time, level):
        changes[pin].append((time, level))

    def address(time, row, column):
        code = (row % 16) << 4 | (column % 16)
        for bit in range(8):
            drive(f"addr{bit}", time, code >> bit & 1)

    for index, (row, column, din, event) in enumerate(operations):
        start = START_NS + index * SLOT_CYCLES * PERIOD_NS + 0.5
        address(start, row, column)
        drive("din", start, din)
        drive("pgm", start, 1)

        # Change ADDR and DIN while busy; the registered command must stand
        address(start + 2 * PERIOD_NS, row + 1, column + 1)
        drive("din", start + 2 * PERIOD_NS, 1 - din)

        if event == "reset":
            drive("rstn", start + 7 * PERIOD_NS, 0)
            drive("rstn", start + 8 * PERIOD_NS, 1)
            drive("pgm", start + 15 * PERIOD_NS, 0)
        elif event == "wake":
            drive("wake", start + 5 * PERIOD_NS, 1)
            drive("wake", start + 7 * PERIOD_NS, 0)
            drive("pgm", start + 15 * PERIOD_NS, 0)
        else:
            drive("pgm", start + 3 * PERIOD_NS, 0)

    # Wake once VPP is back at the read supply
    end = START_NS + len(operations) * SLOT_CYCLES * PERIOD_NS
    wake = end + SETTLE_CYCLES * PERIOD_NS + 0.5
    drive("wake", wake, 1)
    drive("wake", wake + 5 * PERIOD_NS, 0)
    return changes, end


def pwl(points, high):
    """Write level changes as a PWL with EDGE_NS edges."""
    value = {0: "0", 1: high}
    level = points[0][1]
    words = [f"0 {value[level]}"]
    for time, new in sorted(points[1:], key=lambda item: item[0]):
        if new == level:
            continue
        words.append(f"{time:g}n {value[level]}")
        words.append(f"{time + EDGE_NS:g}n {value[new]}")
        level = new
    return " ".join(words)


def deck_lines(changes, end):
    stop = end + (SETTLE_CYCLES + WAKE_CYCLES) * PERIOD_NS
    lines = ["* Written by benches/stimulus.py", f".csparam t_program_end={end * 1e-9:g}",
             f".param t_program_end={end * 1e-9:g} t_stop={stop * 1e-9:g}"]
    for pin in PINS:
        lines.append(f"v{pin} {pin}_s 0 pwl({pwl(changes[pin], '{vcore}')})")
        lines.append(f"r{pin} {pin}_s {pin} 100")
    return lines


def main(argv):
    parser = argparse.ArgumentParser(prog="stimulus.py")
    parser.add_argument("source", help="list of program operations, or a pattern with --rows")
    parser.add_argument("out", help="stimulus deck to write")
    parser.add_argument("--rows", metavar="FIRST-LAST",
                        help="program the ones of these rows of the pattern SOURCE")
    parser.add_argument("--links", metavar="FILE",
                        help="with --rows, write the link resistances with rows 0 to FIRST - 1 programmed")
    arguments = parser.parse_args(argv[1:])
    if arguments.links and not arguments.rows:
        parser.error("--links needs --rows")

    # Read the operations, from a list or from a pattern's rows
    if arguments.rows:
        try:
            first, last = parse_rows(arguments.rows)
        except ValueError as error:
            parser.error(str(error))
        rows = pattern.read_pattern(arguments.source)
        operations = pattern_operations(rows, first, last)
    else:
        operations = read_operations(arguments.source)

    # Write the stimulus
    changes, end = schedule(operations)
    with open(arguments.out, "w") as handle:
        handle.write("\n".join(deck_lines(changes, end)) + "\n")
    print(f"stimulus: {len(operations)} operations, programming ends at {end:g} ns, wrote {arguments.out}")

    # Write the links, rows before the range at their programmed value
    if arguments.links:
        state = f"rows 0 to {first - 1} programmed" if first else "no row programmed"
        with open(arguments.links, "w") as handle:
            handle.write(f"* Link resistances written by benches/stimulus.py, {state}\n")
            handle.write(pattern.parameter_lines(programmed_links(rows, first)))
        programmed = sum(sum(row) for row in rows[:first])
        print(f"stimulus: {state}, {programmed} links at {PROGRAMMED_OHM:g} Ohm, wrote {arguments.links}")


if __name__ == "__main__":
    main(sys.argv)
