#!/usr/bin/env python3
# Datasheet curves from a sign-off run
import csv
import dataclasses
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fuse_read  # noqa: E402
import programming_yield  # noqa: E402

CORNERS = ["tt", "ss", "ff", "sf", "fs"]
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

def read_values(run):
    """Rows of spec/values.csv as {row: [(where, value)]}."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.exists(path):
        sys.exit(f"plots: no sign-off values at {path}")
    rows = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            rows.setdefault(record["row"], []).append((record["where"], float(record["value"])))
    return rows


def at(rows, row, corner, temp):
    values = [value for where, value in rows[row] if where.split()[0] == corner
              and f"temp={temp}" in where]
    if not values:
        sys.exit(f"plots: no {row} at {corner} and {temp} C in the run")
    return values


def model_figures(run, corner):
    """Figures that the model bench printed at one corner."""
    path = os.path.join(run, "spec", "model", corner, "command.log")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = FIGURE.match(line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def model_column(figures):
    """The read column that the model bench found at one corner."""
    return fuse_read.Column(
        supply=figures["supply_v"], v_reference=figures["vref_at_saen_v"],
        r_load=figures["r_load_kohm"] * 1e3, r_cell=figures["r_cell_ohm"],
        c_bitline=figures["c_bitline_ff"] * 1e-15, t_sense=figures["t_sense_ns"] * 1e-9,
        offset=figures["offset_mv"] * 1e-3, sigma=figures["sigma_mv"] * 1e-3)


def small_figure():
    figure, axes = plt.subplots(figsize=(4.8, 3.2), dpi=100)
    axes.grid(True, alpha=0.3)
    return figure, axes


def temperature_plot(rows, row, label, limits, legend, out):
    """One line a corner from -40 to 85 C, the first value of each place (unblown neighbours)."""
    figure, axes = small_figure()
    for corner in CORNERS:
        values = [at(rows, row, corner, temp)[0] for temp in (-40, 85)]
        axes.plot([-40, 85], values, marker="o", label=corner)
    low, high = limits
    if low is not None:
        axes.axhspan(low, high, color="green", alpha=0.06)
    else:
        axes.axhline(high, color="red", linewidth=1)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel(label)
    axes.set_ylim((low - 0.5, high + 0.5) if low is not None else (0, 1.1 * high))
    axes.legend(ncol=5, fontsize=7, loc=legend)
    figure.tight_layout()
    figure.savefig(out)


def read_waves(path):
    """Columns of an ngspice wrdata file with one time scale, by vector name."""
    if not os.path.exists(path):
        sys.exit(f"plots: no wake waveforms at {path}")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    if data.ndim != 2 or data.shape[1] != len(names):
        sys.exit(f"plots: {path} does not hold one column a name")
    return {name: data[:, index] for index, name in enumerate(names)}


def wake_plot(run, out):
    """The tt wake from its own run: requests and flags, SAEN, column 0's bitline against VREF,
    its received latch output and the kept tap."""
    waves = read_waves(os.path.join(run, "spec", "wake", "tt", "wake_waves.txt"))
    wake = waves["v(wake)"]
    start = waves["time"][np.argmax(wake > 0.5 * wake.max())]
    time = (waves["time"] - start) * 1e6
    tap = 4 * (waves["v(cal_tap2)"] > 0.9) + 2 * (waves["v(cal_tap1)"] > 0.9) + (waves["v(cal_tap0)"] > 0.9)

    # Stack the traces on one time axis
    figure, axes = plt.subplots(5, 1, figsize=(6.4, 5.6), dpi=100, sharex=True)
    axes[0].plot(time, waves["v(wake)"], label="WAKE")
    axes[0].plot(time, waves["v(en)"], label="EN")
    axes[0].plot(time, waves["v(valid)"], label="VALID")
    axes[0].set_ylabel("core (V)")
    axes[1].plot(time, waves["v(xdut.saen)"], color="C3", label="SAEN")
    axes[1].set_ylabel("read (V)")
    axes[2].plot(time, waves["v(xdut.xarray.bl0)"], color="C4", label="BL, column 0")
    axes[2].plot(time, waves["v(xdut.vref)"], color="black", linewidth=0.8, label="VREF")
    axes[2].set_ylabel("bitline (V)")
    axes[3].plot(time, waves["v(qc0)"], color="C5", label="received Q, column 0")
    axes[3].set_ylabel("core (V)")
    axes[4].step(time, tap, where="post", color="C6", label="CAL_TAP")
    axes[4].set_ylabel("tap")
    axes[4].set_ylim(-0.5, 7.5)
    axes[4].set_xlabel("time from WAKE (us), tt")
    valid = waves["v(valid)"]
    finish = time[np.argmax(valid > 0.5 * valid.max())]
    for row in axes:
        row.axvline(finish, color="green", linewidth=0.8, linestyle="--")
        row.grid(True, alpha=0.3)
        row.legend(fontsize=7, loc="upper right", ncol=3)
    axes[0].annotate(f"VALID at {finish:.2f} us", (finish, 0.9), (-70, 0), textcoords="offset points",
                     fontsize=7)
    axes[4].set_xlim(-0.2, time[-1] + 0.1)
    figure.tight_layout()
    figure.savefig(out)


def error_rate_plot(run, out):
    figure, axes = small_figure()
    resistance = np.logspace(math_log10(3e3), math_log10(20e3), 200)
    for corner in CORNERS:
        column = model_column(model_figures(run, corner))
        rates = [max(fuse_read.error_rate_blown(column, r), 1e-30) for r in resistance]
        axes.semilogy(resistance / 1e3, rates, label=corner)
    axes.axvline(12, color="black", linewidth=1, linestyle="--")
    axes.set_ylim(1e-30, 1)
    axes.set_xlabel("blown fuse resistance (kOhm)")
    axes.set_ylabel("bit-error rate (model)")
    axes.legend(ncol=5, fontsize=7, loc="upper right")
    figure.tight_layout()
    figure.savefig(out)


def tail_weight_plot(run, out):
    """Error rate of blown links at tt against the weight of the low tail of the run's
    distribution, with the body's and the tail's parts."""
    figures = model_figures(run, "tt")
    column = model_column(figures)
    path = os.path.join(run, "spec", "model", "tt", "fuse_distribution.toml")
    if not os.path.exists(path):
        sys.exit(f"plots: no fuse distribution in the run at {path}")
    fuses = fuse_read.load_distribution(path)
    weights = np.logspace(-6, -2, 41)
    rates = [fuse_read.error_rate_blown_population(column, dataclasses.replace(fuses, tail_weight=w))
             for w in weights]
    body, tail = fuse_read.error_rate_blown_parts(column, fuses)

    # Draw the rate, its parts, the stated weight and the row's limit
    figure, axes = small_figure()
    axes.loglog(weights, rates, color="C0", label="blown links")
    axes.loglog(weights, (1 - weights) * body, color="C1", linestyle=":", label="body")
    axes.loglog(weights, weights * tail, color="C2", linestyle=":", label="low tail")
    axes.plot([fuses.tail_weight], [figures["ber_tail"]], "ko", markersize=4)
    axes.annotate(f"ber_tail {figures['ber_tail']:.2g}", (fuses.tail_weight, figures["ber_tail"]),
                  (6, -12), textcoords="offset points", fontsize=7)
    axes.axvline(fuses.tail_weight, color="black", linewidth=1, linestyle="--")
    axes.axhline(1e-5, color="red", linewidth=1, label="row limit")
    axes.set_ylim(1e-9, 1e-4)
    axes.set_xlabel(f"weight of the low tail at {fuses.tail_median / 1e3:g} kOhm (assumed)")
    axes.set_ylabel("bit-error rate at tt (model)")
    axes.legend(fontsize=7, loc="upper left")
    figure.tight_layout()
    figure.savefig(out)


def yield_plot(out):
    """Programming yield of the default word against the chance that a link stays unblown,
    with and without S, and the loss 1 - Y on a log scale below it."""
    probability = np.logspace(-6, -2, 81)
    without = np.array([programming_yield.yield_without_spare(p) for p in probability])
    spare = np.array([programming_yield.yield_with_spare(p) for p in probability])
    ones = programming_yield.DEFAULT_ONES

    # Draw the yield and its loss on one probability axis
    figure, axes = plt.subplots(2, 1, figsize=(4.8, 4.4), dpi=100, sharex=True)
    axes[0].semilogx(probability, without, color="C0", label="without S")
    axes[0].semilogx(probability, spare, color="C1", label="with S")
    axes[0].set_ylim(0, 1.02)
    axes[0].set_ylabel("programming yield")
    axes[0].legend(fontsize=7, loc="lower left")
    axes[1].loglog(probability, 1 - without, color="C0", label="without S")
    axes[1].loglog(probability, 1 - spare, color="C1", label="with S")
    axes[1].set_ylim(1e-9, 1)
    axes[1].set_ylabel("yield loss")
    axes[1].set_xlabel(f"probability that a link fails to blow ({ones} ones, model)")
    for row in axes:
        row.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def math_log10(value):
    return float(np.log10(value))


def main(argv):
    run = argv[1] if len(argv) > 1 else "build/signoff/achene_trim"
    out = argv[2] if len(argv) > 2 else "doc"
    chosen = argv[3:]
    values = {}

    # Read the run only for a curve that needs it, so the yield curve draws without one
    def rows():
        if not values:
            values.update(read_values(run))
        return values

    plots = [("programming_yield.png", yield_plot),
             ("threshold_temperature.png", lambda path: temperature_plot(
                 rows(), "read_threshold", "normal-read threshold (kOhm)", (5, 10), "upper center",
                 path)),
             ("read_current.png", lambda path: temperature_plot(
                 rows(), "read_current", "read current, unblown fuse (uA)", (None, 100),
                 "lower center", path)),
             ("wake_sequence.png", lambda path: wake_plot(run, path)),
             ("bit_error_rate.png", lambda path: error_rate_plot(run, path)),
             ("tail_weight_error_rate.png", lambda path: tail_weight_plot(run, path))]
    unknown = set(chosen) - {name for name, _ in plots}
    if unknown:
        sys.exit(f"plots: no curve named {', '.join(sorted(unknown))}")
    for name, draw in plots:
        if chosen and name not in chosen:
            continue
        path = os.path.join(out, name)
        draw(path)
        print(f"plots: wrote {path}")


if __name__ == "__main__":
    main(sys.argv)
