#!/usr/bin/env python3
# Bit-error model bench
import math
import os
import re
import shutil
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import fuse_read  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
KIT_CELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# Latch offset searches, each bisected to 0.12 mV over 60 mV each side, and the mismatch samples
LATCH_SAMPLES = 10
LATCH_SPAN = 0.06
LATCH_STEPS = 10

# Confidence of the offset sigma that the error rates use
SIGMA_CONFIDENCE = 0.95

# Assumed post-program distribution, copied into the run folder with the figures
FUSE_DISTRIBUTION = os.path.join(ROOT, "model", "fuse_distribution.toml")

# Figure lines that a deck prints
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

SPICE_INIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"model: ${name} is not set, so the bench can't run")
    return value


def kit_subcircuit(name):
    """Copy one standard cell's subcircuit out of the kit's library."""
    lines, inside = [], False
    with open(KIT_CELLS) as handle:
        for line in handle:
            if line.lower().startswith(f".subckt {name} "):
                inside = True
            if inside:
                lines.append(line)
                if line.lower().startswith(".ends"):
                    return "".join(lines)
    sys.exit(f"model: {name} is not in {KIT_CELLS}")


def bitline_wiring(netlist):
    """Sum the extracted capacitors on the sense column's BL."""
    total, inside = 0.0, False
    with open(netlist) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                inside = words[1] == "sense_column"
            elif words[0].lower() == ".ends":
                inside = False
            elif inside and words[0][0] in "Cc" and "BL" in words[1:3]:
                total += float(words[3])
    if total <= 0:
        sys.exit("model: no capacitor on BL in the extracted sense column")
    return total


class Runner:
    """Runs the model's decks at the corner that sign-off gives."""

    def __init__(self, work):
        self.work = work
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.supply = float(environment("SIGNOFF_VDD"))
        os.makedirs(work, exist_ok=True)
        with open(os.path.join(work, ".spiceinit"), "w") as handle:
            handle.write(SPICE_INIT)
        with open(os.path.join(work, "kit_cells.spice"), "w") as handle:
            handle.write(kit_subcircuit("sky130_fd_sc_hd__buf_1"))

    def run(self, name, body, values=None, expect=(), prologue="", seed=None):
        """Write one deck around the header and cells, run it, and return what it printed."""
        values = {"DECKS": DECKS, **(values or {})}
        for key, value in values.items():
            body = body.replace(f"@{key}@", f"{value:.9g}" if isinstance(value, float) else str(value))
        if re.search(r"@[A-Z]+@", body):
            sys.exit(f"model: deck {name} still holds a placeholder")
        title, rest = body.split("\n", 1)
        deck = "\n".join([
            title,
            f".option seed={seed}" if seed is not None else "",
            f".include {self.header}",
            prologue,
            f".include {self.netlist}",
            f".include {os.path.join(self.work, 'kit_cells.spice')}",
            f".include {os.path.join(ROOT, 'spice', 'link_series.spice')}",
            rest,
        ])
        path = os.path.join(self.work, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=self.work, capture_output=True, text=True)
        with open(os.path.join(self.work, f"{name}.log"), "w") as handle:
            handle.write(result.stdout + result.stderr)
        printed = {}
        for line in result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                try:
                    printed[match.group(1)] = float(match.group(2))
                except ValueError:
                    pass
        missing = [key for key in expect if key not in printed or not math.isfinite(printed[key])]
        if result.returncode != 0 or missing:
            sys.exit(f"model: deck {name} failed (exit {result.returncode}, missing {missing}), "
                     f"see {name}.log")
        return printed

    def deck(self, name):
        with open(os.path.join(DECKS, f"{name}.sp")) as handle:
            return handle.read()


def latch_offsets(runner, values):
    """Latch offset: its mean in the drawn column, its spread over fixed-seed mismatch samples of
    the latch block."""
    offset = runner.run("latch_column", runner.deck("latch_column"), values, ["offset"])["offset"]
    samples = []
    for seed in range(1, LATCH_SAMPLES + 1):
        # The kit draws its mismatch when MC_MM_SWITCH is 1. The first seed option of a deck is
        # the one that counts, so the sample's own seed goes ahead of the header's.
        printed = runner.run(f"latch_seed{seed}", runner.deck("latch"), values, ["offset"],
                             prologue=".param MC_MM_SWITCH=1", seed=seed)
        samples.append(printed["offset"])
        print(f"model: latch sample {seed} offset {printed['offset'] * 1e3:.2f} mV")
    for value in [offset] + samples:
        if abs(value) > 0.9 * LATCH_SPAN:
            sys.exit(f"model: latch offset {value * 1e3:.1f} mV is near the end of the search")
    mean = sum(samples) / len(samples)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in samples) / (len(samples) - 1))
    return offset, sigma


def transistor_threshold(runner):
    """The sense column's own threshold search (benches/sense_read.sp) on the extracted column."""
    with open(os.path.join(ROOT, "benches", "sense_read.sp")) as handle:
        body = handle.read()
    # The search's own includes come from the cells and named parts that the runner includes
    body = "\n".join(line for line in body.splitlines() if not line.startswith(".include"))
    printed = runner.run("search", body, expect=["rth_read_kohm"])
    with open(os.path.join(runner.work, "search.log")) as handle:
        taps = re.findall(r"sense_read: calibrated tap (\d)", handle.read())
    if len(taps) != 1:
        sys.exit("model: the transistor search printed no calibrated tap")
    return printed["rth_read_kohm"] * 1e3, int(taps[0])


def calibrate(column, sense_times, references):
    """Set the column to the tap that calibration keeps."""
    tap, calibrated = fuse_read.calibrated_tap(column, sense_times, references)
    column.t_sense, column.v_reference = sense_times[tap], references[tap]
    return tap, calibrated


def main():
    work = os.environ.get("SIGNOFF_DIR", os.path.join(ROOT, "build", "model"))
    runner = Runner(work)
    vdd = runner.supply
    print(f"model: corner {os.environ.get('SIGNOFF_CORNER', '?')}, VDDR {vdd:g} V, work in {work}")

    # Assumed post-program distribution
    try:
        fuses = fuse_read.load_distribution(FUSE_DISTRIBUTION)
    except (OSError, ValueError) as error:
        sys.exit(f"model: no usable fuse distribution, {error}")
    shutil.copyfile(FUSE_DISTRIBUTION, os.path.join(work, os.path.basename(FUSE_DISTRIBUTION)))
    print(f"model: assumed post-program distribution, blown links {fuses.blown_median / 1e3:g} kOhm "
          f"(sigma {fuses.blown_sigma:g}) with a low tail of {fuses.tail_weight:g} at "
          f"{fuses.tail_median / 1e3:g} kOhm (sigma {fuses.tail_sigma:g}), unblown links "
          f"{fuses.unblown_median:g} Ohm (sigma {fuses.unblown_sigma:g})")

    # Divider taps
    taps = runner.run("divider", runner.deck("divider"), expect=["k_read", "k_verify"])
    vref = taps["k_read"] * vdd
    print(f"model: k_read {taps['k_read']:.5f}, k_verify {taps['k_verify']:.5f}")

    # Load and cell at the decision level
    r_load = runner.run("load", runner.deck("load"), {"VBL": vref}, ["r_load"])["r_load"]
    r_cell = runner.run("cell", runner.deck("cell"), {"VBL": vref}, ["r_cell"])["r_cell"]
    print(f"model: load {r_load / 1e3:.3f} kOhm, unblown cell {r_cell:.1f} Ohm at {vref:.3f} V")

    # Bitline capacitance from its charge with the link open
    c_wire = bitline_wiring(runner.netlist)
    r_open = 1e6
    charge = runner.run("bitline", runner.deck("bitline"),
                        {"CWIRE": c_wire, "VREF": vref, "RGAP": r_open}, ["v_final", "t10", "t63"])
    tau = (charge["t63"] - charge["t10"]) / (math.log(1 / (1 - 0.632)) - math.log(1 / (1 - 0.1)))
    t_start = charge["t10"] - tau * math.log(1 / (1 - 0.1))
    r_path_open = r_cell + r_open
    c_bitline = tau * (r_load + r_path_open) / (r_load * r_path_open)
    print(f"model: bitline wiring {c_wire * 1e15:.1f} fF, charge tau {tau * 1e9:.2f} ns from "
          f"{t_start * 1e9:.2f} ns, so {c_bitline * 1e15:.1f} fF in all")

    # SAEN and VREF at each tap
    timing = runner.run("timing", runner.deck("timing"), {"VREF": vref, "VDD": vdd},
                        [f"t_saen{tap}" for tap in range(8)])
    saen_times = [timing[f"t_saen{tap}"] for tap in range(8)]
    at_taps = {f"T{tap}": f"{saen_times[tap]:.6g}" for tap in range(8)}
    at_taps["TSTOP"] = f"{max(saen_times) + 5e-9:.6g}"
    settle = runner.run("reference", runner.deck("reference"), at_taps,
                        [f"vref{tap}" for tap in range(8)])
    references = [settle[f"vref{tap}"] for tap in range(8)]
    sense_times = [t_saen - t_start for t_saen in saen_times]

    # Calibrate and find the threshold with the latch ideal, then take the latch's offset from
    # sources of the bitline's impedance at that threshold, and calibrate and find it again
    column = fuse_read.Column(supply=vdd, v_reference=references[7], r_load=r_load, r_cell=r_cell,
                              c_bitline=c_bitline, t_sense=sense_times[7], offset=0.0, sigma=1e-3)
    calibrate(column, sense_times, references)
    r_path = fuse_read.path_resistance(column, fuse_read.threshold(column))
    offset, offset_sigma = latch_offsets(runner, {
        "VREF": vref, "VDD": vdd, "VCORE": float(environment("SIGNOFF_VCORE")),
        "SPAN": LATCH_SPAN, "STEPS": LATCH_STEPS, "RSOURCE": r_load * r_path / (r_load + r_path),
        "CBITLINE": c_bitline})
    column.offset = offset
    tap, calibrated = calibrate(column, sense_times, references)
    r_threshold = fuse_read.threshold(column)
    r_path = fuse_read.path_resistance(column, r_threshold)
    noise = runner.run("noise", runner.deck("noise"), {"CWIRE": c_wire, "RPATH": r_path},
                       ["noise_rms"])["noise_rms"]
    offset_sigma_upper = fuse_read.sigma_upper_bound(offset_sigma, LATCH_SAMPLES, SIGMA_CONFIDENCE)
    column.sigma = math.sqrt(offset_sigma_upper ** 2 + noise ** 2)
    print(f"model: VREF at SAEN {column.v_reference:.4f} V against {vref:.4f} V settled")
    print(f"model: latch offset {offset * 1e3:.2f} mV in the drawn column, {offset_sigma * 1e3:.2f} mV "
          f"sigma over {LATCH_SAMPLES} samples; noise at the latch inputs {noise * 1e3:.3f} mV rms "
          "(a .noise estimate)")
    print(f"model: offset sigma at its upper {SIGMA_CONFIDENCE * 100:g} % confidence bound "
          f"{offset_sigma_upper * 1e3:.2f} mV (chi-square, {LATCH_SAMPLES - 1} degrees of freedom)")

    # Verify threshold on the same column
    verify = fuse_read.Column(**{**column.__dict__, "v_reference":
                                 column.v_reference * taps["k_verify"] / taps["k_read"]})
    r_verify = fuse_read.threshold(verify)

    # Error rates
    margin_weakest = fuse_read.margin_blown(column, fuse_read.WEAKEST_BLOWN_OHM)
    ber_weakest = fuse_read.error_rate_blown(column, fuse_read.WEAKEST_BLOWN_OHM)
    ber_tail = fuse_read.error_rate_blown_population(column, fuses)
    ber_unblown = fuse_read.error_rate_unblown_population(column, fuses)

    # Transistors: the sense column's threshold search at the same corner
    r_transistor, tap_transistor = transistor_threshold(runner)
    error = 100.0 * (r_threshold - r_transistor) / r_transistor

    print(f"model: calibrated tap {tap} (transistors {tap_transistor}), "
          f"t_sense {column.t_sense * 1e9:.2f} ns")
    print(f"model: threshold {r_threshold / 1e3:.3f} kOhm, settled and without offset "
          f"{fuse_read.steady_threshold(column) / 1e3:.3f} kOhm, transistors {r_transistor / 1e3:.3f} kOhm")
    print(f"model: error rates use the offset sigma's upper bound and the noise estimate together, "
          f"{column.sigma * 1e3:.2f} mV")
    print(f"model: a blown link at {fuse_read.WEAKEST_BLOWN_OHM / 1e3:g} kOhm sits "
          f"{margin_weakest:.1f} sigma above the decision level")
    rates = {}
    for name, rate in (("ber_weakest", ber_weakest), ("ber_tail", ber_tail),
                       ("ber_unblown", ber_unblown)):
        rates[name], bound = fuse_read.stated_rate(rate)
        if bound:
            print(f"model: {name} lies below {fuse_read.RATE_FLOOR:g} and is printed as "
                  f"{fuse_read.RATE_FLOOR:g}, an extrapolated bound")
    figures = {
        "rth_error_pct": abs(error),
        "rth_error_signed_pct": error,
        "rth_model_kohm": r_threshold / 1e3,
        "rth_transistor_kohm": r_transistor / 1e3,
        "rth_verify_model_kohm": r_verify / 1e3,
        "supply_v": vdd,
        "k_read": taps["k_read"],
        "r_load_kohm": r_load / 1e3,
        "r_cell_ohm": r_cell,
        "c_bitline_ff": c_bitline * 1e15,
        "t_sense_ns": column.t_sense * 1e9,
        "tap_model": tap,
        "tap_transistor": tap_transistor,
        "calibration_passed": int(calibrated),
        "vref_at_saen_v": column.v_reference,
        "offset_mv": offset * 1e3,
        "offset_sigma_mv": offset_sigma * 1e3,
        "offset_sigma_upper_mv": offset_sigma_upper * 1e3,
        "noise_estimate_mv": noise * 1e3,
        "sigma_mv": column.sigma * 1e3,
        "margin_weakest_sigma": margin_weakest,
        **rates,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
