# ==============================================================================
# crossings.py   range-crossing corners and ff_cold mismatch runs
# ==============================================================================
#
# Usage: python3 benches/crossings.py config FOLDER | runs | table FOLDER FILE.rst
#        python3 benches/crossings.py mismatch FILE.toml | samples FOLDER FILE.rst
# A run is STUDY.BENCH.CORNER, and its log is FOLDER/logs/STUDY.BENCH.CORNER.log. The
# crossings study runs signoff/crossings.toml as committed; config writes the parts study.

import json
import os
import re
import sys
import tomllib

from measure import NUMBER, MeasureError, sim_line

PROJECT = "signoff/paula.toml"
LIMITS = "signoff/paula.limits.toml"
RAMPS = ["10u", "1m"]

CROSSING_CONFIG = "signoff/crossings.toml"

# One kit corner at a time around typical, then the locked and crossed pairings.
# The benches sweep temperature themselves, so 27 C only names the run.
PARTS = [
    ("typical",      "tt",    None,     None,  3.3),
    ("res_bcs",      "tt",    "bcs",    None,  3.3),
    ("res_wcs",      "tt",    "wcs",    None,  3.3),
    ("hbt_bcs",      "tt",    None,     "bcs", 3.3),
    ("hbt_wcs",      "tt",    None,     "wcs", 3.3),
    ("ss_wcs_3v0",   "ss",    "wcs",    "wcs", 3.0),
    ("ff_bcs_3v6",   "ff",    "bcs",    "bcs", 3.6),
    ("ss_rcbcs_3v0", "ss",    "bcs",    "wcs", 3.0),
    ("ff_rcwcs_3v6", "ff",    "wcs",    "bcs", 3.6),
]

STUDIES = {
    "crossings": ["stab_exc", "stab_ia", "stab_bg", "stab_sum", "bg_temp", "startup", "lin_r1", "lin_r2",
                  "region", "swing", "current"],
    "parts":     ["bg_temp", "lin_r1", "lin_r2", "bg_dv"],
}

MISMATCH_CORNER = "ff_cold"
MISMATCH_BENCHES = ["lin_r1", "lin_r2"]
SAMPLES = 16

# The Brokaw cell alone has no row of its own, so its bench is held to the npn13G2
# limit of the whole-circuit sweep.
BROKAW_VCE = {"name": "vce_brokaw_alone", "figure": "bg_temp.vce_max_v", "like": "vce_sweep",
              "about": "largest npn13G2 collector-emitter voltage of the Brokaw cell alone over 0 to 125 C"}

FIGURES = {
    "stab_exc": ["pm_loop_deg", "pm_booster_deg"],
    "stab_ia":  ["pm_a1_deg", "a1_gain_db", "pm_a2_deg", "a2_gain_db"],
    "stab_bg":  ["vbg_op_v", "pm_deg"],
    "stab_sum": ["pm_r1_deg", "pm_r2_deg"],
    "bg_temp":  ["vbg_27_v", "ve_27_v", "c1_27_v", "c2_27_v", "vbg_bow_mv", "vce_max_v"],
    "startup":  ["vo_us", "error_c", "vce_max_v"],
    "lin_r1":   ["nonlin_c", "error_c", "vo_0c_v"],
    "lin_r2":   ["nonlin_c", "error_c", "vo_0c_v", "vce_max_v"],
    "current":  ["idd_ma"],
    "region":   ["margin_v"],
    "swing":    ["margin_v"],
    "bg_dv":    ["vbg_27_v", "vbg_bow_r1_mv", "dv_27_mv", "dv_bow_r1_mv"],
}

ROW_LINE = re.compile(r"^row (?P<row>\w+), (?P<status>[^:]+): (?P<rest>.*)$")
POST_LINE = re.compile(rf"^(?P<name>\w+) = (?P<value>{NUMBER})$")
EXIT_LINE = re.compile(r"^signoff exit (?P<code>\d+)$")
VERDICTS = {"met on the schematic": "met", "missed on the schematic": "missed"}


def load(path):
    with open(path, "rb") as stream:
        return tomllib.load(stream)


# ------------------------------------------------------------------------------
# Corners and runs
# ------------------------------------------------------------------------------

def corner(name, process, passive, hbt, vdd, temperature):
    entry = {"name": name, "process": process, "vdd": vdd, "temp": temperature}
    if passive:
        entry.update(res=passive, cap=passive)
    if hbt:
        entry["hbt"] = hbt
    return entry


def corners(study):
    if study == "crossings":
        found = load(CROSSING_CONFIG).get("corner", [])
        if not found:
            raise MeasureError(f"{CROSSING_CONFIG} has no corner")
        return [dict(entry) for entry in found]
    if study == "parts":
        return [corner(*part, 27) for part in PARTS]
    raise MeasureError(f"no study {study}")


def bench_corners(study, bench):
    """Corners where a bench runs: the crossings its rows name, or every corner where a row names none.

    The parts study runs every bench at every corner."""
    every = corners(study)
    if study != "crossings":
        return every
    judged = [row for row in load(CROSSING_CONFIG).get("spec", []) if bench_of(row["figure"]) == bench]
    if not judged or any("corners" not in row for row in judged):
        return every
    named = {name for row in judged for name in row["corners"]}
    unknown = sorted(named - {entry["name"] for entry in every})
    if unknown:
        raise MeasureError(f"a row of {bench} in {CROSSING_CONFIG} names no corner of it: {', '.join(unknown)}")
    return [entry for entry in every if entry["name"] in named]


def study_rows_of(study, folder):
    """Rows of a study: the committed crossings configuration's, or those of the parts configuration in folder."""
    if study == "crossings":
        return load(CROSSING_CONFIG).get("spec", [])
    return load(os.path.join(folder, f"{study}.toml")).get("spec", [])


def runs():
    return [f"{study}.{bench}.{entry['name']}"
            for study, benches in STUDIES.items() for bench in benches for entry in bench_corners(study, bench)]


def bench_of(figure):
    return figure.partition(".")[0]


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def base(project, limits, benches, drawn=False):
    """Kind, kit, cells, options and the named benches, with no include; drawn keeps the [[cell]] entries."""
    known = {bench["name"]: bench for bench in project.get("bench", [])}
    missing = [name for name in benches if name not in known]
    if missing:
        raise MeasureError(f"{PROJECT} has no bench {', '.join(missing)}")
    config = {"kind": limits["kind"], "kit": limits["kit"], "models": dict(limits["models"]),
              "library": dict(project["library"]), "spice": dict(project.get("spice", {})),
              "bench": [dict(known[name]) for name in benches]}
    if drawn:
        config["cell"] = [dict(entry) for entry in project.get("cell", [])]
    return config


def study_rows(limits, benches):
    """Rows of these benches that hold at every corner, and the Brokaw VCE row."""
    rows = [dict(row) for row in limits.get("spec", [])
            if bench_of(row["figure"]) in benches
            and not row.get("samples") and not row.get("corners") and not row.get("stretch")]
    if "bg_temp" in benches:
        like = [row for row in limits.get("spec", []) if row["name"] == BROKAW_VCE["like"]]
        if len(like) != 1 or "max" not in like[0]:
            raise MeasureError(f"{LIMITS} has no single row {BROKAW_VCE['like']} with a max")
        rows.append({"name": BROKAW_VCE["name"], "figure": BROKAW_VCE["figure"], "max": like[0]["max"],
                     "unit": like[0]["unit"], "about": BROKAW_VCE["about"]})
    return rows


def study_config(project, limits, study):
    if study != "parts":
        raise MeasureError(f"{study}: only the parts study is written; the crossings are {CROSSING_CONFIG}")
    config = base(project, limits, STUDIES[study])
    config["name"] = study
    config["corner"] = corners(study)
    config["spec"] = study_rows(limits, STUDIES[study])
    return config


def mismatch_config(project, limits, name="mismatch_ff", where=(MISMATCH_CORNER,),
                    reason="mismatch samples at the fast cold corner, outside sign-off", drawn=False):
    """Locked corners and the mismatch rows of the linearity benches, moved to them."""
    config = base(project, limits, MISMATCH_BENCHES, drawn)
    config["name"] = name
    config["corner"] = []
    for wanted in where:
        found = [entry for entry in limits.get("corner", []) if entry["name"] == wanted]
        if len(found) != 1:
            raise MeasureError(f"{LIMITS} has no single corner {wanted}")
        config["corner"].append(dict(found[0]))
    rows = [dict(row) for row in limits.get("spec", [])
            if bench_of(row["figure"]) in MISMATCH_BENCHES and row.get("samples")]
    if len(rows) != len(MISMATCH_BENCHES):
        raise MeasureError(f"{LIMITS}: {len(rows)} mismatch rows, not one for each of {MISMATCH_BENCHES}")
    for row in rows:
        row["corners"] = list(where)
        row["reason"] = reason
    config["spec"] = rows
    return config


def value(item):
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, (int, float)):
        return repr(item)
    if isinstance(item, str):
        return json.dumps(item)
    if isinstance(item, list):
        return "[" + ", ".join(value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {value(entry)}" for key, entry in item.items()) + "}"
    raise MeasureError(f"cannot write {item!r} as TOML")


def toml(config, generator="benches/crossings.py"):
    lines = [f"# Generated by {generator} from {PROJECT} and {LIMITS}; do not edit.", ""]
    for key in ("kind", "kit", "name"):
        lines.append(f"{key} = {value(config[key])}")
    for section in ("models", "library", "spice"):
        if config.get(section):
            lines += ["", f"[{section}]"] + [f"{key} = {value(entry)}" for key, entry in config[section].items()]
    for section in ("cell", "corner", "bench", "spec"):
        for entry in config.get(section, []):
            lines += ["", f"[[{section}]]"] + [f"{key} = {value(item)}" for key, item in entry.items()]
    return "\n".join(lines) + "\n"


def write(path, text):
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w", encoding="utf-8") as stream:
        stream.write(text)


# ------------------------------------------------------------------------------
# Reading signoff sim output
# ------------------------------------------------------------------------------

def parse_log(text, benches=None):
    """Figures by (bench, corner, ramp), row verdicts, run errors and the exit code of one log."""
    benches = FIGURES if benches is None else benches
    figures, rows, errors, code = {}, {}, {}, None
    for line in text.splitlines():
        line = line.strip()
        exit_match = EXIT_LINE.match(line)
        if exit_match:
            code = int(exit_match["code"])
            continue
        row = ROW_LINE.match(line)
        if row:
            rows[row["row"]] = VERDICTS.get(row["status"], row["status"])
            continue
        run = sim_line(line)
        if not run or run[0] not in benches:
            continue
        bench, where, at, found = run
        key = (bench, where, " ".join(at.values()))
        if key in figures or key in errors:
            raise MeasureError(f"{' '.join(key).strip()}: two result lines")
        if found is None:
            errors[key] = line.partition(": ")[2]
            continue
        figures[key] = found
    if code is None:
        raise MeasureError("the log has no exit line, so the run did not finish")
    return figures, rows, errors, code


def read_log(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path) as stream:
        return parse_log(stream.read())


def judged_at(row, where):
    """Whether a run without samples at this corner judges the row."""
    return not row.get("samples") and where in row.get("corners", [where])


def collect(folder, study, rows):
    """Figures and verdicts of every run of a study; a run without figure or verdict is a fault."""
    table, verdicts, faults = {}, {}, []
    for bench in STUDIES[study]:
        for entry in bench_corners(study, bench):
            run = f"{study}.{bench}.{entry['name']}"
            try:
                figures, found, errors, code = read_log(os.path.join(folder, "logs", f"{run}.log"))
            except MeasureError as error:
                faults.append(f"{run}: {error}")
                continue
            if code not in (0, 1):
                faults.append(f"{run}: signoff sim exited {code}")
            for (_, _, ramp), message in errors.items():
                faults.append(f"{run} {ramp}: {message}" if ramp else f"{run}: {message}")
            for ramp in (RAMPS if bench == "startup" else [""]):
                key = (bench, entry["name"], ramp)
                if key in figures:
                    table[key] = figures[key]
                else:
                    faults.append(f"{run} {ramp}: no figures" if ramp else f"{run}: no figures")
            for row in rows:
                if bench_of(row["figure"]) != bench or not judged_at(row, entry["name"]):
                    continue
                verdict = found.get(row["name"], "has no verdict")
                if verdict in ("met", "missed"):
                    verdicts[(row["name"], entry["name"])] = verdict
                else:
                    faults.append(f"{run}: row {row['name']} {verdict}")
    return table, verdicts, faults


def worst(row, values):
    """The least of (where, value) pairs for a min row, the greatest for a max row."""
    if not values:
        raise MeasureError(f"row {row['name']}: no values")
    if "min" in row:
        return min(values, key=lambda pair: pair[1])
    return max(values, key=lambda pair: pair[1])


def read_post(path):
    """The name = value lines that a bench's post script printed for one run."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    figures = {}
    with open(path) as stream:
        for line in stream:
            line = line.strip()
            if not line:
                continue
            match = POST_LINE.match(line)
            if not match:
                raise MeasureError(f"{path}: cannot read '{line[:60]}'")
            figures[match["name"]] = float(match["value"])
    if not figures:
        raise MeasureError(f"{path}: no figure")
    return figures


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def number(figure, name=""):
    """Four significant digits, but voltages to 0.1 mV."""
    if figure is None:
        return "none"
    if name.endswith("_v"):
        return f"{figure:.4f}"
    if figure == 0:
        return "0"
    magnitude = abs(figure)
    digits = 4 if magnitude < 1 else 3 if magnitude < 10 else 2 if magnitude < 100 else 1
    return f"{figure:.{digits}f}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts) + f" {row.get('unit', '')}".rstrip()


def rst(headers, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *lines)]
    rule = " ".join("=" * width for width in widths)
    out = [rule, " ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)).rstrip(), rule]
    out += [" ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip() for line in lines]
    return "\n".join(out + [rule])


def state(names, where, verdicts):
    if not names:
        return "no row"
    missed = [name for name in names if verdicts.get((name, where)) == "missed"]
    if missed:
        return "missed " + ", ".join(missed)
    if any((name, where) not in verdicts for name in names):
        return "not judged"
    return "met"


def corner_table(study):
    lines = [[entry["name"], entry["process"], entry.get("res", "typ"), entry.get("cap", "typ"),
              entry.get("hbt", "typ"), f"{entry['vdd']:.1f}", str(entry["temp"])] for entry in corners(study)]
    return rst(["Corner", "MOS", "res", "cap", "hbt", "VDD (V)", "T (C)"], lines)


def bench_table(study, bench, table, verdicts, rows):
    names = FIGURES[bench]
    limits = {row["figure"].partition(".")[2]: row for row in rows if bench_of(row["figure"]) == bench}
    bench_rows = [row for row in rows if bench_of(row["figure"]) == bench]
    ramps = RAMPS if bench == "startup" else [""]
    headers = ["Corner"] + (["tramp"] if bench == "startup" else [])
    headers += [name + (f" ({limit_text(limits[name])})" if name in limits else "") for name in names]
    lines = []
    for entry in bench_corners(study, bench):
        for ramp in ramps:
            figures = table.get((bench, entry["name"], ramp), {})
            lines.append([entry["name"]] + ([ramp] if ramp else []) + [number(figures.get(name), name) for name in names]
                         + [state([row["name"] for row in bench_rows if judged_at(row, entry["name"])],
                                  entry["name"], verdicts)])
    return rst(headers + ["Rows"], lines)


def summary_table(study, table, verdicts, rows):
    lines = []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if row.get("samples"):
            lines.append([row["name"], row["figure"], limit_text(row), "none", "",
                          f"{row['samples']} samples, judged by signoff run only"])
            continue
        values = [(f"{where} tramp={ramp}" if ramp else where, figures[name])
                  for (found, where, ramp), figures in table.items() if found == bench and name in figures]
        missed = [entry["name"] for entry in corners(study)
                  if verdicts.get((row["name"], entry["name"])) == "missed"]
        if not values:
            lines.append([row["name"], row["figure"], limit_text(row), "none", "", "not measured"])
            continue
        place, figure = worst(row, values)
        status = "missed at " + ", ".join(missed) if missed else "met"
        lines.append([row["name"], row["figure"], limit_text(row), number(figure, name), place, status])
    return rst(["Row", "Figure", "Limit", "Worst", "Where", "Status"], lines)


def study_tables(folder):
    parts, faults, missed = [".. Generated by benches/crossings.py table; do not edit."], [], set()
    for study, benches in STUDIES.items():
        rows = study_rows_of(study, folder)
        table, verdicts, found = collect(folder, study, rows)
        faults += found
        missed |= {f"{study}:{name}" for (name, _), verdict in verdicts.items() if verdict == "missed"}
        parts += ["", f".. {study}: corners", "", corner_table(study),
                  "", f".. {study}: rows", "", summary_table(study, table, verdicts, rows)]
        for bench in benches:
            parts += ["", f".. {study}: {bench}", "", bench_table(study, bench, table, verdicts, rows)]
    return "\n".join(parts) + "\n", faults, sorted(missed)


def sample_folder(out, bench, where, sample):
    """Run folder of one mismatch sample under a signoff sim --out folder."""
    return os.path.join(out, "spec", bench, f"{where}_sample_{sample}")


def sample_path(folder, bench, sample):
    return os.path.join(sample_folder(os.path.join(folder, "runs"), bench, MISMATCH_CORNER, sample), "post.log")


def sample_tables(folder):
    rows = load(os.path.join(folder, "mismatch_ff.toml")).get("spec", [])
    _, found, _, code = read_log(os.path.join(folder, "sim.log"))
    faults = [] if code in (0, 1) else [f"signoff sim exited {code}"]
    samples = {}
    for bench in MISMATCH_BENCHES:
        for sample in range(1, SAMPLES + 1):
            try:
                samples[(bench, sample)] = read_post(sample_path(folder, bench, sample))
            except MeasureError as error:
                faults.append(str(error))

    # worst sample of each row, with signoff's verdict
    summary, missed = [], []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        values = [(f"sample {sample}", samples[(bench, sample)][name]) for sample in range(1, SAMPLES + 1)
                  if name in samples.get((bench, sample), {})]
        verdict = found.get(row["name"], "has no verdict")
        if verdict not in ("met", "missed"):
            faults.append(f"row {row['name']} {verdict}")
        if verdict == "missed":
            missed.append(row["name"])
        if len(values) != SAMPLES:
            faults.append(f"row {row['name']}: {len(values)} of {SAMPLES} samples")
        place, figure = worst(row, values) if values else ("", None)
        summary.append([row["name"], row["figure"], limit_text(row), number(figure, name), place, verdict])

    headers = ["Sample"] + [f"{bench}.{name}" for bench in MISMATCH_BENCHES for name in FIGURES[bench]]
    lines = [[str(sample)] + [number(samples.get((bench, sample), {}).get(name), name)
                              for bench in MISMATCH_BENCHES for name in FIGURES[bench]]
             for sample in range(1, SAMPLES + 1)]
    text = "\n".join([".. Generated by benches/crossings.py samples; do not edit.", "",
                      rst(["Row", "Figure", "Limit", "Worst", "Where", "Status"], summary), "",
                      rst(headers, lines)]) + "\n"
    return text, faults, missed


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def report(make, folder, path):
    text, faults, missed = make(folder)
    write(path, text)
    print(text, end="")
    for fault in faults:
        print(f"crossings: {fault}", file=sys.stderr)
    if missed:
        print(f"crossings: limits missed: {', '.join(missed)}", file=sys.stderr)
    return 1 if faults or missed else 0


def main(arguments):
    command, rest = (arguments[0], arguments[1:]) if arguments else ("", [])
    if command == "config" and len(rest) == 1:
        project, limits = load(PROJECT), load(LIMITS)
        write(os.path.join(rest[0], "parts.toml"), toml(study_config(project, limits, "parts")))
    elif command == "mismatch" and len(rest) == 1:
        write(rest[0], toml(mismatch_config(load(PROJECT), load(LIMITS))))
    elif command == "runs" and not rest:
        print(" ".join(runs()))
    elif command == "table" and len(rest) == 2:
        return report(study_tables, *rest)
    elif command == "samples" and len(rest) == 2:
        return report(sample_tables, *rest)
    else:
        raise MeasureError("usage: crossings.py config FOLDER | runs | table FOLDER FILE"
                           " | mismatch FILE | samples FOLDER FILE")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        sys.exit(1)
