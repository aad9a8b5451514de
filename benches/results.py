# ==============================================================================
# results.py   results tables of the README from signoff runs
# ==============================================================================
#
# Usage: python3 benches/results.py paula DRAWN_RUN SCHEMATIC_RUN       (Markdown, README)
#        python3 benches/results.py datasheet DRAWN_RUN SCHEMATIC_RUN   (reStructuredText)
#        python3 benches/results.py rows CONFIG RUN
# A RUN is the --out folder of signoff run or sim; its spec/values.csv holds every
# judged value. The paula table also reads the model testbench's figures from
# DRAWN_RUN/spec/model/CORNER/command.log.

import csv
import math
import os
import sys
import tomllib

from crossings import POST_LINE, limit_text, number, rst, worst
from measure import MeasureError

PROJECT = "signoff/paula.toml"
LIMITS = "signoff/paula.limits.toml"
TYPICAL = "tt"

# the model's own figure for a row, and how the figures of both ranges combine
MODEL = {
    "r1_nonlinearity":         ("nonlin_r1_c",),
    "r1_nonlinearity_stretch": ("nonlin_r1_c",),
    "r2_nonlinearity":         ("nonlin_r2_c",),
    "lf_noise":                ("lf_r1_mc",),
    "lf_noise_stretch":        ("lf_r1_mc",),
    "spot_noise":              ("spot_r1_nv", "spot_r2_nv"),
    "function_r1_typical":     ("error_r1_c",),
    "function_r2_typical":     ("error_r2_c",),
    "function_r1":             ("error_r1_c",),
    "function_r2":             ("error_r2_c",),
    "ia_gain_change":          ("ia_gain_change_pct",),
}


def load(path):
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    with open(path, "rb") as stream:
        return tomllib.load(stream)


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def values(run):
    """Every judged value of a run as {row: [(where, value), ...]}."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    found = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise MeasureError(f"{path}: not a values table")
        for number_, line in enumerate(reader, 2):
            if len(line) != 5:
                raise MeasureError(f"{path}:{number_}: {len(line)} fields")
            try:
                value = float(line[2])
            except ValueError:
                raise MeasureError(f"{path}:{number_}: '{line[2]}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number_}: {line[2]}")
            found.setdefault(line[0], []).append((line[1], value))
    if not found:
        raise MeasureError(f"{path}: no value")
    return found


def model_figures(run, corner):
    path = os.path.join(run, "spec", "model", corner, "command.log")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: missing")
    figures = {}
    with open(path) as stream:
        for line in stream:
            match = POST_LINE.match(line.strip())
            if match:
                figures[match["name"]] = float(match["value"])
    if not figures:
        raise MeasureError(f"{path}: no figure")
    return figures


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

def rows_of(*configs):
    """Rows in the order of the files, each once."""
    rows, seen = [], set()
    for config in configs:
        for row in config.get("spec", []):
            if row["name"] not in seen:
                seen.add(row["name"])
                rows.append(row)
    return rows


def at_corner(pairs, corner):
    """Values taken at one corner, with any --at settings or sample after its name."""
    return [(where, value) for where, value in pairs if where.split()[0] == corner]


def cell(row, pairs, corner=None):
    """The worst value as text, with its place unless the place is only the corner asked for."""
    if corner is not None:
        pairs = at_corner(pairs, corner)
    if not pairs:
        return "none"
    where, value = worst(row, pairs)
    text = number(value, row["figure"])
    return text if where == corner else f"{text} ({where})"


def model_cell(row, models, corners):
    """The model's own figure at the worst of the given corners, n/a where the model has none."""
    names = MODEL.get(row["name"])
    if names is None:
        return "n/a"
    missing = [f"{name} at {corner}" for corner in corners for name in names if name not in models[corner]]
    if missing:
        raise MeasureError(f"the model printed no {', '.join(missing)}")
    pairs = [(corner, max(models[corner][name] for name in names)) for corner in corners]
    where, value = worst(row, pairs)
    text = number(value, row["figure"])
    return text if len(corners) == 1 else f"{text} ({where})"


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

PAULA_HEADERS = ["Row", "Limit", "tt, schematic", "Worst, schematic", "tt, Brokaw extracted",
                 "Worst, Brokaw extracted", "tt, model", "Worst, model"]


def paula_rows(drawn, schematic):
    """Every row of the whole-circuit configuration with its typical and worst figures in each view."""
    config, limits = load(PROJECT), load(LIMITS)
    on_drawn, on_schematic = values(drawn), values(schematic)
    corners = [corner["name"] for corner in limits["corner"]]
    models = {corner: model_figures(drawn, corner) for corner in corners}
    lines = []
    for row in rows_of(limits, config):
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        found_schematic = on_schematic.get(row["name"], [])
        found_drawn = on_drawn.get(row["name"], [])
        lines.append([row["name"], limit, cell(row, found_schematic, TYPICAL), cell(row, found_schematic),
                      cell(row, found_drawn, TYPICAL), cell(row, found_drawn),
                      model_cell(row, models, [TYPICAL]), model_cell(row, models, row.get("corners", corners))])
    return lines


def markdown(headers, lines):
    return "\n".join(["| " + " | ".join(headers) + " |", "|" + "---|" * len(headers)]
                     + ["| " + " | ".join(line) + " |" for line in lines])


def paula_table(drawn, schematic):
    return markdown(PAULA_HEADERS, paula_rows(drawn, schematic))


def rows_table(config_path, run):
    config = load(config_path)
    includes = [load(config["include"])] if "include" in config else []
    rows = rows_of(*includes, config)
    found = values(run)
    lines = []
    for row in rows:
        limit = limit_text(row) + (" (stretch)" if row.get("stretch") else "")
        pairs = found.get(row["name"], [])
        if not pairs:
            lines.append([row["name"], limit, "none", "", "0"])
            continue
        where, value = worst(row, pairs)
        lines.append([row["name"], limit, number(value, row["figure"]), where, str(len(pairs))])
    return markdown(["Row", "Limit", "Worst", "Where", "Values"], lines)


def main(arguments):
    if arguments[:1] == ["paula"] and len(arguments) == 3:
        print(paula_table(*arguments[1:]))
    elif arguments[:1] == ["datasheet"] and len(arguments) == 3:
        print(rst(PAULA_HEADERS, paula_rows(*arguments[1:])))
    elif arguments[:1] == ["rows"] and len(arguments) == 3:
        print(rows_table(*arguments[1:]))
    else:
        raise MeasureError("usage: results.py paula|datasheet DRAWN_RUN SCHEMATIC_RUN | rows CONFIG RUN")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasureError as error:
        print(f"results: {error}", file=sys.stderr)
        sys.exit(1)
