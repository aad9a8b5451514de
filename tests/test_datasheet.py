# ==============================================================================
# test_datasheet.py   datasheet configuration, logs, tables and curves
# ==============================================================================

import os
import tomllib

import numpy
import pytest

import datasheet
from measure import MeasureError

PROJECT = {
    "library": {"cells": ["bias", "brokaw"], "schematic": "spice/{cell}.sp"},
    "spice": {"options": "method=gear"},
    "cell": [{"name": "brokaw", "layout": "build/layout/brokaw.gds",
              "extracted": "build/extracted/brokaw_annotated.spice"}],
    "bench": [{"name": name, "deck": f"benches/{name}.sp"} for name in ["noise", "lin_r1", "lin_r2", "current"]],
}

LIMITS = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "analog"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
               {"name": "ss_hot", "process": "ss", "vdd": 3.0, "temp": 125},
               {"name": "ss_cold", "process": "ss", "vdd": 3.0, "temp": 0},
               {"name": "ff_cold", "process": "ff", "vdd": 3.6, "temp": 0, "res": "bcs"}],
    "spec": [{"name": "supply_current", "figure": "current.idd_ma", "max": 3.8}],
}

SENSE_TT = ("sense tt: vo_r1_v=0.51009, vref_r1_mv_v=7849.4, vref_r1_c_v=784.94, vdd_r1_mv_v=0.45282, "
            "vdd_r1_c_v=0.045282, vdd_bow_r1_mv=0.010207, vo_r2_v=0.50535, vref_r2_mv_v=4727.1, "
            "vref_r2_c_v=945.42, vdd_r2_mv_v=-0.25908, vdd_r2_c_v=-0.051816, vdd_bow_r2_mv=0.0057527")
SENSE_LOG = SENSE_TT + "\nNot a sign-off. Schematic of bias and 1 more; runs in build/datasheet/runs/sense.tt/spec\nsignoff exit 0\n"


# ------------------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------------------

def test_configuration_keeps_the_drawn_cell_and_adds_the_own_benches():
    config = datasheet.config(PROJECT, LIMITS)
    assert config["cell"] == PROJECT["cell"]
    assert [bench["name"] for bench in config["bench"]] == [
        "lin_r1", "lin_r2", "current", "sense", "element_fault", "noise_spectrum"]
    names = [corner["name"] for corner in config["corner"]]
    assert names[:4] == ["tt", "ss_hot", "ss_cold", "ff_cold"]
    assert names[4:] == datasheet.CROSSINGS and len(names) == 18
    crossing = next(corner for corner in config["corner"] if corner["name"] == "ss_rcbcs_hot")
    assert crossing == {"name": "ss_rcbcs_hot", "process": "ss", "vdd": 3.0, "temp": 125,
                        "res": "bcs", "cap": "bcs", "hbt": "wcs"}
    assert "spec" not in config and "include" not in config
    assert tomllib.loads(datasheet.toml(config)) == config


def test_configuration_faults():
    without_current = dict(PROJECT, bench=PROJECT["bench"][:3])
    with pytest.raises(MeasureError):
        datasheet.config(without_current, LIMITS)
    with pytest.raises(MeasureError):
        datasheet.config(PROJECT, dict(LIMITS, corner=LIMITS["corner"][:3]))
    clash = dict(PROJECT, bench=PROJECT["bench"] + [{"name": "sense", "deck": "benches/sense.sp"}])
    with pytest.raises(MeasureError):
        datasheet.config(clash, LIMITS)
    with pytest.raises(MeasureError):
        datasheet.config(PROJECT, LIMITS, crossings=[{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27}])
    with pytest.raises(MeasureError):
        datasheet.config(PROJECT, LIMITS, crossings=[])


def test_runs_are_unique():
    names = datasheet.runs()
    assert len(names) == len(set(names)) == 31
    assert "element_fault.ss_hot" in names and "sense.ss_hot" not in names
    assert "current.ff_rcwcs_hot" in names and "lin_r1.ff_rcwcs_hot" not in names


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

def test_log_known_answer():
    figures = datasheet.parse_log("lin_r1 tt: nonlin_c=0.01\n" + SENSE_LOG, "sense", "tt")
    assert figures["vref_r1_mv_v"] == pytest.approx(7849.4)
    assert figures["vdd_r2_c_v"] == pytest.approx(-0.051816)
    assert "nonlin_c" not in figures


@pytest.mark.parametrize("text", [
    SENSE_LOG.replace("signoff exit 0\n", ""),
    SENSE_LOG.replace("signoff exit 0", "signoff exit 1"),
    SENSE_LOG.replace("vdd_r1_c_v=0.045282, ", ""),
    SENSE_LOG.replace("vo_r1_v=0.51009", "vo_r1_v=0.51x09"),
    SENSE_LOG.replace(SENSE_TT, "sense tt: ngspice stopped: timestep too small"),
    SENSE_LOG.replace(SENSE_TT, SENSE_TT + "\n" + SENSE_TT),
    SENSE_LOG.replace("sense tt:", "sense ff_cold:"),
])
def test_bad_logs_fail(text):
    with pytest.raises(MeasureError):
        datasheet.parse_log(text, "sense", "tt")


def test_missing_log_is_a_fault(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "sense.tt.log").write_text(SENSE_LOG)
    figures, faults = datasheet.collect(str(tmp_path))
    assert list(figures) == [("sense", "tt")]
    assert len(faults) == len(datasheet.runs()) - 1
    text, faults = datasheet.tables(str(tmp_path))
    assert "784.9" in text and faults


# ------------------------------------------------------------------------------
# Tables
# ------------------------------------------------------------------------------

def test_largest_by_magnitude_in_both_orders():
    pairs = [("tt", 3.5), ("ss_hot", -4.2), ("ff_cold", 4.0)]
    assert datasheet.largest(pairs) == ("ss_hot", -4.2)
    assert datasheet.largest(pairs[::-1]) == ("ss_hot", -4.2)
    with pytest.raises(MeasureError):
        datasheet.largest([])


def test_current_table_names_the_largest_corner():
    for order in ([("tt", 3.533), ("ss_hot", 4.1)], [("ss_hot", 4.1), ("tt", 3.533)]):
        figures = {("current", corner): {"idd_ma": idd} for corner, idd in order}
        text = datasheet.current_table(figures)
        assert "4.100 (ss_hot)" in text and "3.533" in text
        assert "largest, crossings" not in text


def test_current_table_keeps_the_crossings_apart():
    first, last = datasheet.CROSSINGS[0], datasheet.CROSSINGS[-1]
    for large, small in ((first, last), (last, first)):
        figures = {("current", "tt"): {"idd_ma": 3.533}, ("current", large): {"idd_ma": 4.835},
                   ("current", small): {"idd_ma": 3.028}}
        lines = datasheet.current_table(figures).splitlines()
        assert [line.split()[-2:] for line in lines if line.startswith("largest")] == [
            ["3.533", "(tt)"], ["4.835", f"({large})"]]
        row = next(line.split() for line in lines if line.startswith("ss_cold"))
        assert row == ["ss_cold", "none"]


def test_sense_table_known_answer():
    figures = {("sense", "tt"): datasheet.parse_log(SENSE_LOG, "sense", "tt")}
    text, notes = datasheet.sense_table(figures)
    assert "7849" in text and "784.9" in text and "-0.0518" in text
    assert notes == ["largest VREFX sensitivity: 945.4 C/V at tt range 2",
                     "largest VDD sensitivity: -0.05182 C/V at tt range 2"]
    assert "none" in text


def sense_figures(vref_c, vdd_c):
    figures = datasheet.parse_log(SENSE_LOG, "sense", "tt")
    figures.update(vref_r1_c_v=vref_c, vref_r2_c_v=vref_c / 2, vdd_r1_c_v=vdd_c, vdd_r2_c_v=vdd_c / 2)
    return figures


def test_sense_table_worst_in_both_orders():
    first, last = datasheet.RUNS["sense"][0], datasheet.RUNS["sense"][-1]
    for large, small in ((first, last), (last, first)):
        figures = {("sense", large): sense_figures(-900.0, 0.08), ("sense", small): sense_figures(800.0, -0.05)}
        _, notes = datasheet.sense_table(figures)
        assert notes == [f"largest VREFX sensitivity: -900 C/V at {large} range 1",
                         f"largest VDD sensitivity: 0.08 C/V at {large} range 1"]


def test_fault_table_known_answer():
    figures = {("element_fault", "ss_hot"): {
        "vdd_v": 3.0, "vo_open_r1_v": 2.871, "vo_open_r2_v": 2.8704, "vo_short_r1_v": 0.0123,
        "vo_short_r2_v": 0.2468, "idd_open_ma": 2.5, "idd_short_ma": 3.912}}
    lines = datasheet.fault_table(figures).splitlines()
    row = next(line.split() for line in lines if line.startswith("ss_hot"))
    assert row == ["ss_hot", "3.000", "2.871", "2.870", "0.012", "0.247", "2.500", "3.912"]
    assert next(line.split() for line in lines if line.startswith("tt")) == ["tt"] + ["none"] * 7


def test_bench_table_known_answer():
    figures = {("noise_spectrum", "ss_hot"): {"lf_r1_mc": 3.3941, "spot_r1_nv": 22.2, "lf_r2_mc": 4.5,
                                              "spot_r2_nv": 21.03}}
    lines = datasheet.bench_table("noise_spectrum", figures).splitlines()
    assert lines[1].split() == ["Corner", "lf_r1_mc", "spot_r1_nv", "lf_r2_mc", "spot_r2_nv"]
    assert next(line.split() for line in lines if line.startswith("ss_hot")) == [
        "ss_hot", "3.3941", "22.2000", "4.5000", "21.0300"]


def test_sense_agrees_with_the_linearity_runs():
    sense = datasheet.parse_log(SENSE_LOG, "sense", "tt")
    for gap, faults in ((0.0004, 0), (-0.0004, 0), (0.002, 1), (-0.002, 1)):
        figures = {("sense", "tt"): sense,
                   ("lin_r1", "tt"): {"vo_0c_v": sense["vo_r1_v"] + gap},
                   ("lin_r2", "tt"): {"vo_0c_v": sense["vo_r2_v"]}}
        found = datasheet.agreement(figures)
        assert len(found) == faults
        if faults:
            assert "range 1" in found[0] and f"{-gap * 1e3:+.2f} mV" in found[0]
    assert datasheet.agreement({("sense", "tt"): sense}) == []


def test_table_reports_a_disagreement(tmp_path):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "sense.tt.log").write_text(SENSE_LOG)
    (tmp_path / "logs" / "lin_r1.tt.log").write_text(
        "lin_r1 tt: nonlin_c=0.01067, error_c=1.062, vo_0c_v=0.51509\nsignoff exit 0\n")
    _, faults = datasheet.tables(str(tmp_path))
    assert any("range 1 is -5.00 mV off lin_r1" in fault for fault in faults)


# ------------------------------------------------------------------------------
# Curves
# ------------------------------------------------------------------------------

def write_rows(path, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(" ".join(f"{item:.10e}" for item in row) + "\n" for row in zip(*columns)))


def make_runs(folder, bow=0.02):
    temperature = {1: numpy.arange(0, 86.0), 2: numpy.arange(0, 126.0)}
    for corner in datasheet.CURVE_CORNERS:
        for number, span in ((1, 85), (2, 125)):
            t = temperature[number]
            output = 0.5 + datasheet.SLOPE[number] * t + 4 * bow * datasheet.SLOPE[number] * t * (span - t) / span ** 2
            vbg = numpy.full_like(t, 1.05)
            bench = f"lin_r{number}"
            write_rows(folder / "runs" / f"{bench}.{corner}" / "spec" / bench / corner / f"{bench}.txt",
                       [t, output, t, vbg])
    frequency = numpy.logspace(-1, 5, 121)
    for corner in datasheet.NOISE_CORNERS:
        for number in (1, 2):
            onoise = 20e-9 * numpy.sqrt(1 + 10 / frequency)
            write_rows(folder / "runs" / f"noise_spectrum.{corner}" / "spec" / "noise_spectrum" / corner
                       / f"noise_r{number}.txt", [frequency, onoise, frequency, onoise / 50])
    return temperature


def test_curve_bow_known_answer(tmp_path):
    make_runs(tmp_path, bow=0.02)
    temperature, output = datasheet.curve(str(tmp_path), 1, "ff_cold")
    bow = datasheet.residual(temperature, output)
    assert bow.max() == pytest.approx(0.02, rel=1e-3)
    assert temperature[numpy.argmax(bow)] == pytest.approx(42, abs=1)
    frequency, onoise = datasheet.spectrum(str(tmp_path), 2, "ss_hot")
    assert onoise[-1] == pytest.approx(20e-9, rel=1e-3)


def test_plots_are_small_pngs(tmp_path):
    make_runs(tmp_path)
    datasheet.main(["plot", str(tmp_path), str(tmp_path)])
    for name in ("vo_corners.png", "noise_spectrum.png"):
        path = tmp_path / name
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < os.path.getsize(path) < 100_000


def test_missing_or_garbled_curve_fails(tmp_path):
    make_runs(tmp_path)
    path = tmp_path / "runs" / "lin_r2.tt" / "spec" / "lin_r2" / "tt" / "lin_r2.txt"
    path.write_text(path.read_text().replace("e-01", "x-01", 1))
    with pytest.raises(MeasureError):
        datasheet.curve(str(tmp_path), 2, "tt")
    path.unlink()
    with pytest.raises(MeasureError):
        datasheet.curve(str(tmp_path), 2, "tt")
    with pytest.raises(MeasureError):
        datasheet.main(["plot", str(tmp_path), str(tmp_path)])


def test_missing_or_garbled_spectrum_fails(tmp_path):
    make_runs(tmp_path)
    path = tmp_path / "runs" / "noise_spectrum.tt" / "spec" / "noise_spectrum" / "tt" / "noise_r1.txt"
    rows = path.read_text().splitlines()
    path.write_text("\n".join(rows[:5] + [rows[5].split()[0]] + rows[6:]) + "\n")
    with pytest.raises(MeasureError):
        datasheet.spectrum(str(tmp_path), 1, "tt")
    path.write_text("\n".join(rows[::-1]) + "\n")
    with pytest.raises(MeasureError):
        datasheet.spectrum(str(tmp_path), 1, "tt")
    path.unlink()
    with pytest.raises(MeasureError):
        datasheet.spectrum(str(tmp_path), 1, "tt")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_table_command_fails_on_a_missing_run(tmp_path, capsys):
    (tmp_path / "logs").mkdir()
    (tmp_path / "logs" / "sense.tt.log").write_text(SENSE_LOG)
    target = tmp_path / "tables.rst"
    assert datasheet.main(["table", str(tmp_path), str(target)]) == 1
    assert "784.9" in target.read_text()
    assert "lin_r1.tt.log: missing" in capsys.readouterr().err


@pytest.mark.parametrize("arguments", [[], ["tables", "a", "b"], ["config"], ["plot", "a"]])
def test_bad_command_lines_fail(arguments):
    with pytest.raises(MeasureError):
        datasheet.main(arguments)
