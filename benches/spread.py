# ==============================================================================
# spread.py   VO spread at 0 C split by block
# ==============================================================================
#
# Usage: python3 benches/spread.py table FOLDER SAMPLES FILE.rst
# FOLDER holds sim.log and runs/ from one signoff sim of lin_r1, lin_r2, bg_temp and
# model at tt with SAMPLES mismatch samples (make spread).

import math
import os
import re
import statistics
import sys

import crossings
import model_bench
import post
import sweep
from crossings import PROJECT
from sweep import paragraph, table
from measure import MeasureError
from model_bench import frontend

CORNER = "tt"
TEMPERATURE = 0.0
RANGES = {1: "lin_r1", 2: "lin_r2"}
BENCHES = ["lin_r1", "lin_r2", "bg_temp", "model"]
BLOCKS = ["bandgap", "amplifier", "excitation", "summer"]

HBT_MISMATCH = "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_hbt_mod_mismatch.lib"
CORE = "spice/bg_core.sp"
LAYOUT = "layout/brokaw.tcl"

# qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))' draws the emitter area of one instance
AREA_DRAW = re.compile(r"qarea\s*=\s*'agauss\(\s*([\d.eE+-]+)\s*,\s*([\d.eE+-]+)\s*,"
                       r"\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\s*\)'")
DEVICE = re.compile(r"(?ims)^\.subckt\s+npn13G2\s.*?^\.ends\b")
UNIT = re.compile(r"(?m)^\s*x(q[12])_\d+\s.*\bnpn13G2\b")
PITCH = re.compile(r"(?m)^\s*set ([pq])\s+([\d.]+)\s*$")

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


# ------------------------------------------------------------------------------
# Weights from the model
# ------------------------------------------------------------------------------

def weights(model, range_, temperature=TEMPERATURE):
    """dVO/dX of each block's own figure X, from the model's nominal run."""
    summer = model.summers[range_].weights(model.held[range_])
    c_ia = float(summer.via(temperature))
    gain = float(model.amplifier.gain(temperature))
    return {"bandgap": float(summer.vbg(temperature)),
            "amplifier": c_ia,
            "excitation": -c_ia * gain * float(frontend.element(temperature)) / model.excitation.rset,
            "summer": 1.0}


def operating_point(model, range_, temperature=TEMPERATURE):
    """VREFX, drop, VIA and VBG of the nominal model, the inputs at which each sample block is read."""
    summer = model.summers[range_].weights(model.held[range_])
    vrefx = float(model.vrefx(temperature, summer))
    drop = float(model.excitation.drop(temperature, vrefx))
    return {"vrefx": vrefx, "drop": drop,
            "via": float(model.amplifier.via(temperature, drop, vrefx)),
            "vbg": float(model.bandgap.vbg(temperature))}


def block_figures(sample, point, range_, temperature=TEMPERATURE):
    """The figure of each block of one model sample at the nominal inputs, and the model's own VO."""
    summer = sample.summers[range_].weights(sample.held[range_])
    t = temperature
    output = (summer.output(t) + summer.via(t) * (point["via"] - summer.via0)
              + summer.vbg(t) * (point["vbg"] - summer.vbg0) + summer.reference(t) * (point["vrefx"] - summer.vrefx(t)))
    return {"amplifier": float(sample.amplifier.via(t, point["drop"], point["vrefx"])),
            "excitation": float(sample.excitation.offset(t)),
            "summer": float(output),
            "model": float(sample.vo(t, range_))}


# A sample's weight or gain this far from the nominal means its block deck found
# another operating point, so the sample is left out of that block.
DRIFT = 0.1


def out_of_state(sample, nominal, range_, temperature=TEMPERATURE):
    """Blocks of one model sample whose response at 0 C is far from the nominal's, each with the reason."""
    def summer(model):
        return model.summers[range_].weights(model.held[range_])

    checks = {"summer": [("c_ia", lambda model: summer(model).via(temperature)),
                         ("c_bg", lambda model: summer(model).vbg(temperature))],
              "amplifier": [("G", lambda model: model.amplifier.gain(temperature))]}
    found = {}
    for block, pairs in checks.items():
        for name, read in pairs:
            ours, theirs = float(read(sample)), float(read(nominal))
            if abs(ours - theirs) > DRIFT * abs(theirs):
                found[block] = f"{name} at 0 C is {ours:.4g} against {theirs:.4g} in the nominal run"
                break
    return found


def sigma(values, what):
    """Sigma and count of the samples that gave a value; None marks a sample left out."""
    values = [float(value) for value in values if value is not None]
    if len(values) < 2:
        raise MeasureError(f"{what}: {len(values)} samples, so no sigma")
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{what}: a sample is not a number")
    return statistics.stdev(values), len(values)


def split(figures, gains):
    """Sigma of each block's figure, its weight and its sigma at VO, with the RSS of the blocks."""
    lines = {}
    for block in BLOCKS:
        spread, count = sigma(figures[block], block)
        lines[block] = {"sigma": spread, "count": count, "weight": gains[block], "at_vo": abs(gains[block]) * spread}
    rss = math.sqrt(sum(line["at_vo"] ** 2 for line in lines.values()))
    for line in lines.values():
        line["share"] = line["at_vo"] ** 2 / rss ** 2 if rss else 0.0
    return lines, rss


def largest(lines):
    """The block of the greatest sigma at VO."""
    return max(lines, key=lambda block: lines[block]["at_vo"])


# ------------------------------------------------------------------------------
# npn array from the kit's mismatch draw
# ------------------------------------------------------------------------------

def kit_draw(path):
    """Relative sigma of one npn13G2 instance's emitter area, as the kit's mismatch library draws it."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, errors="replace") as stream:
        devices = DEVICE.findall(stream.read())
    if len(devices) != 1:
        raise MeasureError(f"{path}: {len(devices)} subcircuits npn13G2, not one")
    found = AREA_DRAW.findall(devices[0])
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} qarea agauss draws in npn13G2, not one")
    nominal, deviation = (float(text) for text in found[0])
    if nominal <= 0 or deviation <= 0:
        raise MeasureError(f"{path}: qarea draw {nominal:g}, {deviation:g} is not a positive spread")
    return deviation / nominal


def array_units(path=CORE):
    """Units of the small (q1) and large (q2) side of the npn array."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        sides = UNIT.findall(stream.read())
    small, large = sides.count("q1"), sides.count("q2")
    if not small or not large:
        raise MeasureError(f"{path}: no xq1_ and xq2_ npn13G2 units")
    return small, large


def unit_pitch(path=LAYOUT):
    """x and y pitch of the npn units in the drawn cell, um."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        found = PITCH.findall(stream.read())
    pitch = dict(found)
    if sorted(name for name, _ in found) != ["p", "q"]:
        raise MeasureError(f"{path}: no single 'set p' and 'set q' unit pitch")
    return float(pitch["p"]), float(pitch["q"])


def thermal_voltage(temperature):
    return BOLTZMANN * (temperature + KELVIN) / CHARGE


def array_sigma(draw, small, large, gain, temperature=TEMPERATURE):
    """Sigma of VBG from the unit draws: VT draw sqrt((1 + a)^2 / n1 + a^2 / n2), a = VE / dVBE."""
    return thermal_voltage(temperature) * draw * math.sqrt((1 + gain) ** 2 / small + gain ** 2 / large)


def ptat_gain(ve, small, large, temperature=TEMPERATURE):
    """a = VE / dVBE, with dVBE = VT ln(n2 / n1) at equal collector currents."""
    return ve / (thermal_voltage(temperature) * math.log(large / small))


def array_cells(units):
    """Places of a near-square array of units with a ring of dummies."""
    rows = math.ceil(math.sqrt(units))
    columns = math.ceil(units / rows)
    return (rows + 2) * (columns + 2)


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def finished(folder):
    _, _, _, code = crossings.read_log(os.path.join(folder, "sim.log"))
    if code not in (0, 1):
        raise MeasureError(f"{folder}/sim.log: signoff sim exited {code}")


def run_folder(folder, bench, sample):
    out = os.path.join(folder, "runs")
    if sample is None:
        return os.path.join(out, "spec", bench, CORNER)
    return crossings.sample_folder(out, bench, CORNER, sample)


def check_count(folder, bench, samples):
    made = os.path.join(folder, "runs", "spec", bench)
    extra = [entry for entry in (os.listdir(made) if os.path.isdir(made) else [])
             if re.fullmatch(rf"{CORNER}_sample_(\d+)", entry) and int(entry.rpartition("_")[2]) > samples]
    if extra:
        raise MeasureError(f"{bench}: more than {samples} samples ran ({', '.join(sorted(extra))})")


def check_seed(folder, bench, sample):
    """Sample k must carry seed k, so every bench draws with the same seeds."""
    place = run_folder(folder, bench, sample)
    deck = "header.spice" if bench == "model" else "run.sp"
    path = os.path.join(place, deck)
    seed = ""
    if os.path.isfile(path):
        with open(path) as stream:
            match = sweep.SEED.search(stream.read())
        seed = match[1] if match else ""
    if seed != str(sample):
        raise MeasureError(f"{path}: seed '{seed}', not {sample}")


def vo_0c(folder, bench, sample):
    found, fault = sweep.sample_figures(run_folder(folder, bench, sample), bench)
    if "vo_0c_v" not in found:
        raise MeasureError(fault or f"{bench} sample {sample}: no vo_0c_v")
    return found["vo_0c_v"]


def bandgap_run(folder, sample):
    """VBG and VE at 0 C of one bg_temp sample."""
    path = os.path.join(run_folder(folder, "bg_temp", sample), "bg_temp.txt")
    temperature, (_, vbg, ve, *_) = model_bench.swept(path, 7)
    if abs(temperature[0] - TEMPERATURE) > 1e-9:
        raise MeasureError(f"{path}: the sweep starts at {temperature[0]:g} C, not {TEMPERATURE:g} C")
    post.check_working(vbg)
    return float(vbg[0]), float(ve[0])


def model_run(folder, sample=None):
    """The model of one model run, once the bench has printed its figures."""
    place = run_folder(folder, "model", sample)
    printed = crossings.read_post(os.path.join(place, "command.log"))
    if "agree_c" not in printed:
        raise MeasureError(f"{place}/command.log: no agree_c, so the model bench did not finish")
    try:
        return model_bench.build(place)
    except ValueError as error:
        raise MeasureError(f"{place}: {error}") from None


def collect(folder, samples):
    """Per range: the nominal weights and every sample's block figures and whole-circuit VO."""
    finished(folder)
    for bench in BENCHES:
        check_count(folder, bench, samples)
        for sample in range(1, samples + 1):
            check_seed(folder, bench, sample)
    nominal = model_run(folder)
    bandgap = [bandgap_run(folder, sample) for sample in range(1, samples + 1)]
    models = [model_run(folder, sample) for sample in range(1, samples + 1)]
    found = {}
    for range_, bench in RANGES.items():
        point = operating_point(nominal, range_)
        figures = {block: [] for block in [*BLOCKS, "model"]}
        figures["bandgap"] = [vbg for vbg, _ in bandgap]
        left = []
        for sample, model in enumerate(models, 1):
            faults = out_of_state(model, nominal, range_)
            left += [[str(range_), str(sample), block, reason] for block, reason in faults.items()]
            for block, value in block_figures(model, point, range_).items():
                figures[block].append(None if block in faults or block == "model" and faults else value)
        figures["circuit"] = [vo_0c(folder, bench, sample) for sample in range(1, samples + 1)]
        found[range_] = {"weights": weights(nominal, range_), "figures": figures, "left": left}
    return found, statistics.fmean(ve for _, ve in bandgap)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

SOURCES = {
    "bandgap":    ("``bg_temp``", "VBG"),
    "amplifier":  ("``model``, ``model_ia``", "VIA at the nominal drop and VREFX"),
    "excitation": ("``model``, ``model_exc``", "V(RTDN) - V(VREFX)"),
    "summer":     ("``model``, ``model_sum``", "VO at the nominal VIA, VBG and VREFX"),
}


def mv(value):
    return f"{1e3 * value:.2f}"


def split_lines(found):
    lines, results = [], {}
    for range_, entry in found.items():
        blocks, rss = split(entry["figures"], entry["weights"])
        circuit, circuit_count = sigma(entry["figures"]["circuit"], f"{RANGES[range_]} vo_0c_v")
        model, model_count = sigma(entry["figures"]["model"], "model VO")
        results[range_] = (blocks, rss, circuit, model)
        for block in BLOCKS:
            line = blocks[block]
            source, figure = SOURCES[block]
            lines.append([str(range_), block, source, figure, str(line["count"]), mv(line["sigma"]),
                          f"{line['weight']:+.3f}", mv(line["at_vo"]), f"{100 * line['share']:.1f}"])
        lines.append([str(range_), "RSS of the blocks", "", "", "", "", "", mv(rss), "100.0"])
        lines.append([str(range_), "model, every block drawn", "``model``", "VO", str(model_count), "", "",
                      mv(model), ""])
        lines.append([str(range_), "whole circuit", f"``{RANGES[range_]}``", "vo_0c_v", str(circuit_count), "", "",
                      mv(circuit), ""])
    return lines, results


SCALES = (1, 2, 4)


def array_options(results, draw, units, gain, pitch):
    """Per count scale: units of each side, VBG sigma, VO sigma of each range, array places and area."""
    small, large = units
    options = []
    for scale in SCALES:
        spread = array_sigma(draw, scale * small, scale * large, gain)
        cells = array_cells(scale * (small + large))
        at_vo = [abs(results[range_][0]["bandgap"]["weight"]) * spread for range_ in RANGES]
        options.append((scale * small, scale * large, spread, at_vo, cells, cells * pitch[0] * pitch[1]))
    return options


def agreement(calculated, sampled, count):
    """How the array's calculated VBG sigma compares with the cell's sampled one."""
    error = sampled / math.sqrt(2 * (count - 1))
    text = (f"against {mv(sampled)} mV of the whole cell over {count} ``bg_temp`` samples, whose standard"
            f" error is {mv(error)} mV.")
    if abs(calculated - sampled) <= 2 * error:
        return text + " The two agree within two standard errors, so the array carries nearly all of the cell's spread."
    return text + " The two differ by more than two standard errors."


def document(folder, samples, command, found, ve, draw, units, pitch):
    lines, results = split_lines(found)
    small, large = units
    gain = ptat_gain(ve, small, large)
    options = array_options(results, draw, units, gain, pitch)
    array = [[f"{one}:{two}", mv(spread), *(mv(value) for value in at_vo), str(cells), f"{area:.0f}"]
             for one, two, spread, at_vo, cells, area in options]
    quarter = options[SCALES.index(4)]
    first = results[1]
    top = largest(first[0])
    drawn = array_sigma(draw, small, large, gain)
    sampled = first[0]["bandgap"]
    parts = [
        ".. " + "=" * 76,
        f".. {command[-1]}   VO spread at 0 C split by block",
        ".. " + "=" * 76,
        "",
        f".. Generated by benches/spread.py from the runs of make spread in {folder}; do not edit.",
        "",
        "Spread of VO at 0 C by block",
        "============================",
        "",
        "1 Method",
        "--------",
        "",
        paragraph("VO at 0 C moves over mismatch by the sum of each block's own error through its weight in VO."
                  " The weights are the model's (``model/frontend.py``, ``doc/model.rst``) at 0 C and the held"
                  " codes, and every block's error is the spread of its own figure over the block's own sample"
                  " runs. The blocks draw their mismatch in separate decks, so their errors are independent and"
                  " add in power. Their sum is compared with the whole circuit's sigma of VO at 0 C over the"
                  " samples of ``lin_r1`` and ``lin_r2``."),
        "",
        "The weights follow from the model's equations at T = 0 C::",
        "",
        "    dVO/dVBG   = c_bg",
        "    dVO/dVIA   = c_ia",
        "    dVO/dVoff  = -c_ia · G · R(0) / RSET",
        "    dVO/dVOsum = 1",
        "",
        paragraph("Here VIA is the amplifier's output at the nominal drop and VREFX, so it holds the offsets of"
                  " both ia_amp stages and the gain error of ia_network. Its spread divided by G is the amplifier's"
                  " offset referred to its input."
                  " Voff is the excitation's offset of RTDN from VREFX, which sets the element's current through"
                  " the external RSET. VOsum is the summer's output at the nominal VIA, VBG and VREFX. The VBG"
                  " samples are those of ``bg_temp`` (the Brokaw cell with its bias and summer load), and the other"
                  " three come from the block decks of the ``model`` testbench. The line *model, every block drawn*"
                  " is the model's VO with every block of the sample, which checks that the four terms cover it."),
        "",
        paragraph(f"All runs are one command, ``signoff sim {PROJECT} {' '.join(BENCHES)} --corner {CORNER}"
                  f" --samples {samples} -j 2``, on the schematic with the Brokaw cell's extracted wiring"
                  " capacitance. Sample k is run with seed k (``.option seed=k``) at every testbench, as in"
                  " signoff's own mismatch rows. This document is generated by"),
        "",
        ".. code-block:: sh",
        "",
        "   " + " ".join(command),
        "",
        f"which is the last step of ``make spread`` (``SAMPLES={samples}``).",
        "",
        "2 Split by block",
        "----------------",
        "",
        paragraph(f"The sigma of each block's figure, its weight and its sigma at VO are given in Table 1 for"
                  f" {samples} samples at {CORNER}. The share is each block's part of the sum of the blocks'"
                  " variances."),
        "",
        table(f"Table 1. Sigma of VO at 0 C by block, {samples} samples at {CORNER}, schematic",
              ["Range", "Block", "Samples from", "Figure at 0 C", "Samples", "Sigma (mV)", "dVO/dX", "At VO (mV)",
               "Share (%)"], lines),
        "",
        paragraph(f"On range 1 the {top} carries {100 * first[0][top]['share']:.1f} % of the blocks' variance."
                  f" The blocks add to {mv(first[1])} mV against {mv(first[2])} mV of the whole circuit on range 1,"
                  f" and to {mv(results[2][1])} mV against {mv(results[2][2])} mV on range 2. With {samples}"
                  f" samples a sigma is known to about {100 / math.sqrt(2 * (samples - 1)):.0f} % (one standard"
                  " error)."),
        "",
    ]
    left = [line for entry in found.values() for line in entry["left"]]
    if left:
        parts += [
            paragraph(f"A model sample whose summer weights or amplifier gain at 0 C lie more than"
                      f" {100 * DRIFT:.0f} % from the nominal run has found another operating point in its block"
                      " deck. It is left out of that block and of the model line, and is listed in Table 2. The"
                      " whole-circuit samples keep every seed."),
            "",
            table("Table 2. Model samples left out", ["Range", "Sample", "Block", "Reason"], left),
            "",
        ]
    array_table = 3 if left else 2
    parts += [
        "3 The npn array",
        "---------------",
        "",
        paragraph(f"The kit's mismatch library draws the emitter area of every npn13G2 instance with a sigma of"
                  f" {100 * draw:g} % whatever its Nx (``qarea`` in ``$PDK_ROOT/{HBT_MISMATCH}``), and the area"
                  " scales IS. Only the count of instances averages it. The array has"
                  f" {small}:{large} units (``{CORE}``). With equal collector currents the mean draws e1 and e2 of"
                  " the two sides move VBG by"),
        "",
        "    dVBG = VT · (a · e2 - (1 + a) · e1),   a = VE / dVBE,   dVBE = VT ln(n2 / n1)",
        "",
        paragraph(f"At 0 C the ``bg_temp`` samples give a mean VE of {ve:.4f} V, so a = {gain:.2f}, and the array"
                  f" alone gives VBG a sigma of {mv(drawn)} mV, {agreement(drawn, sampled['sigma'], sampled['count'])}"
                  " The small side carries"
                  f" {100 * (1 + gain) ** 2 / small / ((1 + gain) ** 2 / small + gain ** 2 / large):.0f} % of the"
                  " array's variance, because it has fewer units and the larger weight, 1 + a against a. The"
                  " array's sigma is a calculation from the kit's figure and the mean VE of the samples, not a"
                  " sample run."),
        "",
        paragraph(f"The array's sigma falls as the square root of its count at the same ratio. Table {array_table}"
                  " gives it for"
                  " twice and four times the drawn count, with the places of a near-square array and its ring of"
                  f" dummies at the drawn pitch of {pitch[0]:g} x {pitch[1]:g} um (``{LAYOUT}``). Four times the"
                  " count halves the array's sigma at VO, and twice the count halves its variance. The area is the"
                  " array's alone, without the resistor bank or the longer straps."),
        "",
        table(f"Table {array_table}. Array sigma against its unit count, calculated",
              ["Units n1:n2", "VBG (mV)", "VO range 1 (mV)", "VO range 2 (mV)", "Places", "Area (um2)"], array),
        "",
        paragraph(f"Halving the array's part of the spread of VO takes {quarter[0]}:{quarter[1]} units, which bring"
                  f" it to {mv(quarter[3][0])} mV on range 1 and {mv(quarter[3][1])} mV on range 2. The array then"
                  f" takes {quarter[5]:.0f} um2 against {options[0][5]:.0f} um2 as drawn,"
                  f" {quarter[5] - options[0][5]:.0f} um2 more. No circuit is changed here."),
    ]
    return "\n".join(parts) + "\n"


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 4 or arguments[0] != "table":
        raise MeasureError("usage: spread.py table FOLDER SAMPLES FILE")
    _, folder, samples, path = arguments
    count = sweep.count(samples)
    if count < 2:
        raise MeasureError("SAMPLES must be 2 or more for a sigma")
    found, ve = collect(folder, count)
    kit = os.path.join(os.environ.get("PDK_ROOT", ""), HBT_MISMATCH)
    text = document(folder, count, ["python3", "benches/spread.py", *arguments], found, ve,
                    kit_draw(kit), array_units(), unit_pitch())
    crossings.write(path, text)
    print(text, end="")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"spread: {error}", file=sys.stderr)
        sys.exit(1)
