#!/usr/bin/env python3
# Setup and hold of the latch outputs at the logic's capture edges
import os
import sys

# A read launches two clock edges before its capture, so a latch output that changed more than
# this long before the capture edge belongs to an earlier read.
READ_WINDOW = 200e-9
BAND = 0.1

# Latch outputs: 14 data columns, S and the two references
COLUMNS = 17


def read_table(path):
    """Return the columns of an ngspice wrdata table with vector names, by name."""
    with open(path) as handle:
        header = handle.readline().split()
        if not header or header[0] != "time":
            raise ValueError(f"{path} does not start with a header of vector names")
        columns = {name: [] for name in header}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if len(fields) != len(header):
                raise ValueError(f"{path} line {number} has {len(fields)} fields, not {len(header)}")
            for name, field in zip(header, fields):
                columns[name].append(float(field))
    if len(columns["time"]) < 2:
        raise ValueError(f"{path} holds fewer than two time points")
    return columns


def crossings(time, value, level, rising):
    """Times at which value crosses level upward (rising) or downward, interpolated."""
    found = []
    for i in range(1, len(time)):
        before, after = value[i - 1] - level, value[i] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * before / (before - after))
    return found


def sample(time, value, at):
    """Value at time at, interpolated between the points around it."""
    for i in range(1, len(time)):
        if time[i] >= at:
            share = (at - time[i - 1]) / (time[i] - time[i - 1])
            return value[i - 1] + share * (value[i] - value[i - 1])
    raise ValueError(f"no data at {at:.4g} s")


def capture_edges(time, clock, enable, half):
    """Clock edges at which the enable was high: the last rising clock edge before each fall
    of the enable, which the logic drops on the edge that captures."""
    rises = crossings(time, clock, half, True)
    edges = []
    for fall in crossings(time, enable, half, False):
        before = [t for t in rises if t < fall]
        if not before or fall - before[-1] > 50e-9:
            raise ValueError(f"the capture enable fell at {fall * 1e9:.1f} ns with no clock edge just before")
        edges.append(before[-1])
    return edges


def margins(time, signal, edge, supply):
    """Setup and hold of one signal at one capture edge, in seconds.

    Setup runs from the signal's last entry into the band of its captured level (within BAND of
    that rail) to the edge, and is negative when the signal enters the band after the edge.
    Hold runs from the edge to the signal's first exit from that band. None means no entry in
    the read's window (setup) or no exit before the data end (hold)."""
    high, low = (1 - BAND) * supply, BAND * supply
    at_edge = sample(time, signal, edge)
    decided = at_edge >= supply / 2
    level = high if decided else low
    entries = crossings(time, signal, level, decided)
    exits = crossings(time, signal, level, not decided)

    # Entered the band only after the edge
    if (at_edge < high) if decided else (at_edge > low):
        later = [t for t in entries if t > edge]
        if not later:
            raise ValueError(f"a latch output never settled after the capture at {edge * 1e9:.1f} ns")
        return edge - later[0], 0.0

    earlier = [t for t in entries if edge - READ_WINDOW <= t <= edge]
    later = [t for t in exits if t > edge]
    setup = edge - earlier[-1] if earlier else None
    hold = later[0] - edge if later else None
    return setup, hold


def worst_margins(columns, signals):
    """Worst setup and hold over every capture edge and every signal, with the edge count."""
    time = columns["time"]
    supply = columns["v(vddc)"][-1]
    edges = capture_edges(time, columns["v(clk)"], columns["v(capture)"], supply / 2)
    if not edges:
        raise ValueError("no capture edge in the data")
    setups, holds = [], []
    for edge in edges:
        for name in signals:
            setup, hold = margins(time, columns[name], edge, supply)
            if setup is not None:
                setups.append(setup)
            if hold is not None:
                holds.append(hold)
    worst_setup = min(setups) if setups else None
    worst_hold = min(holds) if holds else None
    return worst_setup, worst_hold, len(edges)


def main(argv):
    if len(argv) > 2:
        sys.exit("usage: capture_margins.py [TABLE]; TABLE defaults to $SIGNOFF_DIR/capture.txt")
    path = argv[1] if len(argv) == 2 else os.path.join(os.environ["SIGNOFF_DIR"], "capture.txt")
    columns = read_table(path)
    signals = sorted((name for name in columns if name.startswith("v(qc")), key=lambda n: int(n[4:-1]))
    if len(signals) != COLUMNS:
        sys.exit(f"capture_margins: {path} holds {len(signals)} latch outputs, not {COLUMNS}")
    setup, hold, count = worst_margins(columns, signals)
    print(f"capture_margins: {count} capture edges in {path}", file=sys.stderr)
    if setup is None:
        print("capture_margins: no latch output changed within a read, so no setup figure", file=sys.stderr)
    else:
        print(f"t_setup_ns = {setup * 1e9:.3f}")
    if hold is None:
        print("capture_margins: no latch output changed after a capture, so no hold figure", file=sys.stderr)
    else:
        print(f"t_hold_ns = {hold * 1e9:.3f}")


if __name__ == "__main__":
    main(sys.argv)
