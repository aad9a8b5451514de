# ==============================================================================
# test_results.py   README results tables from signoff run folders
# ==============================================================================

import pytest

import results
from measure import MeasureError

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
MAX_ROW = {"name": "r1_nonlinearity", "figure": "lin_r1.nonlin_c", "max": 0.08, "unit": "C"}
MIN_ROW = {"name": "region_margin", "figure": "region.margin_v", "min": 0.05, "unit": "V"}


def write_run(folder, lines, header="row,where,value,unit,netlist"):
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("\n".join([header, *lines]) + "\n")
    return folder


def write_models(folder, nonlinearity, error=(1.2, 4.9, 5.0, 5.8)):
    for corner, value, untrimmed in zip(CORNERS, nonlinearity, error):
        place = folder / "spec" / "model" / corner
        place.mkdir(parents=True)
        place.joinpath("command.log").write_text(
            f"agree_c = 0.003\nnonlin_r1_c = {value}\nnonlin_r2_c = 0.02\nspot_r1_nv = 16.0\n"
            f"spot_r2_nv = 17.5\nerror_r1_c = {untrimmed}\nerror_r2_c = 1.3\nlf_r1_mc = 2.4\n"
            f"ia_gain_change_pct = 0.0018\n")


# ------------------------------------------------------------------------------
# Worst values
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pairs", [[("tt", 0.02), ("ff_cold", 0.05)], [("ff_cold", 0.05), ("tt", 0.02)]],
                         ids=["listed", "reversed"])
def test_worst_of_a_max_row_in_both_orders(pairs):
    assert results.worst(MAX_ROW, pairs) == ("ff_cold", 0.05)


@pytest.mark.parametrize("pairs", [[("tt temp=0", 0.2), ("ss_hot temp=125", -0.1)],
                                   [("ss_hot temp=125", -0.1), ("tt temp=0", 0.2)]], ids=["listed", "reversed"])
def test_worst_of_a_min_row_in_both_orders(pairs):
    assert results.worst(MIN_ROW, pairs) == ("ss_hot temp=125", -0.1)


def test_cell_at_one_corner_keeps_its_settings():
    pairs = [("tt temp=0", 0.12), ("tt temp=125", 0.07), ("ss_hot temp=125", 0.06)]
    assert results.cell(MIN_ROW, pairs, "tt") == "0.0700 (tt temp=125)"
    assert results.cell(MIN_ROW, pairs) == "0.0600 (ss_hot temp=125)"
    assert results.cell(MAX_ROW, [("tt", 0.0123)], "tt") == "0.0123"
    assert results.cell(MAX_ROW, [], "tt") == "none"


def test_samples_count_at_their_corner():
    pairs = [("tt", 0.01), ("tt sample 3", 0.04), ("ff_cold sample 8", 0.05)]
    assert results.cell(MAX_ROW, pairs, "tt") == "0.0400 (tt sample 3)"


# ------------------------------------------------------------------------------
# Reading runs
# ------------------------------------------------------------------------------

def test_values_known_answer(tmp_path):
    run = write_run(tmp_path, ["r1_nonlinearity,tt,0.0073,C,schematic", "r1_nonlinearity,ff_cold,0.0125,C,schematic"])
    assert results.values(run) == {"r1_nonlinearity": [("tt", 0.0073), ("ff_cold", 0.0125)]}


@pytest.mark.parametrize("lines, header", [
    (["r1_nonlinearity,tt,abc,C,schematic"], "row,where,value,unit,netlist"),
    (["r1_nonlinearity,tt,0.1,C"], "row,where,value,unit,netlist"),
    (["r1_nonlinearity,tt,nan,C,schematic"], "row,where,value,unit,netlist"),
    (["r1_nonlinearity,tt,0.1,C,schematic"], "name,value"),
    ([], "row,where,value,unit,netlist"),
], ids=["number", "fields", "nan", "header", "empty"])
def test_garbled_values_fail(tmp_path, lines, header):
    with pytest.raises(MeasureError):
        results.values(write_run(tmp_path, lines, header))


def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        results.values(tmp_path)


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_paula_table_columns(tmp_path):
    drawn = write_run(tmp_path / "drawn", ["r1_nonlinearity,tt,0.0073,C,schematic",
                                           "r1_nonlinearity,ff_cold,0.0125,C,schematic"])
    write_models(drawn, [0.0098, 0.011, 0.012, 0.0157])
    schematic = write_run(tmp_path / "schematic", ["r1_nonlinearity,tt,0.0071,C,schematic",
                                                   "r1_nonlinearity,ss_hot,0.0131,C,schematic"])
    text = results.paula_table(str(drawn), str(schematic))
    line = next(line for line in text.splitlines() if line.startswith("| r1_nonlinearity |"))
    assert [cell.strip() for cell in line.split("|")[1:-1]] == [
        "r1_nonlinearity", "≤ 0.08 C", "0.0071", "0.0131 (ss_hot)", "0.0073", "0.0125 (ff_cold)",
        "0.0098", "0.0157 (ff_cold)"]
    spot = next(line for line in text.splitlines() if line.startswith("| spot_noise |"))
    assert "| none | none | none | none | 17.50 | 17.50 (tt) |" in spot
    typical = next(line for line in text.splitlines() if line.startswith("| function_r1_typical |"))
    assert typical.endswith("| 1.200 | 1.200 |")
    every = next(line for line in text.splitlines() if line.startswith("| function_r1 |"))
    assert every.endswith("| 1.200 | 5.800 (ff_cold) |")
    settle = next(line for line in text.splitlines() if line.startswith("| range_settling |"))
    assert settle.endswith("| n/a | n/a |")


def test_paula_table_with_a_model_figure_missing_fails(tmp_path):
    drawn = write_run(tmp_path / "drawn", ["r1_nonlinearity,tt,0.0073,C,schematic"])
    write_models(drawn, [0.0098, 0.011, 0.012, 0.0157])
    log = drawn / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("lf_r1_mc", "lf_r2_mc"))
    schematic = write_run(tmp_path / "schematic", ["r1_nonlinearity,tt,0.0071,C,schematic"])
    with pytest.raises(MeasureError):
        results.paula_table(str(drawn), str(schematic))


def test_paula_table_without_model_log_fails(tmp_path):
    drawn = write_run(tmp_path / "drawn", ["r1_nonlinearity,tt,0.0073,C,schematic"])
    schematic = write_run(tmp_path / "schematic", ["r1_nonlinearity,tt,0.0071,C,schematic"])
    with pytest.raises(MeasureError):
        results.paula_table(str(drawn), str(schematic))


def test_rows_table_takes_the_included_rows_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "r1"\nfigure = "lin_r1.nonlin_c"\nmax = 0.08\nunit = "C"\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n\n[[spec]]\nname = "margin"\n'
                                       'figure = "region.margin_v"\nmin = 0.05\nunit = "V"\n')
    run = write_run(tmp_path / "run", ["margin,ss_hot temp=125,0.0749,V,schematic", "margin,tt temp=0,0.0953,V,schematic"])
    lines = results.rows_table(str(tmp_path / "own.toml"), str(run)).splitlines()
    assert lines[2] == "| r1 | ≤ 0.08 C | none |  | 0 |"
    assert lines[3] == "| margin | ≥ 0.05 V | 0.0749 | ss_hot temp=125 | 2 |"


def test_datasheet_form_has_the_same_cells(tmp_path):
    drawn = write_run(tmp_path / "drawn", ["r1_nonlinearity,tt,0.0073,C,schematic"])
    write_models(drawn, [0.0098, 0.011, 0.012, 0.0157])
    schematic = write_run(tmp_path / "schematic", ["r1_nonlinearity,tt,0.0071,C,schematic"])
    rows = results.paula_rows(str(drawn), str(schematic))
    text = results.rst(results.PAULA_HEADERS, rows)
    line = next(line for line in text.splitlines() if line.startswith("r1_nonlinearity "))
    assert line.split()[:4] == ["r1_nonlinearity", "≤", "0.08", "C"]
    assert "0.0157 (ff_cold)" in line
