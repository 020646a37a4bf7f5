#!/usr/bin/env python3
# Memory bench program and links from a list of operations
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pattern  # noqa: E402

EVENTS = {"": "EVENT_NONE", "reset": "EVENT_RESET", "wake": "EVENT_WAKE"}
CASES = (1, 2)

# Upper bounds of simulated time, used only to end a run whose program hangs
BYTE_US = 25.0
PULSE_US = 4.0
READ_US = 1.0
WAKE_US = 10.0
REPAIR_US = 400.0
START_US = 1.0

# Links a bench may name: a weak link needs a second full pulse, a dead one never blows
NEEDED_PULSES = {"weak": 2, "dead": 0}


class Operations:
    """Program operations of the memory bench, in two cases that run separately."""

    def __init__(self):
        self.repair = None
        self.links = {}
        self.blown = set()
        self.cases = {case: [] for case in CASES}


def parse_bits(text, width):
    if len(text) != width or set(text) - {"0", "1"}:
        raise ValueError(f"expected {width} characters of 0 and 1, got {text!r}")
    return int(text, 2)


def read_operations(path):
    """Read the operations of each case, the preset repair and the weak and dead links."""
    operations = Operations()
    case = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split("#", 1)[0].split()
            if not words:
                continue
            where = f"{path}:{number}"
            try:
                kind, arguments = words[0], words[1:]
                if kind == "repair" and len(arguments) == 1:
                    operations.repair = int(arguments[0])
                    pattern.repair_code(operations.repair)
                elif kind == "blown" and len(arguments) == 2:
                    r, c = (int(word) for word in arguments)
                    if not (0 <= r < pattern.ROWS and 0 <= c < pattern.COLUMNS):
                        raise ValueError(f"no data link at row {r} column {c}")
                    operations.blown.add((r, c))
                elif kind in NEEDED_PULSES and len(arguments) == 2:
                    r, c = (int(word) for word in arguments)
                    if not (0 <= r < pattern.ARRAY_ROWS and 0 <= c < pattern.ARRAY_COLUMNS):
                        raise ValueError(f"no link at row {r} column {c}")
                    operations.links[(r, c)] = NEEDED_PULSES[kind]
                elif kind == "case" and len(arguments) == 1:
                    case = int(arguments[0])
                    if case not in CASES:
                        raise ValueError(f"case {case} is not one of {CASES}")
                elif case is None:
                    raise ValueError(f"{kind!r} before the first case line")
                elif kind == "byte" and len(arguments) in (2, 3):
                    index = int(arguments[0])
                    if not 0 <= index < pattern.ROWS * pattern.COLUMNS // 8:
                        raise ValueError(f"byte {index} is outside 0 to 27")
                    data = parse_bits(arguments[1], 8)
                    event = arguments[2] if len(arguments) == 3 else ""
                    if event not in EVENTS:
                        raise ValueError(f"unknown event {event!r}")
                    operations.cases[case].append(("byte", index, data, event))
                elif kind == "pgm" and len(arguments) in (3, 4):
                    r, c, din = (int(word) for word in arguments[:3])
                    if not (0 <= r < pattern.ROWS and 0 <= c <= pattern.SPARE and din in (0, 1)):
                        raise ValueError("row, column or din out of range")
                    event = arguments[3] if len(arguments) == 4 else ""
                    if event not in EVENTS:
                        raise ValueError(f"unknown event {event!r}")
                    operations.cases[case].append(("pgm", r, c, din, event))
                elif kind == "wake" and not arguments:
                    operations.cases[case].append(("wake",))
                elif kind == "read" and len(arguments) == 1:
                    r = int(arguments[0])
                    if not 0 <= r < pattern.ROWS:
                        raise ValueError(f"row {r} is outside 0 to {pattern.ROWS - 1}")
                    operations.cases[case].append(("read", r))
                else:
                    raise ValueError(f"cannot read {' '.join(words)!r}")
            except ValueError as error:
                raise ValueError(f"{where}: {error}") from None
    if not operations.cases[CASES[0]]:
        raise ValueError(f"{path}: case {CASES[0]} has no operation")
    for case, steps in operations.cases.items():
        if len([step for step in steps if step[0] == "read"]) > 4:
            raise ValueError(f"{path}: case {case} reads more than four rows")
    return operations


def byte_bits(index, data):
    """Return (row, column) of each bit of a byte that DIN sets."""
    bits = []
    for i in range(8):
        if data >> i & 1:
            n = 8 * index + i
            bits.append((n // pattern.COLUMNS, n % pattern.COLUMNS))
    return bits


def program_lines(operations):
    """Write each case as calls of the tester's tasks."""
    lines = ["// Written by benches/stimulus.py"]
    for case in CASES:
        lines.append(f"        {'if' if case == 1 else 'else if'} (program_case == 1'b{case - 1}) begin")
        for step in operations.cases[case]:
            if step[0] == "byte":
                _, index, data, event = step
                lines.append(f"            byte_program(5'd{index}, 8'b{data:08b}, {EVENTS[event]});")
            elif step[0] == "pgm":
                _, r, c, din, event = step
                lines.append(f"            single_program(4'd{r}, 4'd{c}, 1'b{din}, {EVENTS[event]});")
            elif step[0] == "wake":
                lines.append("            wake_up();")
            else:
                lines.append(f"            read_back(4'd{step[1]});")
        lines.append("        end")
    return lines


def stop_time_us(steps, dead_links=False):
    """Bound the simulated time of a case."""
    total = START_US
    for step in steps:
        if step[0] == "byte":
            total += BYTE_US + PULSE_US * len(byte_bits(step[1], step[2]))
        elif step[0] == "pgm":
            total += PULSE_US
        elif step[0] == "wake":
            total += WAKE_US
        else:
            total += READ_US
    # A dead link brings a repair: reads of every row, the copy to S and the code
    if any(step[0] == "byte" for step in steps) and dead_links:
        total += REPAIR_US
    return total


def link_lines(operations):
    """Write the array's links, those blown before the run, the preset repair, and the pulses that
    each link needs."""
    blown = [[int((r, c) in operations.blown) for c in range(pattern.COLUMNS)] for r in range(pattern.ROWS)]
    bits = pattern.array_bits(blown, operations.repair)

    # S holds nothing before the run: a preset repair only names the column
    for r in range(pattern.ROWS):
        bits[r][pattern.SPARE] = 0
    values = pattern.link_resistances(bits)
    lines = ["* Written by benches/stimulus.py", pattern.parameter_lines(values).rstrip("\n")]
    # Name only the links that do not blow on one full pulse, since the deck makes a vector of
    # each control parameter
    special = sorted(operations.links.items())
    words = [f"special_links={len(special)}"]
    for k, ((r, c), needed) in enumerate(special):
        words += [f"special_row_{k}={r}", f"special_column_{k}={c}", f"special_needed_{k}={needed}"]
    lines.append(".csparam " + " ".join(words))
    dead = 0 in operations.links.values()
    stops = [stop_time_us(operations.cases[case], dead) for case in CASES]
    lines.append(".param " + " ".join(f"t_stop_{case}={stop:g}u" for case, stop in zip(CASES, stops)))
    return lines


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
    """Program the ones of rows first to last by single pulses, address one 0 of the first row
    with DIN = 0, and wake; rows before first are already programmed."""
    operations = Operations()
    operations.blown = {(r, c) for r in range(first) for c, bit in enumerate(rows[r]) if bit}
    steps = operations.cases[CASES[0]]
    for r in range(first, last + 1):
        steps += [("pgm", r, c, 1, "") for c, bit in enumerate(rows[r]) if bit]
        if r == first:
            zeros = [c for c, bit in enumerate(rows[r]) if not bit]
            if not zeros:
                raise ValueError(f"row {r} holds no 0 for the DIN = 0 operation")
            steps.append(("pgm", r, zeros[0], 0, ""))
    steps.append(("wake",))
    return operations


def main(argv):
    parser = argparse.ArgumentParser(prog="stimulus.py")
    parser.add_argument("operations", help="list of program operations, or a pattern with --rows")
    parser.add_argument("program", help="tester program to write (SystemVerilog include)")
    parser.add_argument("links", help="link resistances and needed pulses to write (SPICE)")
    parser.add_argument("--rows", metavar="FIRST-LAST",
                        help="program the ones of these rows of the pattern OPERATIONS, then wake")
    arguments = parser.parse_args(argv[1:])
    try:
        if arguments.rows:
            first, last = parse_rows(arguments.rows)
            operations = pattern_operations(pattern.read_pattern(arguments.operations), first, last)
        else:
            operations = read_operations(arguments.operations)
    except (OSError, ValueError) as error:
        parser.error(str(error))

    # Write the tester's program
    with open(arguments.program, "w") as handle:
        handle.write("\n".join(program_lines(operations)) + "\n")
    counts = ", ".join(f"case {case} {len(operations.cases[case])} operations" for case in CASES)
    print(f"stimulus: {counts}, wrote {arguments.program}")

    # Write the links
    with open(arguments.links, "w") as handle:
        handle.write("\n".join(link_lines(operations)) + "\n")
    repair = f"S in place of column {operations.repair}" if operations.repair is not None else "no repair"
    print(f"stimulus: {repair}, {len(operations.links)} weak or dead links, wrote {arguments.links}")


if __name__ == "__main__":
    main(sys.argv)
