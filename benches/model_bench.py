# ==============================================================================
# model_bench.py   block simulations, the error model and the range-1 comparison
# ==============================================================================
#
# Usage: python3 benches/model_bench.py             (as signoff's command bench)
#        python3 benches/model_bench.py codes FOLDER [FOLDER ...]
#        python3 benches/model_bench.py plot FILE.png FOLDER [FOLDER ...]
#        python3 benches/model_bench.py blocks REFERENCE FOLDER
# FOLDER is a finished model run of one corner (build/signoff/paula/spec/model/tt).

import copy
import os
import re
import subprocess
import sys

import numpy

import measure
import post


ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))

import frontend  # noqa: E402

INCLUDE = re.compile(r"^\s*\.include\s+['\"]?([^'\"\s]+)['\"]?", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)


class SimulationError(Exception):
    """A block simulation that did not run or wrote no usable result."""


# ------------------------------------------------------------------------------
# Decks through the sign-off header and netlist
# ------------------------------------------------------------------------------

def netlist_cells(netlist):
    with open(netlist) as stream:
        return {match[1].lower() for match in map(SUBCIRCUIT.match, stream) if match}


def flatten(path, cells):
    """Deck lines with every include written out, except the cells that the netlist holds."""
    lines = []
    with open(path) as stream:
        for line in stream:
            match = INCLUDE.match(line)
            if not match:
                lines.append(line.rstrip("\n"))
                continue
            target = os.path.normpath(os.path.join(os.path.dirname(path), match[1]))
            stem = os.path.splitext(os.path.basename(target))[0].lower()
            if stem not in cells:
                lines.extend(flatten(target, cells))
    return lines


def simulate(deck, folder, parameters=()):
    """Run one deck of benches/ at the corner in its own folder; the parameters go last, as signoff's do."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = flatten(os.path.join(ROOT, "benches", deck), netlist_cells(netlist))
    if not lines or lines[-1].strip().lower() != ".end":
        raise SimulationError(f"{deck}: does not end with .end")
    settings = [f".param {name}={value}" for name, value in (("vdd", os.environ["SIGNOFF_VDD"]), *parameters)]
    text = [lines[0], f".include {header}", f".include {netlist}", *lines[1:-1], *settings, ".end"]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "run.sp"), "w") as stream:
        stream.write("\n".join(text) + "\n")
    with open(os.path.join(folder, "run.log"), "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
    with open(os.path.join(folder, "run.log")) as log:
        failed = [line for line in log if re.match(r"^\s*(error|.*aborted)", line, re.IGNORECASE)]
    if status or failed:
        raise SimulationError(f"{deck} in {folder}: ngspice exit {status}, {failed[:1]}")


# ------------------------------------------------------------------------------
# Reading the block simulations
# ------------------------------------------------------------------------------

def stepped(path, count, steps):
    """A sweep of a step index inside temperature: the temperature and each vector as [temperature, step].

    The first vector must be the temperature, constant over each group of steps and rising
    from group to group."""
    scale, vectors = measure.real_vectors(path, count)
    if len(scale) % steps:
        raise measure.MeasureError(f"{path}: {len(scale)} rows, not whole groups of {steps} steps")
    if not numpy.array_equal(scale, numpy.tile(numpy.arange(steps, dtype=float), len(scale) // steps)):
        raise measure.MeasureError(f"{path}: the step index does not run 0 to {steps - 1} in every group")
    grouped = [vector.reshape(-1, steps) for vector in vectors]
    temperature = grouped[0]
    if not numpy.allclose(temperature, temperature[:, :1], rtol=0, atol=1e-9):
        raise measure.MeasureError(f"{path}: the temperature changes inside a group of steps")
    measure.increasing(temperature[:, 0], f"{path} temperature")
    return temperature[:, 0], grouped[1:]


def swept(path, count):
    """A temperature sweep: the temperature and count vectors."""
    temperature, vectors = measure.real_vectors(path, count)
    return measure.rising(temperature, vectors, f"{path} temperature")


def spectrum(path):
    frequency, (density,) = measure.real_vectors(path, 1)
    measure.increasing(frequency, f"{path} frequency")
    return frontend.Spectrum(frequency, density)


def bandgap(folder):
    temperature, (vbg,) = swept(os.path.join(folder, "bg_temp.txt"), 1)
    post.check_working(vbg)
    return frontend.Bandgap(frontend.Curve(temperature, vbg), spectrum(os.path.join(folder, "bg_noise.txt")))


def excitation(folder):
    temperature, (rtdp, rtdn, vrefx, source) = swept(os.path.join(folder, "exc_temp.txt"), 4)
    drop = rtdp - rtdn
    expected = rtdn / frontend.RSET * frontend.element(temperature)
    if numpy.max(numpy.abs(drop / expected - 1)) > 0.01:
        raise measure.MeasureError("the element's drop is not 1 mA times the element, so the excitation is off")
    return frontend.Excitation(frontend.Curve(temperature, rtdn - vrefx), spectrum(os.path.join(folder, "exc_noise.txt")))


DROP_STEP = 0.03
REFERENCE_STEP = 0.01


def amplifier(folder):
    temperature, (via, rtdp, rtdn, vrefx, source) = stepped(os.path.join(folder, "ia_weights.txt"), 6, 3)
    drop = rtdp - rtdn
    gain = -(via[:, 1] - via[:, 0]) / (drop[:, 1] - drop[:, 0])
    reference = (via[:, 2] - via[:, 0]) / (vrefx[:, 2] - vrefx[:, 0])
    if not numpy.allclose(drop[:, 1] - drop[:, 0], DROP_STEP, rtol=1e-6):
        raise measure.MeasureError("the drop step of the amplifier run is not 30 mV")
    curve = lambda value: frontend.Curve(temperature, value)
    return frontend.Amplifier(output=curve(via[:, 0]), gain=curve(gain), reference=curve(reference),
                              vrefx=curve(vrefx[:, 0]), drop0=float(drop[0, 0]),
                              current=curve((source[:, 0] - vrefx[:, 0]) / frontend.VREF_SERIES),
                              noise=spectrum(os.path.join(folder, "ia_noise.txt")))


VIA0, VBG0, INPUT_STEP = 0.62, 1.05, 0.01


def weights(folder, code):
    temperature, (vo, vrefx, source) = stepped(os.path.join(folder, f"sum_weights_{code}"), 4, 4)
    curve = lambda value: frontend.Curve(temperature, value)
    return frontend.Weights(output=curve(vo[:, 0]),
                            via=curve((vo[:, 1] - vo[:, 0]) / INPUT_STEP),
                            vbg=curve((vo[:, 2] - vo[:, 0]) / INPUT_STEP),
                            reference=curve((vo[:, 3] - vo[:, 0]) / (vrefx[:, 3] - vrefx[:, 0])),
                            vrefx=curve(vrefx[:, 0]),
                            current=curve((source[:, 0] - vrefx[:, 0]) / frontend.VREF_SERIES),
                            via0=VIA0, vbg0=VBG0)


def transistors(folder):
    """The whole circuit's range-1 sweep: temperature and VO, once it is working."""
    temperature, (output, vbg, idd) = swept(os.path.join(folder, "lin_r1.txt"), 3)
    post.check_working(vbg, -idd)
    return temperature, output


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------

HELD = measure.held_codes(os.path.join(ROOT, "benches", "codes.sp"))
CODES = range(16)


def run(folder):
    simulate("model_bg.sp", os.path.join(folder, "bg"))
    simulate("model_exc.sp", os.path.join(folder, "exc"))
    simulate("model_ia.sp", os.path.join(folder, "ia"))
    for range_ in HELD:
        simulate("model_sum.sp", os.path.join(folder, f"sum_r{range_}"), (("range_high", range_ - 1),))
    simulate("lin_r1.sp", os.path.join(folder, "lin_r1"))


def build(folder):
    summers = {}
    for range_ in HELD:
        place = os.path.join(folder, f"sum_r{range_}")
        summers[range_] = frontend.Summer({code: weights(place, code) for code in CODES},
                                          spectrum(os.path.join(place, "sum_noise.txt")))
    model = frontend.FrontEnd(excitation(os.path.join(folder, "exc")), amplifier(os.path.join(folder, "ia")),
                              bandgap(os.path.join(folder, "bg")), summers, dict(HELD))
    return model


def figures(folder, corner_temperature):
    model = build(folder)
    temperature, output = transistors(os.path.join(folder, "lin_r1"))
    if temperature[0] != 0 or temperature[-1] != 85:
        raise measure.MeasureError("the range-1 sweep does not run 0 to 85 C")
    measured = frontend.endpoint_residual(temperature, output)
    predicted = frontend.endpoint_residual(temperature, model.vo(temperature, 1))
    result = {"agree_c": float(numpy.max(numpy.abs(predicted - measured))),
              "lin_nonlin_r1_c": float(numpy.max(numpy.abs(measured))),
              "ia_gain_change_pct": 100 * model.amplifier.gain_change()}

    for range_ in HELD:
        result[f"nonlin_r{range_}_c"] = model.nonlinearity(range_)
        result[f"code_r{range_}"] = model.best_code(range_)
        result[f"best_nonlin_r{range_}_c"] = model.nonlinearity(range_, result[f"code_r{range_}"])
        result[f"error_r{range_}_c"] = model.error(range_)
        result[f"lf_r{range_}_mc"] = 1e3 * model.low_frequency_noise(range_, corner_temperature)
        result[f"spot_r{range_}_nv"] = 1e9 * model.spot_noise(range_, corner_temperature)
    return result


# ------------------------------------------------------------------------------
# Records from finished runs: fine-step curves, code and block tables
# ------------------------------------------------------------------------------

FINE_STEP = 0.1


def corner_of(folder):
    return os.path.basename(os.path.normpath(folder))


def code_table(folders):
    """Model nonlinearity of each range at every code, one column per run folder."""
    models = [(corner_of(folder), build(folder)) for folder in folders]
    lines = []
    for range_ in HELD:
        lines.append(f"range {range_}: code  " + "  ".join(f"{corner:>9s}" for corner, _ in models))
        for code in CODES:
            cells = "  ".join(f"{model.nonlinearity(range_, code):9.4f}" for _, model in models)
            mark = "  held" if code == HELD[range_] else ""
            lines.append(f"range {range_}: {code:4d}  {cells}{mark}")
    return "\n".join(lines)


BLOCKS = ("excitation", "amplifier", "bandgap", "summers")


def block_table(reference, folder):
    """Nonlinearity at the held codes of one run, with each block in turn taken from a reference run."""
    base, other = build(folder), build(reference)
    lines = [f"{corner_of(folder)} with the block of {corner_of(reference)}   range 1  range 2"]
    for block in ("none", *BLOCKS, "all"):
        model = other if block == "all" else copy.copy(base)
        if block in BLOCKS:
            setattr(model, block, getattr(other, block))
        cells = "  ".join(f"{model.nonlinearity(range_):7.4f}" for range_ in HELD)
        lines.append(f"{block:<32s}  {cells}")
    return "\n".join(lines)


def plot(folders, name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 2, figsize=(8, 3.4), sharey=True)
    for folder in folders:
        corner, model = corner_of(folder), build(folder)
        temperature, output = transistors(os.path.join(folder, "lin_r1"))
        line, = axes[0].plot(*model.nonlinearity_curve(1, step=FINE_STEP), label=f"model, {corner}")
        axes[0].plot(temperature[::5], frontend.endpoint_residual(temperature, output)[::5], "o",
                     color=line.get_color(), markersize=3, label=f"transistors, {corner}")
        axes[1].plot(*model.nonlinearity_curve(2, step=FINE_STEP), color=line.get_color(), label=f"model, {corner}")
    for axis, range_ in zip(axes, HELD):
        axis.set_title(f"range {range_}, code {HELD[range_]}")
        axis.set_xlabel("temperature (C)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("endpoint nonlinearity (C)")
    axes[0].legend(fontsize=7)
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(name, dpi=90)


def main():
    if sys.argv[1:2] == ["codes"] and len(sys.argv) > 2:
        print(code_table(sys.argv[2:]))
        return
    if sys.argv[1:2] == ["blocks"] and len(sys.argv) == 4:
        print(block_table(sys.argv[2], sys.argv[3]))
        return
    if sys.argv[1:2] == ["plot"] and len(sys.argv) > 3:
        plot(sys.argv[3:], sys.argv[2])
        return
    try:
        folder = os.environ["SIGNOFF_DIR"]
        corner_temperature = float(os.environ["SIGNOFF_TEMP"])
        for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if not os.environ.get(name):
                raise SimulationError(f"{name} is not set")
        run(folder)
        measure.report(figures(folder, corner_temperature))
    except (KeyError, ValueError, SimulationError, measure.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
