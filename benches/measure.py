# ==============================================================================
# measure.py   figures of the PAULA testbenches
# ==============================================================================

import math
import os
import re
import sys

import numpy


class MeasureError(Exception):
    """A figure that can't be measured from what the deck wrote."""


# ------------------------------------------------------------------------------
# Reading ngspice output
# ------------------------------------------------------------------------------

def read_table(path, columns=None):
    """Rows of numbers written by ngspice wrdata, one array a column."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    rows = []
    with open(path) as stream:
        for number, line in enumerate(stream, 1):
            words = line.split()
            if not words:
                continue
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
            if rows and len(values) != len(rows[0]):
                raise MeasureError(f"{path}:{number}: {len(values)} columns, not {len(rows[0])}")
            rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    table = numpy.array(rows)
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")
    if columns is not None and table.shape[1] != columns:
        raise MeasureError(f"{path}: {table.shape[1]} columns, not {columns}")
    return table.T


def real_vectors(path, count):
    """The scale and count real vectors of a wrdata file (wrdata repeats the scale before each vector)."""
    table = read_table(path, 2 * count)
    scale = table[0]
    for index in range(count):
        if not numpy.allclose(table[2 * index], scale, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: vector {index + 1} has another scale")
    return scale, [table[2 * index + 1] for index in range(count)]


def complex_vectors(path, count):
    """The frequency and count complex vectors of a wrdata file of an AC analysis."""
    table = read_table(path, 3 * count)
    frequency = table[0]
    for index in range(count):
        if not numpy.allclose(table[3 * index], frequency, rtol=1e-9, atol=0):
            raise MeasureError(f"{path}: vector {index + 1} has another frequency scale")
    return frequency, [table[3 * index + 1] + 1j * table[3 * index + 2] for index in range(count)]


def increasing(scale, what):
    if len(scale) < 2 or not numpy.all(numpy.diff(scale) > 0):
        raise MeasureError(f"{what}: the scale does not increase")


def rising(scale, vectors, what):
    """Scale and vectors sorted by the scale, for a sweep written in parts.

    A point written twice is kept once if every vector has the same value there, and fails otherwise."""
    order = numpy.argsort(scale, kind="stable")
    scale = numpy.asarray(scale, dtype=float)[order]
    vectors = [numpy.asarray(vector, dtype=float)[order] for vector in vectors]
    repeated = numpy.flatnonzero(numpy.diff(scale) == 0) + 1
    for index in repeated:
        if any(vector[index] != vector[index - 1] for vector in vectors):
            raise MeasureError(f"{what}: the point at {scale[index]:g} is written twice with different values")
    keep = numpy.ones(len(scale), dtype=bool)
    keep[repeated] = False
    scale = scale[keep]
    increasing(scale, what)
    return scale, [vector[keep] for vector in vectors]


def sweep_file(path):
    """Scale and every vector of a wrdata file of a DC sweep, in rising order of the scale."""
    scale, vectors = real_vectors(path, read_table(path).shape[0] // 2)
    return rising(scale, vectors, path)


# ------------------------------------------------------------------------------
# Loop gain and phase margin
# ------------------------------------------------------------------------------

def loop_gain(voltage_drive, voltage_load, current_probe):
    """Middlebrook's double injection.

    The first run drives the series probe (load node = drive node + 1) and gives
    Tv = -v(drive)/v(load). The second drives 1 A into the drive node and reads the
    probe's current, so the load takes iL = -i(probe) and the drive side iD = 1 - iL,
    Ti = iD/iL. Then T = (Tv Ti - 1)/(Tv + Ti + 2).
    """
    tv = -voltage_drive / voltage_load
    current_load = -current_probe
    ti = (1 - current_load) / current_load
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    """Degrees of margin at the first fall of |T| through 1, phase unwrapped from the lowest frequency."""
    increasing(frequency, "loop gain")
    magnitude = numpy.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError(f"|T| is {magnitude[0]:.3g} at the lowest frequency, so the loop has no crossover")
    # Negative feedback starts near 0 deg; a loop that starts near 180 deg feeds back positively and
    # is taken from -180 deg, so its margin reads negative.
    phase = numpy.degrees(numpy.unwrap(numpy.angle(gain)))
    phase -= 360 * math.ceil((phase[0] - 90) / 360)
    below = numpy.nonzero(magnitude <= 1)[0]
    if not len(below):
        raise MeasureError("|T| never falls to 1 in the sweep")
    index = below[0]
    low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
    share = low / (low - high)
    at = phase[index - 1] + share * (phase[index] - phase[index - 1])
    return 180 + at


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def endpoint_nonlinearity(temperature, output):
    """Largest distance of the output from the line through its end points, in C of that line."""
    increasing(temperature, "temperature sweep")
    slope = (output[-1] - output[0]) / (temperature[-1] - temperature[0])
    if slope == 0:
        raise MeasureError("the output does not move with temperature")
    line = output[0] + slope * (temperature - temperature[0])
    return float(numpy.max(numpy.abs(output - line)) / abs(slope))


def untrimmed_error(temperature, output, slope, pedestal=0.5):
    """Largest distance of the output from pedestal + slope*T, in C."""
    increasing(temperature, "temperature sweep")
    if slope <= 0:
        raise MeasureError("the ideal slope must be positive")
    return float(numpy.max(numpy.abs(output - (pedestal + slope * temperature))) / slope)


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def settling_time(time, value, edge, tolerance):
    """Time from the edge to the last exit from final +- tolerance, 0 if it never left."""
    increasing(time, "transient")
    if not time[0] <= edge < time[-1]:
        raise MeasureError(f"the edge at {edge:g} s lies outside the run")
    after = time >= edge
    final = value[-1]
    outside = numpy.nonzero(after & (numpy.abs(value - final) > tolerance))[0]
    if not len(outside):
        return 0.0
    last = outside[-1]
    if time[-1] - time[last] < 0.1 * (time[-1] - edge):
        raise MeasureError("the signal is still moving in the last tenth of the run")
    return float(time[last + 1] - edge)


def step_size(time, value, edge):
    """Final value less the value just before the edge."""
    increasing(time, "transient")
    before = numpy.nonzero(time < edge)[0]
    if not len(before):
        raise MeasureError(f"no sample before the edge at {edge:g} s")
    return float(value[-1] - value[before[-1]])


def window_average(time, value, start, stop):
    """Time average of a sampled waveform between start and stop."""
    increasing(time, "transient")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    grid = numpy.linspace(start, stop, 2001)
    return float(numpy.mean(numpy.interp(grid, time, value)))


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def band_noise(frequency, density, low, high):
    """rms of a noise density (per rtHz) integrated over low to high, on a log-spaced sweep."""
    increasing(frequency, "noise sweep")
    if frequency[0] > low * 1.0001 or frequency[-1] < high * 0.9999:
        raise MeasureError(f"the sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    grid = numpy.logspace(math.log10(low), math.log10(high), 4001)
    power = numpy.exp(numpy.interp(numpy.log(grid), numpy.log(frequency), numpy.log(numpy.maximum(density, 1e-30) ** 2)))
    return float(math.sqrt(numpy.trapezoid(power, grid)))


def spot(frequency, density, at):
    """Density at one frequency, interpolated in log-log."""
    increasing(frequency, "noise sweep")
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep")
    return float(numpy.exp(numpy.interp(math.log(at), numpy.log(frequency), numpy.log(density))))


# ------------------------------------------------------------------------------
# Device regions
# ------------------------------------------------------------------------------

MOS_TYPES = ("nmos", "pmos")


def device_table(path):
    """Device, type, VDS and VDSAT of every line after the header of a region file."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        lines = [line.split() for line in stream if line.strip()]
    if not lines or lines[0] != ["device", "type", "vds", "vdsat"]:
        raise MeasureError(f"{path}: no header 'device type vds vdsat'")
    rows, seen = [], set()
    for number, words in enumerate(lines[1:], 2):
        if len(words) != 4 or words[1] not in MOS_TYPES:
            raise MeasureError(f"{path}:{number}: not 'device type vds vdsat': {' '.join(words)[:60]}")
        try:
            vds, vdsat = float(words[2]), float(words[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: {words[0]} has no numbers") from None
        if not (math.isfinite(vds) and math.isfinite(vdsat)) or vdsat <= 0:
            raise MeasureError(f"{path}:{number}: {words[0]} has VDS {words[2]} and VDSAT {words[3]}")
        if words[0] in seen:
            raise MeasureError(f"{path}:{number}: {words[0]} is listed twice")
        seen.add(words[0])
        rows.append((words[0], words[1], vds, vdsat))
    if not rows:
        raise MeasureError(f"{path}: lists no device")
    return rows


def least_margin(rows):
    """The device with the least VDS - VDSAT, and that margin."""
    if not rows:
        raise MeasureError("no device to judge")
    device, _, vds, vdsat = min(rows, key=lambda row: row[2] - row[3])
    return device, vds - vdsat


def swing_margin(output, devices, low, high):
    """Least VDS - VDSAT over the points where the output lies in low to high.

    devices maps a name to its VDS and VDSAT vectors on the output's points. The sweep must
    carry the output past both ends. Returns the device, the output there and the margin."""
    output = numpy.asarray(output, dtype=float)
    if not low < high:
        raise MeasureError("the output window is empty")
    if output.min() > low or output.max() < high:
        raise MeasureError(f"the output runs {output.min():.3f} to {output.max():.3f} V, not past {low:g} and {high:g} V")
    inside = (output >= low) & (output <= high)
    if not devices:
        raise MeasureError("no device to judge")
    worst = None
    for name, (vds, vdsat) in devices.items():
        margin = numpy.asarray(vds, dtype=float) - numpy.asarray(vdsat, dtype=float)
        if margin.shape != output.shape:
            raise MeasureError(f"{name}: {margin.size} points, not {output.size}")
        index = numpy.flatnonzero(inside)[numpy.argmin(margin[inside])]
        if worst is None or margin[index] < worst[2]:
            worst = (name, float(output[index]), float(margin[index]))
    return worst


# ------------------------------------------------------------------------------
# Result lines of signoff sim
# ------------------------------------------------------------------------------

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SIM_LINE = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+)(?P<at>(?: \w+=[^ :]+)*): (?P<rest>.*)$")
SIM_FIGURE = re.compile(rf"^(?P<name>\w+)=(?P<value>{NUMBER})$")


def sim_line(line):
    """Bench, corner, --at settings and figures of one result line, or None for another line.

    The figures are None where the run printed an error in their place."""
    match = SIM_LINE.match(line.strip())
    if not match:
        return None
    at = dict(item.split("=", 1) for item in match["at"].split())
    rest = match["rest"]
    if not re.match(r"^\w+=", rest):
        return match["bench"], match["corner"], at, None
    items = [SIM_FIGURE.match(item) for item in rest.split(", ")]
    if not all(items):
        raise MeasureError(f"cannot read the figures of '{line.strip()[:80]}'")
    return match["bench"], match["corner"], at, {item["name"]: float(item["value"]) for item in items}


HELD_CODE = re.compile(r"\bcode_r(\d)\s*=\s*(\d+)")


def held_codes(path):
    """Held curvature code of each range, {1: code, 2: code}, from the codes deck."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        found = HELD_CODE.findall(stream.read())
    codes = {int(range_): int(code) for range_, code in found}
    if len(found) != 2 or sorted(codes) != [1, 2] or not all(0 <= code <= 15 for code in codes.values()):
        raise MeasureError(f"{path}: needs one code_r1 and one code_r2, each 0 to 15")
    return codes


# ------------------------------------------------------------------------------
# Printing
# ------------------------------------------------------------------------------

def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


def folder():
    return os.environ.get("SIGNOFF_DIR", ".")


def main(measure):
    """Run a post script's measure(), which returns the figures; any failure prints no figure and exits 1."""
    try:
        report(measure())
    except MeasureError as error:
        print(f"measure error: {error}", file=sys.stderr)
        sys.exit(1)
