# ==============================================================================
# sweep.py   mismatch and code-search records of make sweep
# ==============================================================================
#
# Usage: python3 benches/sweep.py config FILE.toml
#        python3 benches/sweep.py sets
#        python3 benches/sweep.py record FOLDER BENCH.CORNER SAMPLES FILE.csv
#        python3 benches/sweep.py summary FOLDER SAMPLES FILE.rst
# FOLDER holds logs/BENCH.CORNER.log and runs/BENCH.CORNER from signoff sim, the
# records in records/BENCH.CORNER.csv and the code searches in trim/BENCH.log.

import csv
import math
import os
import re
import statistics
import sys
import textwrap

import crossings
import measure
import trim
from crossings import FIGURES, LIMITS, PROJECT, limit_text, number, rst
from measure import MeasureError

BENCHES = crossings.MISMATCH_BENCHES
LOCKED = ["tt", "ff_cold"]
CROSSED = ["ss_rcbcs_hot"]
CORNERS = LOCKED + CROSSED
SAMPLED = {"tt": BENCHES, "ff_cold": BENCHES, "ss_rcbcs_hot": ["lin_r2"]}
SETS = [f"{bench}.{where}" for where in CORNERS for bench in SAMPLED[where]]
CODES = "benches/codes.sp"
REASON = "mismatch records of make sweep, outside sign-off"
SEED = re.compile(r"(?im)^\.option\b.*\bseed=(\d+)")


def columns(bench):
    return ["sample", "seed", *FIGURES[bench], "fault"]


def split(name):
    bench, _, where = name.partition(".")
    if name not in SETS:
        raise MeasureError(f"{name} is not a set of the sweep ({', '.join(SETS)})")
    return bench, where


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def crossed_corner(name):
    """A corner of the crossings configuration, taken as it is."""
    found = [entry for entry in crossings.corners("crossings") if entry["name"] == name]
    if len(found) != 1:
        raise MeasureError(f"{crossings.CROSSING_CONFIG} has no single corner {name}")
    return found[0]


def sweep_config(project, limits):
    """Locked corners and crossings, with each mismatch row moved to the corners where its bench is sampled."""
    config = crossings.mismatch_config(project, limits, name="sweep", where=LOCKED, reason=REASON, drawn=True)
    config["corner"] += [crossed_corner(name) for name in CROSSED]
    for row in config["spec"]:
        row["corners"] = [where for where in CORNERS if crossings.bench_of(row["figure"]) in SAMPLED[where]]
    return config


def sampled_rows(rows):
    """Rows that signoff judges on samples, each with the corners where it takes them."""
    return [(row, row.get("corners", ["tt"])) for row in rows if row.get("samples")]


def and_list(items):
    items = list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


# ------------------------------------------------------------------------------
# Records of the sample runs
# ------------------------------------------------------------------------------

def run_seed(folder):
    path = os.path.join(folder, "run.sp")
    if not os.path.isfile(path):
        return ""
    with open(path) as stream:
        match = SEED.search(stream.read())
    return match[1] if match else ""


def run_error(folder):
    """First error line of a run's ngspice log, or ""."""
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path):
        return ""
    with open(path, errors="replace") as stream:
        return next((line.strip()[:160] for line in stream if re.search(r"(?i)\berror\b", line)), "")


def sample_figures(folder, bench):
    """Figures of one sample run, and why any is missing."""
    path = os.path.join(folder, "post.log")
    try:
        found = crossings.read_post(path)
    except MeasureError as error:
        reason = str(error)
        if os.path.isfile(path):
            with open(path) as stream:
                reason = next((line.strip() for line in stream if line.startswith("measure error:")), reason)
        elif run_error(folder):
            # signoff runs no post script after a failed deck
            reason += f" ({run_error(folder)})"
        return {}, reason
    missing = [name for name in FIGURES[bench] if name not in found]
    return found, f"{path}: no {', '.join(missing)}" if missing else ""


def last_words(path):
    """The last line that signoff sim printed before its exit line."""
    with open(path) as stream:
        lines = [line.strip() for line in stream if line.strip() and not crossings.EXIT_LINE.match(line.strip())]
    return lines[-1][:200] if lines else "no output"


def record(folder, name, samples):
    """One line for each sample of a set, figures or not; the log must show that signoff sim finished."""
    bench, where = split(name)
    log = os.path.join(folder, "logs", f"{name}.log")
    _, _, _, code = crossings.read_log(log)
    if code not in (0, 1):
        raise MeasureError(f"{name}: signoff sim exited {code} ({last_words(log)})")
    out = os.path.join(folder, "runs", name)
    made = os.path.join(out, "spec", bench)
    extra = [entry for entry in (os.listdir(made) if os.path.isdir(made) else [])
             if re.fullmatch(rf"{where}_sample_(\d+)", entry) and int(entry.rpartition("_")[2]) > samples]
    if extra:
        raise MeasureError(f"{name}: more than {samples} samples ran ({', '.join(sorted(extra))})")
    lines = []
    for sample in range(1, samples + 1):
        run = crossings.sample_folder(out, bench, where, sample)
        found, fault = sample_figures(run, bench)
        lines.append([str(sample), run_seed(run)] + [repr(found[figure]) if figure in found else ""
                                                      for figure in FIGURES[bench]] + [fault])
    return lines


def write_record(path, bench, lines):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream, lineterminator="\n")
        writer.writerow(columns(bench))
        writer.writerows(lines)


def read_record(path, bench, samples):
    """Samples 1 to samples as (sample, seed, figures, fault); anything else in the file is an error."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != columns(bench):
        raise MeasureError(f"{path}: the header is not {','.join(columns(bench))}")
    found = []
    for place, line in enumerate(lines[1:], 2):
        if len(line) != len(columns(bench)):
            raise MeasureError(f"{path}:{place}: {len(line)} fields, not {len(columns(bench))}")
        if line[0] != str(len(found) + 1):
            raise MeasureError(f"{path}:{place}: sample '{line[0]}' where {len(found) + 1} is due")
        figures = {}
        for figure, text in zip(FIGURES[bench], line[2:-1]):
            if not text:
                continue
            try:
                figures[figure] = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{place}: {figure} '{text}' is not a number") from None
            if not math.isfinite(figures[figure]):
                raise MeasureError(f"{path}:{place}: {figure} is {text}")
        fault = line[-1]
        if (len(figures) < len(FIGURES[bench])) != bool(fault):
            raise MeasureError(f"{path}:{place}: a fault must be given exactly when a figure is missing")
        found.append((len(found) + 1, line[1], figures, fault))
    if len(found) != samples:
        raise MeasureError(f"{path}: {len(found)} samples, not {samples}")
    return found


def read_set(folder, name, samples):
    """The record of one set, or None and why it has none."""
    path = os.path.join(folder, "records", f"{name}.csv")
    try:
        return read_record(path, split(name)[0], samples), ""
    except MeasureError as error:
        if os.path.isfile(path):
            return None, str(error)

    # no record, so the record step gives the reason
    try:
        record(folder, name, samples)
    except MeasureError as error:
        return None, str(error)
    return None, f"{path}: missing"


# ------------------------------------------------------------------------------
# Limits, yield and spread
# ------------------------------------------------------------------------------

def limits_of(rows, bench, where):
    """Limits that hold for the bench's figures at this corner, each with the rows that set it."""
    found = {}
    for row in rows:
        source, _, figure = row["figure"].partition(".")
        if source != bench or figure not in FIGURES[bench] or where not in row.get("corners", [where]):
            continue
        key = (figure, row.get("min"), row.get("max"), bool(row.get("stretch")))
        found.setdefault(key, dict(row, figure=figure, rows=[]))["rows"].append(row["name"])
    order = FIGURES[bench]
    return sorted(found.values(), key=lambda limit: order.index(limit["figure"]))


def meets(limit, value):
    if value is None:
        return False
    if "min" in limit and value < limit["min"]:
        return False
    if "max" in limit:
        # signoff fails a figure that meets a lone max only by being negative
        if value > limit["max"] or "min" not in limit and value < 0:
            return False
    return True


def passing(limit, samples):
    return sum(meets(limit, figures.get(limit["figure"])) for _, _, figures, _ in samples)


def moments(figure, samples):
    """Count, mean and sigma of a figure over the samples that gave it, with those (sample, value) pairs."""
    values = [(sample, figures[figure]) for sample, _, figures, _ in samples if figure in figures]
    numbers = [value for _, value in values]
    mean = statistics.fmean(numbers) if numbers else None
    sigma = statistics.stdev(numbers) if len(numbers) > 1 else None
    return len(values), mean, sigma, values


def spread(limits, figure, samples):
    """Count, mean, sigma and the worst (sample, value) of a figure over the samples that gave it."""
    sides = {"min" in limit for limit in limits if limit["figure"] == figure}
    if len(sides) != 1:
        raise MeasureError(f"{figure}: limits on both sides or none, so no worst sample")
    count, mean, sigma, values = moments(figure, samples)
    if not values:
        return 0, None, None, (None, None)
    first = next(limit for limit in limits if limit["figure"] == figure)
    return count, mean, sigma, crossings.worst(first, values)


def missed(limit, samples):
    return [sample for sample, _, figures, _ in samples if not meets(limit, figures.get(limit["figure"]))]


def sample_list(numbers, shown=10):
    text = ", ".join(str(sample) for sample in numbers[:shown])
    return text + (f" and {len(numbers) - shown} more" if len(numbers) > shown else "")


# ------------------------------------------------------------------------------
# Code search
# ------------------------------------------------------------------------------

def held_codes(path=CODES):
    return {f"lin_r{range_}": code for range_, code in measure.held_codes(path).items()}


def search(folder, bench):
    """The code search of one range from its signoff sim log."""
    path = os.path.join(folder, "trim", f"{bench}.log")
    _, _, _, code = crossings.read_log(path)
    if code not in (0, 1):
        raise MeasureError(f"{path}: signoff sim exited {code}")
    with open(path) as stream:
        return trim.parse(stream.read(), bench)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def percent(passed, total):
    return f"{passed}/{total} ({100 * passed / total:.1f} %)"


def paragraph(text):
    # "Table N" is kept on one line, so that no line starts with a number
    text = textwrap.fill(text.replace("Table ", "Table\u00a0"), 92, break_long_words=False, break_on_hyphens=False)
    return text.replace("\u00a0", " ")


def table(caption, headers, lines):
    if not lines:
        return "No set left a record, so this table is empty."
    body = "\n".join("   " + line for line in rst(headers, lines).splitlines())
    return f".. table:: {caption}\n\n{body}"


def view(config):
    drawn = [f"``{entry['name']}`` as its schematic devices with the wiring capacitance of its extracted"
             f" layout (``{entry['extracted']}``)" for entry in config.get("cell", []) if entry.get("extracted")]
    if not drawn:
        return "Every cell is simulated as its schematic."
    return ("The cells are simulated as their schematics, and " + " and ".join(drawn)
            + ". signoff calls this view the schematic (\"met on the schematic\").")


def seed_text(rows, records):
    """What the seeds of the records are, as read from the run decks."""
    seeds = [(sample, seed) for samples in records.values() for sample, seed, _, _ in samples if seed]
    if not seeds or any(seed != str(sample) for sample, seed in seeds):
        return "The samples do not all carry signoff's default seeds, so they are not the sign-off's draw."
    text = "Sample k is run with seed k (``.option seed=k``), the seed of signoff's own sample k"
    recorded = list(dict.fromkeys(split(name)[1] for name in records))
    shared = [where for where in recorded if any(where in corners for _, corners in sampled_rows(rows))]
    if not shared:
        return text + "."
    names = " and ".join(f"``{row['name']}``" for row, _ in sampled_rows(rows))
    least = min(row["samples"] for row, _ in sampled_rows(rows))
    return text + f", so the first {least} samples at {and_list(shared)} are those of the rows {names}."


def judged_text(rows):
    """Which rows signoff judges on samples, and where."""
    sampled = sampled_rows(rows)
    if not sampled:
        return "signoff judges no row on samples."
    counts = sorted({row["samples"] for row, _ in sampled})
    corners = list(dict.fromkeys(where for _, found in sampled for where in found))
    return (f"signoff judges only the mismatch rows on samples, with {and_list(map(str, counts))} samples at"
            f" {and_list(corners)}.")


def results(rows, records, samples):
    """Yield lines, spread lines, samples without a figure, and each limit under full yield with its misses."""
    yields, spreads, empty, under = [], [], [], []
    for name, found in records.items():
        bench, where = split(name)
        limits = limits_of(rows, bench, where)
        if not limits:
            raise MeasureError(f"{bench} has no limit at {where}")
        for limit in limits:
            label = limit_text(limit) + " (stretch)" * bool(limit.get("stretch"))
            passed = passing(limit, found)
            yields.append([bench, where, limit["figure"], label, ", ".join(limit["rows"]), percent(passed, samples)])
            if passed < samples:
                under.append((bench, where, limit, label, missed(limit, found)))
        limited = list(dict.fromkeys(limit["figure"] for limit in limits))
        for figure in limited:
            count, mean, sigma, (sample, worst) = spread(limits, figure, found)
            spreads.append([bench, where, figure, str(count), number(mean, figure), number(sigma, figure),
                            number(worst, figure), str(sample) if sample else "none"])
        for figure in FIGURES[bench]:
            if figure not in limited:
                count, mean, sigma, _ = moments(figure, found)
                spreads.append([bench, where, figure, str(count), number(mean, figure), number(sigma, figure),
                                "no limit", ""])
        empty += [[bench, where, str(sample), seed or "none", fault] for sample, seed, _, fault in found if fault]
    return yields, spreads, empty, under


def names(items):
    items = [f"``{item}``" for item in items]
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else items[0]


def shortfall(rows, records, under, miss_table, spread_table):
    """The paragraph under the yield table: which limits the samples miss, and what that means."""
    if not under:
        return "Every recorded sample meets every limit."
    text = [f"The samples that miss a limit are listed in Table {miss_table}."]
    corners = list(dict.fromkeys(split(name)[1] for name in records))
    judged = {row["name"]: [where for where in corners if f"{crossings.bench_of(row['figure'])}.{where}" in records
                            and where in row.get("corners", corners)] for row in rows}
    by_row = {}
    for _, where, limit, _, numbers in under:
        for row in limit["rows"]:
            by_row.setdefault(row, []).append(f"{len(numbers)} sample{'s' * (len(numbers) > 1)} at {where}")
    spec = {row["name"]: row for row in rows}

    # mismatch rows first, as signoff judges them on samples
    recorded = {split(name)[0] for name in records}
    sampled = [name for name, row in spec.items()
               if row.get("samples") and crossings.bench_of(row["figure"]) in recorded]
    held = [name for name in sampled if name not in by_row and judged[name]]
    for where in dict.fromkeys(tuple(judged[name]) for name in held):
        group = [name for name in held if tuple(judged[name]) == where]
        text.append(f"Every sample meets the mismatch row{'s' * (len(group) > 1)} {names(group)}"
                    f" at {and_list(where)}.")
    for name in sampled:
        if name in by_row:
            text.append(f"The mismatch row ``{name}`` is missed by {' and by '.join(by_row[name])}.")

    plain = [name for name in by_row
             if name in spec and not spec[name].get("samples") and not spec[name].get("stretch")]
    if plain:
        text.append(f"The row{'s' * (len(plain) > 1)} {names(plain)} {'are' if len(plain) > 1 else 'is'} judged by"
                    " signoff on the circuit without mismatch.")
    crossed = list(dict.fromkeys(where for _, where, _, _, _ in under if where in CROSSED))
    if crossed:
        text.append(f"{and_list(crossed)} {'are' if len(crossed) > 1 else 'is'} not a corner of the specification,"
                    f" so the sign-off of ``{PROJECT}`` judges no row there; ``{crossings.CROSSING_CONFIG}`` judges"
                    " its own rows there.")
    if any(limit["figure"] == "error_c" for _, _, limit, _, _ in under):
        text.append("The figure error_c is the untrimmed error against the ideal line 0.5 V + S·T, so it holds"
                    f" the output offset that mismatch moves (vo_0c_v, VO at 0 C, in Table {spread_table}).")
    stretch = [name for name in by_row if spec.get(name, {}).get("stretch")]
    if stretch:
        text.append(f"The stretch row{'s' * (len(stretch) > 1)} {names(stretch)}"
                    f" gate{'s' * (len(stretch) == 1)} nothing.")
    return " ".join(text)


def searches(folder, held):
    """Best-code lines of both ranges, and the searches that gave no result."""
    lines, faults = [], []
    for bench in BENCHES:
        try:
            found = search(folder, bench)
        except MeasureError as error:
            faults.append(f"code search of {bench}: {error}")
            lines.append([bench, "none", "none", str(held[bench]), "no result"])
            continue
        best = trim.best(found)
        lines.append([bench, str(best), number(found[best]["nonlin_c"]), str(held[bench]),
                      "held" if best == held[bench] else "not the held code"])
    return lines, faults


def summary(folder, samples, command, limits=None, codes=None):
    """The document, the faults that make the command fail after writing it, and the limits under full yield."""
    config = crossings.load(os.path.join(folder, "sweep.toml"))
    limits = limits or crossings.load(LIMITS)
    rows = limits.get("spec", [])
    others = [entry["name"] for entry in limits.get("corner", []) if entry["name"] not in CORNERS]
    held = codes or held_codes()
    corners = {entry["name"]: entry for entry in config.get("corner", [])}
    missing = [where for where in CORNERS if where not in corners]
    if missing:
        raise MeasureError(f"{folder}/sweep.toml has no corner {', '.join(missing)}")

    # records, and the sets that left none
    records, unread, faults = {}, [], []
    for name in SETS:
        found, reason = read_set(folder, name, samples)
        if found is None:
            reason = reason.removeprefix(f"{name}: ")
            unread.append([name, reason])
            faults.append(f"{name}: {reason}")
        else:
            records[name] = found
    yields, spreads, empty, under = results(rows, records, samples)
    best, searched = searches(folder, held)
    faults += searched
    corner_lines = [[where, corners[where]["process"], corners[where].get("res", "typ"),
                     corners[where].get("hbt", "typ"), f"{corners[where]['vdd']:.1f}", ", ".join(SAMPLED[where])]
                    for where in CORNERS]
    crossed = [f"{where} is the corner of the same name in ``{crossings.CROSSING_CONFIG}``, not a corner of the"
               f" specification, and only {and_list(SAMPLED[where])} {'are' if len(SAMPLED[where]) > 1 else 'is'}"
               " sampled there." for where in CROSSED]
    misses = [[bench, where, limit["figure"], label, str(len(numbers)), sample_list(numbers)]
              for bench, where, limit, label, numbers in under]
    numbers = iter(range(1, 10))
    corner_table, yield_table = next(numbers), next(numbers)
    miss_table = next(numbers) if misses else None
    spread_table = next(numbers)
    empty_table = next(numbers) if empty else None
    unread_table = next(numbers) if unread else None
    search_table = next(numbers)
    absent = ""
    if unread:
        names = [name for name, _ in unread]
        absent = (" No figures are given for " + " and ".join([", ".join(names[:-1]), names[-1]] if names[:-1] else names)
                  + f", which left no record (Table {unread_table}).")

    parts = [
        ".. " + "=" * 76,
        f".. {command[-1]}   mismatch and code-search records of make sweep",
        ".. " + "=" * 76,
        "",
        f".. Generated by benches/sweep.py from the records of make sweep in {folder}; do not edit.",
        "",
        "Mismatch sweep of the linearity testbenches",
        "===========================================",
        "",
        "1 Method",
        "--------",
        "",
        paragraph(f"``make sweep`` runs {samples} mismatch samples of each testbench at each corner of Table"
                  f" {corner_table}, and the curvature code search of both ranges at tt. Each testbench sweeps the"
                  " die temperature itself, so only the process cards and VDD of a corner act. The curvature"
                  f" codes are held at {held['lin_r1']} (range 1) and {held['lin_r2']} (range 2), from"
                  f" ``{CODES}``. " + " ".join(crossed)
                  + (f" The corners {' and '.join(others)} are not sampled here." if others else "")),
        "",
        table(f"Table {corner_table}. Corners of the mismatch samples",
              ["Corner", "MOS", "res, cap", "hbt", "VDD (V)", "Benches"], corner_lines),
        "",
        paragraph(f"{seed_text(rows, records)} {view(config)}"),
        "",
        paragraph(f"Each sample set is run by ``signoff sim {folder}/sweep.toml BENCH --corner CORNER --samples"
                  f" {samples}``. The configuration is written by ``python3 benches/sweep.py config`` from"
                  f" ``{PROJECT}`` and ``{LIMITS}``, with the crossings taken from ``{crossings.CROSSING_CONFIG}`` and the"
                  " mismatch rows moved to the corners where their testbench is sampled. ``python3"
                  " benches/sweep.py record`` then keeps one line for every sample, with its figures or the reason"
                  f" it gave none. The code search is ``signoff sim {PROJECT} BENCH --corner tt --samples 0 --at"
                  " code=0,...,15``. This document is generated from those records by"),
        "",
        ".. code-block:: sh",
        "",
        "   " + " ".join(command),
        "",
        f"which is the last step of ``make sweep`` (``SAMPLES={samples}``).",
        "",
        "2 Yield",
        "-------",
        "",
        paragraph(f"The yield against each limit that holds for a figure at that corner is given in Table"
                  f" {yield_table}. A sample passes a limit only when it gave the figure and the figure meets the"
                  " limit, so a sample without a figure counts against every limit of its testbench."
                  f" {judged_text(rows)}"
                  " The other rows hold the circuit without mismatch, so their yields here are given for"
                  f" information.{absent}"),
        "",
        table(f"Table {yield_table}. Yield against each limit",
              ["Bench", "Corner", "Figure", "Limit", "Rows", "Yield"], yields),
        "",
        paragraph(shortfall(rows, records, under, miss_table, spread_table)) if records else None,
        "" if records else None,
        table(f"Table {miss_table}. Samples that miss a limit",
              ["Bench", "Corner", "Figure", "Limit", "Missed", "Samples"], misses) if misses else None,
        "" if misses else None,
        "3 Spread",
        "--------",
        "",
        paragraph(f"The mean, the standard deviation and the worst sample of each figure are given in Table"
                  f" {spread_table}, over the samples that gave the figure. The worst sample holds the greatest"
                  " value under a maximum and the least under a minimum. A figure without a limit has no worst"
                  " sample. The spread of vo_0c_v at tt is split by block in ``doc/spread.rst`` (``make"
                  " spread``)."),
        "",
        table(f"Table {spread_table}. Spread over the mismatch samples",
              ["Bench", "Corner", "Figure", "Samples", "Mean", "Sigma", "Worst", "Worst sample"], spreads),
        "",
        "4 Samples without a figure",
        "--------------------------",
        "",
    ]
    if empty:
        parts += [f"The samples that gave no figure, or not every figure, are listed in Table {empty_table}.", "",
                  table(f"Table {empty_table}. Samples without a figure",
                        ["Bench", "Corner", "Sample", "Seed", "Reason"], empty)]
    elif records and not unread:
        parts += [f"All {len(SETS)} sets finished, and every sample gave every figure of its testbench."]
    elif records:
        parts += ["Every sample of the recorded sets gave every figure of its testbench."]
    if unread:
        parts += ["" if records else None, f"The sets that left no record are listed in Table {unread_table}, with the reason.", "",
                  table(f"Table {unread_table}. Sets without a record", ["Set", "Reason"], unread)]
    parts += [
        "",
        "5 Curvature code search",
        "-----------------------",
        "",
        paragraph(f"The best code of each range at tt, from the code search of the same run, is given in Table"
                  f" {search_table}. The table of all 16 codes is in ``doc/trim.rst``."),
        "",
        table(f"Table {search_table}. Best curvature code at tt",
              ["Bench", "Best code", "nonlin_c (C)", "Held code", "Status"], best),
    ]
    if searched:
        parts += ["", paragraph("The code search gave no result for " + "; ".join(searched) + ".")]
    parts += [
        "",
        "6 Records in finer steps",
        "------------------------",
        "",
        paragraph("The testbenches sweep the temperature in steps of 1 C. The nonlinearity in steps of 0.1 C,"
                  " and at every code of both ranges at several corners, comes from the error model"
                  " (``make model_plot``, ``doc/model.rst``), which holds no mismatch."),
    ]
    short = [f"{bench} {where} {limit['figure']} {label}: {percent(samples - len(numbers), samples)}"
             for bench, where, limit, label, numbers in under]
    return "\n".join(part for part in parts if part is not None) + "\n", faults, short


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def count(text):
    if not re.fullmatch(r"[1-9]\d*", text):
        raise MeasureError(f"SAMPLES must be a positive count, not '{text}'")
    return int(text)


def main(arguments):
    command, rest = (arguments[0], arguments[1:]) if arguments else ("", [])
    if command == "config" and len(rest) == 1:
        config = sweep_config(crossings.load(PROJECT), crossings.load(LIMITS))
        crossings.write(rest[0], crossings.toml(config, "benches/sweep.py"))
    elif command == "record" and len(rest) == 4:
        folder, name, samples, path = rest
        write_record(path, split(name)[0], record(folder, name, count(samples)))
    elif command == "sets" and not rest:
        print(" ".join(SETS))
    elif command == "summary" and len(rest) == 3:
        folder, samples, path = rest
        text, faults, short = summary(folder, count(samples), ["python3", "benches/sweep.py", "summary", *rest])
        crossings.write(path, text)
        for line in short:
            print(f"sweep: under full yield: {line}", file=sys.stderr)
        for fault in faults:
            print(f"sweep: {fault}", file=sys.stderr)
        return 1 if faults else 0
    else:
        raise MeasureError("usage: sweep.py config FILE | sets | record FOLDER BENCH.CORNER SAMPLES FILE"
                           " | summary FOLDER SAMPLES FILE")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"sweep: {error}", file=sys.stderr)
        sys.exit(1)
