# ==============================================================================
# datasheet.py   datasheet runs, tables and curves
# ==============================================================================
#
# Usage: python3 benches/datasheet.py config FOLDER | runs | table FOLDER FILE.rst | plot FOLDER DOCFOLDER
# A run is BENCH.CORNER, and its log is FOLDER/logs/BENCH.CORNER.log.

import glob
import os
import sys

import measure
from crossings import base, corners, load, rst, write
from crossings import parse_log as crossings_log, toml as crossings_toml
from curve import residual
from measure import MeasureError
from post import PEDESTAL, SLOPE

PROJECT = "signoff/paula.toml"
LIMITS = "signoff/paula.limits.toml"

# Benches of the datasheet alone, kept out of the sign-off configuration so
# that CI does not run them at every corner.
OWN_BENCHES = [
    {"name": "sense", "deck": "benches/sense.sp"},
    {"name": "element_fault", "deck": "benches/element_fault.sp"},
    {"name": "noise_spectrum", "deck": "benches/noise_spectrum.sp", "post": "python3 benches/post.py noise"},
]
PROJECT_BENCHES = ["lin_r1", "lin_r2", "current"]

# The corners of signoff/crossings.toml are added for the current alone.
CROSSINGS = [entry["name"] for entry in corners("crossings")]
LOCKED = ["tt", "ss_cold", "ss_hot", "ff_cold"]

# sense forces 0 C, so ss_hot would repeat ss_cold
RUNS = {
    "lin_r1":         ["tt", "ff_cold"],
    "lin_r2":         ["tt", "ff_cold"],
    "current":        LOCKED + CROSSINGS,
    "sense":          ["tt", "ss_cold", "ff_cold"],
    "element_fault":  ["tt", "ss_cold", "ss_hot", "ff_cold"],
    "noise_spectrum": ["tt", "ss_hot"],
}

FIGURES = {
    "lin_r1":         ["nonlin_c", "error_c", "vo_0c_v"],
    "lin_r2":         ["nonlin_c", "error_c", "vo_0c_v", "vce_max_v"],
    "current":        ["idd_ma"],
    "sense":          ["vo_r1_v", "vref_r1_mv_v", "vref_r1_c_v", "vdd_r1_mv_v", "vdd_r1_c_v",
                       "vo_r2_v", "vref_r2_mv_v", "vref_r2_c_v", "vdd_r2_mv_v", "vdd_r2_c_v"],
    "element_fault":  ["vdd_v", "vo_open_r1_v", "vo_open_r2_v", "vo_short_r1_v", "vo_short_r2_v",
                       "idd_open_ma", "idd_short_ma"],
    "noise_spectrum": ["lf_r1_mc", "spot_r1_nv", "lf_r2_mc", "spot_r2_nv"],
}

CURVE_CORNERS = ["tt", "ff_cold"]
NOISE_CORNERS = ["tt", "ss_hot"]
AGREEMENT_V = 1e-3


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def config(project, limits, crossings=None):
    """Cells, drawn cell, options, locked and crossing corners, with the datasheet benches; no rows."""
    config = base(project, limits, PROJECT_BENCHES, drawn=True)
    known = {bench["name"] for bench in project.get("bench", [])}
    clash = [bench["name"] for bench in OWN_BENCHES if bench["name"] in known]
    if clash:
        raise MeasureError(f"{PROJECT} already runs {', '.join(clash)}")
    crossings = corners("crossings") if crossings is None else crossings
    locked = [corner["name"] for corner in limits.get("corner", [])]
    clash = sorted(set(locked) & {corner["name"] for corner in crossings})
    if clash:
        raise MeasureError(f"crossing corner {', '.join(clash)} is also a corner of {LIMITS}")
    known_corners = set(locked) | {corner["name"] for corner in crossings}
    absent = sorted({name for names in RUNS.values() for name in names} - known_corners)
    if absent:
        raise MeasureError(f"{LIMITS} and the crossings have no corner {', '.join(absent)}")
    config["name"] = "datasheet"
    config["corner"] = [dict(corner) for corner in limits["corner"]] + [dict(corner) for corner in crossings]
    config["bench"] += [dict(bench) for bench in OWN_BENCHES]
    return config


def toml(config):
    return crossings_toml(config, "benches/datasheet.py")


def runs():
    return [f"{bench}.{corner}" for bench, names in RUNS.items() for corner in names]


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def parse_log(text, bench, corner):
    """Figures of one signoff sim log of BENCH at CORNER; an error line, a missing figure or exit are faults."""
    try:
        figures, _, errors, code = crossings_log(text, {bench})
    except MeasureError as error:
        raise MeasureError(f"{bench} {corner}: {error}") from None
    if (bench, corner, "") in errors:
        raise MeasureError(f"{bench} {corner}: {errors[(bench, corner, '')]}")
    if code != 0:
        raise MeasureError(f"{bench} {corner}: signoff sim exited {code}")
    if (bench, corner, "") not in figures:
        raise MeasureError(f"{bench} {corner}: no result line")
    found = figures[(bench, corner, "")]
    missing = [name for name in FIGURES[bench] if name not in found]
    if missing:
        raise MeasureError(f"{bench} {corner}: no {', '.join(missing)}")
    return found


def read_log(folder, bench, corner):
    path = os.path.join(folder, "logs", f"{bench}.{corner}.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        return parse_log(stream.read(), bench, corner)


def collect(folder):
    """Figures by (bench, corner) of every run, and the faults of those that gave none."""
    figures, faults = {}, []
    for bench, names in RUNS.items():
        for corner in names:
            try:
                figures[(bench, corner)] = read_log(folder, bench, corner)
            except MeasureError as error:
                faults.append(str(error))
    return figures, faults


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def largest(pairs):
    """The (where, value) pair of largest magnitude."""
    if not pairs:
        raise MeasureError("no values")
    return max(pairs, key=lambda pair: abs(pair[1]))


def fixed(figure, digits):
    return "none" if figure is None else f"{figure:.{digits}f}"


def current_table(figures):
    lines = []
    for group, names in (("sign-off corners", LOCKED), ("crossings", CROSSINGS)):
        found = [(corner, figures[("current", corner)]["idd_ma"])
                 for corner in names if ("current", corner) in figures]
        lines += [[corner, fixed(figures.get(("current", corner), {}).get("idd_ma"), 3)] for corner in names]
        if found:
            corner, idd = largest(found)
            lines.append([f"largest, {group}", f"{idd:.3f} ({corner})"])
    return rst(["Corner", "IDD (mA)"], lines)


def sense_table(figures):
    lines, vref, vdd = [], [], []
    for corner in RUNS["sense"]:
        run = figures.get(("sense", corner))
        for number in (1, 2):
            if run is None:
                lines.append([corner, str(number)] + ["none"] * 5)
                continue
            lines.append([corner, str(number), fixed(run[f"vo_r{number}_v"], 4),
                          fixed(run[f"vref_r{number}_mv_v"], 0), fixed(run[f"vref_r{number}_c_v"], 1),
                          fixed(run[f"vdd_r{number}_mv_v"], 3), fixed(run[f"vdd_r{number}_c_v"], 4)])
            vref.append((f"{corner} range {number}", run[f"vref_r{number}_c_v"]))
            vdd.append((f"{corner} range {number}", run[f"vdd_r{number}_c_v"]))
    table = rst(["Corner", "Range", "VO at 0 C (V)", "VREFX (mV/V)", "VREFX (C/V)", "VDD (mV/V)", "VDD (C/V)"],
                lines)
    notes = []
    for name, pairs in (("VREFX", vref), ("VDD", vdd)):
        if pairs:
            where, figure = largest(pairs)
            notes.append(f"largest {name} sensitivity: {figure:.4g} C/V at {where}")
    return table, notes


def fault_table(figures):
    names = FIGURES["element_fault"]
    lines = [[corner] + [fixed(figures.get(("element_fault", corner), {}).get(name), 3) for name in names]
             for corner in RUNS["element_fault"]]
    return rst(["Corner", "VDD (V)", "open R1 (V)", "open R2 (V)", "shorted R1 (V)", "shorted R2 (V)",
                "IDD open (mA)", "IDD shorted (mA)"], lines)


def bench_table(bench, figures):
    names = FIGURES[bench]
    lines = [[corner] + [fixed(figures.get((bench, corner), {}).get(name), 4) for name in names]
             for corner in RUNS[bench]]
    return rst(["Corner"] + names, lines)


def agreement(figures):
    """Faults where VO at 0 C from sense and from the linearity run at one corner differ by over 1 mV."""
    faults = []
    for corner in RUNS["sense"]:
        for number in (1, 2):
            sense, lin = figures.get(("sense", corner)), figures.get((f"lin_r{number}", corner))
            if sense is None or lin is None:
                continue
            gap = sense[f"vo_r{number}_v"] - lin["vo_0c_v"]
            if not abs(gap) <= AGREEMENT_V:
                faults.append(f"sense {corner}: VO at 0 C on range {number} is {gap * 1e3:+.2f} mV "
                              f"off lin_r{number}")
    return faults


def tables(folder):
    figures, faults = collect(folder)
    faults += agreement(figures)
    sense, notes = sense_table(figures)
    parts = [".. Generated by benches/datasheet.py table; do not edit.",
             "", ".. current", "", current_table(figures),
             "", ".. sense", "", sense] + [f".. {note}" for note in notes]
    parts += ["", ".. element_fault", "", fault_table(figures)]
    for bench in ("lin_r1", "lin_r2", "noise_spectrum"):
        parts += ["", f".. {bench}", "", bench_table(bench, figures)]
    return "\n".join(parts) + "\n", faults


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def run_file(folder, bench, corner, name):
    found = glob.glob(os.path.join(folder, "runs", f"{bench}.{corner}", "spec", bench, corner, name))
    if len(found) != 1:
        raise MeasureError(f"{folder}: expected one {name} of {bench} at {corner}, found {len(found)}")
    return found[0]


def curve(folder, number, corner):
    """Temperature and VO of one linearity run."""
    path = run_file(folder, f"lin_r{number}", corner, f"lin_r{number}.txt")
    temperature, (output, *_) = measure.sweep_file(path)
    return temperature, output


def spectrum(folder, number, corner):
    """Frequency and output noise density of one noise_spectrum run."""
    path = run_file(folder, "noise_spectrum", corner, f"noise_r{number}.txt")
    frequency, (onoise, _) = measure.real_vectors(path, 2)
    measure.increasing(frequency, path)
    return frequency, onoise


def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot as module
    return module


def plot_curves(folder, name):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex="col")
    for column, number in enumerate((1, 2)):
        for corner in CURVE_CORNERS:
            temperature, output = curve(folder, number, corner)
            axes[0][column].plot(temperature, output, label=corner)
            axes[1][column].plot(temperature, residual(temperature, output) * 1e3, label=corner)
        axes[0][column].plot(temperature, PEDESTAL + SLOPE[number] * temperature, "k:", linewidth=0.8,
                             label="0.5 V + S·T")
        axes[0][column].set_title(f"range {number}")
        axes[1][column].set_xlabel("temperature (C)")
    axes[0][0].set_ylabel("VO (V)")
    axes[1][0].set_ylabel("endpoint nonlinearity (mC)")
    for row in axes:
        for panel in row:
            panel.grid(True)
            panel.legend(fontsize=8)
    figure.suptitle("VO at the held codes, Brokaw cell with extracted wiring (make datasheet)", fontsize=10)
    figure.tight_layout()
    figure.savefig(name, dpi=72)
    plt.close(figure)


def plot_noise(folder, name):
    plt = pyplot()
    figure, panel = plt.subplots(figsize=(6, 4))
    for number in (1, 2):
        for corner in NOISE_CORNERS:
            frequency, onoise = spectrum(folder, number, corner)
            panel.loglog(frequency, onoise * 1e9, label=f"range {number}, {corner}")
    panel.axvspan(0.1, 10, color="0.9", zorder=0, label="0.1 to 10 Hz")
    panel.set_xlabel("frequency (Hz)")
    panel.set_ylabel("VO noise (nV/rtHz)")
    panel.grid(True, which="both", linewidth=0.4)
    panel.legend(fontsize=8)
    panel.set_title("Output noise, Brokaw cell with extracted wiring (make datasheet)", fontsize=10)
    figure.tight_layout()
    figure.savefig(name, dpi=72)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    command, rest = (arguments[0], arguments[1:]) if arguments else ("", [])
    if command == "config" and len(rest) == 1:
        write(os.path.join(rest[0], "datasheet.toml"), toml(config(load(PROJECT), load(LIMITS))))
    elif command == "runs" and not rest:
        print(" ".join(runs()))
    elif command == "table" and len(rest) == 2:
        text, faults = tables(rest[0])
        write(rest[1], text)
        print(text, end="")
        for fault in faults:
            print(f"datasheet: {fault}", file=sys.stderr)
        return 1 if faults else 0
    elif command == "plot" and len(rest) == 2:
        plot_curves(rest[0], os.path.join(rest[1], "vo_corners.png"))
        plot_noise(rest[0], os.path.join(rest[1], "noise_spectrum.png"))
    else:
        raise MeasureError("usage: datasheet.py config FOLDER | runs | table FOLDER FILE | plot FOLDER DOCFOLDER")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
