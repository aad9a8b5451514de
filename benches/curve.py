# ==============================================================================
# curve.py   VO against temperature and its nonlinearity
# ==============================================================================
#
# Usage: python3 benches/curve.py [--plot FILE.png] FOLDER [FOLDER ...]
# FOLDER is a signoff sim folder of lin_r1 or lin_r2 (build/signoff/paula.sim.lin_r1).

import glob
import os
import sys

import numpy

import measure
from post import PEDESTAL, SLOPE

STEP = 5


def sweep(folder):
    """Range number, temperature and VO of the tt run in a signoff sim folder."""
    found = sorted(glob.glob(os.path.join(folder, "spec", "lin_r*", "tt*", "lin_r*.txt")))
    if len(found) != 1:
        raise measure.MeasureError(f"{folder}: expected one tt run of a linearity bench, found {len(found)}")
    number = int(os.path.basename(found[0])[len("lin_r")])
    temperature, (output, *_) = measure.sweep_file(found[0])
    return number, temperature, output


def residual(temperature, output):
    """Distance from the endpoint line, in C of that line."""
    slope = (output[-1] - output[0]) / (temperature[-1] - temperature[0])
    return (output - output[0] - slope * (temperature - temperature[0])) / slope


def show(number, temperature, output):
    print(f"range {number}: T (C)   VO (V)    ideal (V)  error (C)  nonlinearity (C)")
    ideal = PEDESTAL + SLOPE[number] * temperature
    bow = residual(temperature, output)
    shown = numpy.isclose(temperature % STEP, 0)
    shown[-1] = True
    for index in numpy.nonzero(shown)[0]:
        print(f"range {number}: {temperature[index]:6.1f}  {output[index]:8.5f}  {ideal[index]:8.5f}"
              f"  {(output[index] - ideal[index]) / SLOPE[number]:9.3f}  {bow[index]:9.4f}")
    print(f"range {number}: nonlin_c = {measure.endpoint_nonlinearity(temperature, output):.4f}")
    print(f"range {number}: error_c = {measure.untrimmed_error(temperature, output, SLOPE[number]):.3f}")


def plot(curves, name):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6, 5), sharex=True)
    for number, temperature, output in curves:
        top.plot(temperature, output, label=f"range {number}")
        bottom.plot(temperature, residual(temperature, output) * 1e3, label=f"range {number}")
    top.set_ylabel("VO (V)")
    bottom.set_ylabel("endpoint nonlinearity (mC)")
    bottom.set_xlabel("temperature (C)")
    for axes in (top, bottom):
        axes.grid(True)
        axes.legend()
    top.set_title("VO and its nonlinearity, schematic, tt, held codes (make plot)")
    figure.tight_layout()
    figure.savefig(name, dpi=80)


def main(arguments):
    name = None
    if arguments[:1] == ["--plot"]:
        name, arguments = arguments[1], arguments[2:]
    if not arguments:
        raise measure.MeasureError("no folder given")
    curves = [sweep(folder) for folder in arguments]
    for curve in curves:
        show(*curve)
    if name:
        plot(curves, name)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except measure.MeasureError as error:
        print(f"curve: {error}", file=sys.stderr)
        sys.exit(1)
