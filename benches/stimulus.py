#!/usr/bin/env python3
# Memory bench stimulus from a list of program operations
import sys

PERIOD_NS = 100.0
EDGE_NS = 1.0
SLOT_CYCLES = 28
START_NS = 500.0
WAKE_CYCLES = 80
SETTLE_CYCLES = 20

PINS = ["rstn", "wake", "pgm", "din"] + [f"addr{bit}" for bit in range(8)]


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


def schedule(operations):
    """Return each pin's level changes as (time_ns, level) and the end of programming."""
    changes = {pin: [(0.0, 0)] for pin in PINS}
    changes["rstn"].append((300.0, 1))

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
    if len(argv) != 3:
        sys.exit("usage: stimulus.py OPERATIONS OUT")
    operations = read_operations(argv[1])
    changes, end = schedule(operations)
    with open(argv[2], "w") as handle:
        handle.write("\n".join(deck_lines(changes, end)) + "\n")
    print(f"stimulus: {len(operations)} operations, programming ends at {end:g} ns, wrote {argv[2]}")


if __name__ == "__main__":
    main(sys.argv)
