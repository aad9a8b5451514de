# ==============================================================================
# test_crossings.py   crossing configurations and their logs
# ==============================================================================

import tomllib

import pytest

import crossings
from measure import MeasureError

PROJECT = {
    "library": {"cells": ["bias", "bg_core"], "schematic": "spice/{cell}.sp"},
    "spice": {"options": "method=gear"},
    "bench": [{"name": name, "deck": f"benches/{name}.sp"}
              for name in crossings.STUDIES["crossings"] + ["bg_dv", "noise"]],
}

LIMITS = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "analog"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
               {"name": "ff_cold", "process": "ff", "vdd": 3.6, "temp": 0, "res": "bcs", "cap": "bcs", "hbt": "bcs"}],
    "spec": [
        {"name": "r1_nonlinearity", "figure": "lin_r1.nonlin_c", "max": 0.08, "unit": "C"},
        {"name": "r1_nonlinearity_mismatch", "figure": "lin_r1.nonlin_c", "max": 0.08, "unit": "C", "samples": 16},
        {"name": "r1_nonlinearity_stretch", "figure": "lin_r1.nonlin_c", "max": 0.03, "unit": "C", "stretch": True},
        {"name": "r2_nonlinearity_mismatch", "figure": "lin_r2.nonlin_c", "max": 0.2, "unit": "C", "samples": 16},
        {"name": "supply_current", "figure": "current.idd_ma", "max": 3.8, "unit": "mA", "corners": ["tt"]},
        {"name": "lf_noise", "figure": "noise.lf_mc", "max": 15, "unit": "mC rms"},
        {"name": "startup_time", "figure": "startup.vo_us", "max": 200, "unit": "us",
         "at": {"tramp": ["10u", "1m"]}},
        {"name": "vce_sweep", "figure": "lin_r2.vce_max_v", "max": 1.2, "unit": "V"},
        {"name": "pm_bandgap", "figure": "stab_bg.pm_deg", "min": 45, "unit": "deg"},
    ],
}


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def test_crossing_corners():
    table = {corner["name"]: corner for corner in crossings.corners("crossings")}
    assert len(table) == 14
    assert table["ss_3v6_hot"] == {"name": "ss_3v6_hot", "process": "ss", "vdd": 3.6, "temp": 125,
                                   "res": "wcs", "cap": "wcs", "hbt": "wcs"}
    assert table["ff_3v0_cold"]["vdd"] == 3.0 and table["ff_3v0_cold"]["res"] == "bcs"
    assert (table["ss_rcbcs_hot"]["res"], table["ss_rcbcs_hot"]["hbt"], table["ss_rcbcs_hot"]["temp"]) == ("bcs", "wcs", 125)
    assert (table["ff_rcwcs_hot"]["cap"], table["ff_rcwcs_hot"]["hbt"], table["ff_rcwcs_hot"]["vdd"]) == ("wcs", "bcs", 3.6)
    assert "hbt" not in table["ss_rcbcs_htyp_cold"] and table["ss_rcbcs_htyp_cold"]["res"] == "bcs"


def test_part_corners_change_one_kit_corner_at_a_time():
    table = {corner["name"]: corner for corner in crossings.corners("parts")}
    assert table["typical"] == {"name": "typical", "process": "tt", "vdd": 3.3, "temp": 27}
    assert table["hbt_wcs"] == {"name": "hbt_wcs", "process": "tt", "vdd": 3.3, "temp": 27, "hbt": "wcs"}
    assert table["res_bcs"] == {"name": "res_bcs", "process": "tt", "vdd": 3.3, "temp": 27, "res": "bcs", "cap": "bcs"}
    with pytest.raises(MeasureError):
        crossings.corners("other")


def test_runs_cover_every_study_bench_and_corner():
    names = crossings.runs()
    # nine benches at every crossing; the linearity sweeps at the cold one of each of the seven
    # pairings, and range 2 also at the hot ss crossing where its mismatch row runs
    assert len(names) == 9 * 14 + 7 + 8 + 9 * 4 == len(set(names))
    assert "crossings.startup.ff_rcwcs_hot" in names and "parts.bg_dv.hbt_bcs" in names
    assert "crossings.lin_r2.ss_rcbcs_hot" in names and "crossings.lin_r1.ss_rcbcs_hot" not in names


def test_a_row_naming_no_crossing_fails(tmp_path, monkeypatch):
    config = tmp_path / "crossings.toml"
    config.write_text('[[corner]]\nname = "a_cold"\nprocess = "tt"\nvdd = 3.0\ntemp = 0\n\n'
                      '[[spec]]\nname = "r1"\nfigure = "lin_r1.nonlin_c"\nmax = 0.08\ncorners = ["b_cold"]\n')
    monkeypatch.setattr(crossings, "CROSSING_CONFIG", str(config))
    with pytest.raises(MeasureError):
        crossings.bench_corners("crossings", "lin_r1")


def test_committed_crossings_have_no_include_and_no_locked_corner():
    config = crossings.load(crossings.CROSSING_CONFIG)
    limits = crossings.load(crossings.LIMITS)
    assert "include" not in config and config["kind"] == "models"
    assert not {corner["name"] for corner in limits["corner"]} & {corner["name"] for corner in config["corner"]}
    assert {bench["name"] for bench in config["bench"]} == set(crossings.STUDIES["crossings"])
    with pytest.raises(MeasureError):
        crossings.study_config(PROJECT, LIMITS, "crossings")


def test_parts_configuration_keeps_only_its_benches_rows():
    config = crossings.study_config(PROJECT, LIMITS, "parts")
    assert [row["name"] for row in config["spec"]] == ["r1_nonlinearity", "vce_sweep", "vce_brokaw_alone"]


def test_configuration_reads_back_unchanged():
    config = crossings.study_config(PROJECT, LIMITS, "parts")
    assert tomllib.loads(crossings.toml(config)) == config


def test_a_bench_missing_from_the_project_fails():
    project = dict(PROJECT, bench=[bench for bench in PROJECT["bench"] if bench["name"] != "bg_dv"])
    with pytest.raises(MeasureError):
        crossings.study_config(project, LIMITS, "parts")


def test_mismatch_rows_move_to_ff_cold():
    config = crossings.mismatch_config(PROJECT, LIMITS)
    assert [corner["name"] for corner in config["corner"]] == ["ff_cold"]
    assert config["corner"][0]["vdd"] == 3.6
    assert [(row["name"], row["samples"], row["corners"]) for row in config["spec"]] == [
        ("r1_nonlinearity_mismatch", 16, ["ff_cold"]), ("r2_nonlinearity_mismatch", 16, ["ff_cold"])]
    assert tomllib.loads(crossings.toml(config)) == config


def test_mismatch_without_the_corner_fails():
    limits = dict(LIMITS, corner=LIMITS["corner"][:1])
    with pytest.raises(MeasureError):
        crossings.mismatch_config(PROJECT, limits)


# ------------------------------------------------------------------------------
# Logs
# ------------------------------------------------------------------------------

STARTUP_LOG = """startup ss_3v6_cold tramp=10u: vo_us=5.837, error_c=4.1954, vce_max_v=0.80801
startup ss_3v6_cold tramp=1m: vo_us=1.5561, error_c=-4.1954, vce_max_v=0.80122
row startup_time, met on the schematic: 5.83704 us (at most 200) at ss_3v6_cold tramp=10u
row vce_startup, missed on the schematic: 1.3 V (at most 1.2) at ss_3v6_cold tramp=10u
Not a sign-off. Schematic of bias, exc_amp and 9 more; runs in build/crossings/runs/startup.ss_3v6_cold/spec
signoff exit 1
"""


def test_log_known_answer():
    figures, rows, errors, code = crossings.parse_log(STARTUP_LOG)
    assert figures[("startup", "ss_3v6_cold", "10u")]["vo_us"] == pytest.approx(5.837)
    assert figures[("startup", "ss_3v6_cold", "1m")]["error_c"] == pytest.approx(-4.1954)
    assert rows == {"startup_time": "met", "vce_startup": "missed"}
    assert not errors and code == 1


def test_log_without_exit_line_fails():
    with pytest.raises(MeasureError):
        crossings.parse_log(STARTUP_LOG.replace("signoff exit 1\n", ""))


def test_garbled_figure_fails():
    with pytest.raises(MeasureError):
        crossings.parse_log(STARTUP_LOG.replace("vo_us=5.837", "vo_us=5.8x7"))


def test_run_printed_twice_fails():
    text = "stab_bg ss_3v6_hot: pm_deg=60\nstab_bg ss_3v6_hot: pm_deg=61\nsignoff exit 0\n"
    with pytest.raises(MeasureError):
        crossings.parse_log(text)


def test_run_that_printed_nothing_is_an_error():
    text = "stab_bg ss_3v6_hot: no line 'name = number' was printed\nsignoff exit 1\n"
    figures, _, errors, _ = crossings.parse_log(text)
    assert not figures
    assert errors == {("stab_bg", "ss_3v6_hot", ""): "no line 'name = number' was printed"}


def write_logs(folder, skip=(), empty=()):
    logs = folder / "logs"
    logs.mkdir()
    for run in crossings.runs():
        study, bench, corner = run.split(".")
        if study != "crossings" or run in skip:
            continue
        lines = []
        for ramp in (crossings.RAMPS if bench == "startup" else [""]):
            where = f"{corner} tramp={ramp}" if ramp else corner
            if run in empty:
                lines.append(f"{bench} {where}: no line 'name = number' was printed")
            else:
                values = ", ".join(f"{name}={index + 1.5}" for index, name in enumerate(crossings.FIGURES[bench]))
                lines.append(f"{bench} {where}: {values}")
        if bench == "stab_bg":
            lines.append(f"row pm_bandgap, {'missed' if corner == 'ff_3v0_hot' else 'met'} on the schematic: x")
        if bench == "lin_r2":
            lines.append("row vce_sweep, met on the schematic: x")
        lines.append("signoff exit 0")
        (logs / f"{run}.log").write_text("\n".join(lines) + "\n")


ROWS = [{"name": "pm_bandgap", "figure": "stab_bg.pm_deg", "min": 45, "unit": "deg"},
        {"name": "vce_sweep", "figure": "lin_r2.vce_max_v", "max": 1.2, "unit": "V"}]


def test_collect_every_run(tmp_path):
    write_logs(tmp_path)
    table, verdicts, faults = crossings.collect(tmp_path, "crossings", ROWS)
    assert not faults
    assert table[("stab_bg", "ss_3v6_cold", "")]["pm_deg"] == pytest.approx(2.5)
    assert table[("startup", "ff_rcwcs_hot", "1m")]["vce_max_v"] == pytest.approx(3.5)
    assert verdicts[("pm_bandgap", "ff_3v0_hot")] == "missed"
    assert verdicts[("pm_bandgap", "ff_3v0_cold")] == "met"


def test_summary_names_the_miss(tmp_path):
    write_logs(tmp_path)
    table, verdicts, _ = crossings.collect(tmp_path, "crossings", ROWS)
    text = crossings.summary_table("crossings", table, verdicts, ROWS)
    line = next(line for line in text.splitlines() if line.startswith("pm_bandgap"))
    assert "≥ 45 deg" in line and "2.500" in line and "missed at ff_3v0_hot" in line


def test_summary_leaves_a_sampled_row_to_signoff(tmp_path):
    write_logs(tmp_path)
    rows = ROWS + [{"name": "r2_mismatch", "figure": "lin_r2.vce_max_v", "max": 1.2, "unit": "V", "samples": 16,
                    "corners": ["ss_rcbcs_hot"]}]
    table, verdicts, faults = crossings.collect(tmp_path, "crossings", rows)
    assert not faults
    text = crossings.summary_table("crossings", table, verdicts, rows)
    line = next(line for line in text.splitlines() if line.startswith("r2_mismatch"))
    assert "none" in line and "16 samples, judged by signoff run only" in line


def test_a_missing_log_is_a_fault(tmp_path):
    write_logs(tmp_path, skip={"crossings.lin_r2.ss_rcbcs_hot"})
    _, _, faults = crossings.collect(tmp_path, "crossings", ROWS)
    assert len(faults) == 1 and "lin_r2.ss_rcbcs_hot" in faults[0]


def test_a_missing_ramp_is_a_fault(tmp_path):
    write_logs(tmp_path)
    path = tmp_path / "logs" / "crossings.startup.ss_3v6_cold.log"
    path.write_text("\n".join(line for line in path.read_text().splitlines() if "tramp=1m" not in line) + "\n")
    _, _, faults = crossings.collect(tmp_path, "crossings", ROWS)
    assert faults == ["crossings.startup.ss_3v6_cold 1m: no figures"]


def test_a_run_without_figures_is_a_fault(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "logs" / "crossings.stab_bg.ss_3v6_hot.log").write_text(
        "stab_bg ss_3v6_hot: no line 'name = number' was printed\nrow pm_bandgap, not measured: none\nsignoff exit 1\n")
    _, verdicts, faults = crossings.collect(tmp_path, "crossings", ROWS)
    assert any("no figures" in fault for fault in faults)
    assert any("not measured" in fault for fault in faults)
    assert ("pm_bandgap", "ss_3v6_hot") not in verdicts


def test_a_configuration_error_is_a_fault(tmp_path):
    write_logs(tmp_path)
    (tmp_path / "logs" / "crossings.current.ff_3v0_cold.log").write_text("SIGNOFF ERROR: bad\nsignoff exit 2\n")
    _, _, faults = crossings.collect(tmp_path, "crossings", ROWS)
    assert "crossings.current.ff_3v0_cold: signoff sim exited 2" in faults


def test_worst_in_both_orders():
    low = {"name": "pm", "min": 45}
    high = {"name": "vce", "max": 1.2}
    values = [("a", 60.0), ("b", 50.0)]
    assert crossings.worst(low, values) == ("b", 50.0)
    assert crossings.worst(low, values[::-1]) == ("b", 50.0)
    assert crossings.worst(high, values) == ("a", 60.0)
    assert crossings.worst(high, values[::-1]) == ("a", 60.0)
    with pytest.raises(MeasureError):
        crossings.worst(high, [])


# ------------------------------------------------------------------------------
# Mismatch samples
# ------------------------------------------------------------------------------

def test_post_figures(tmp_path):
    path = tmp_path / "post.log"
    path.write_text("nonlin_c = 0.0249741\nerror_c = -11.7374\n")
    assert crossings.read_post(path) == {"nonlin_c": pytest.approx(0.0249741), "error_c": pytest.approx(-11.7374)}
    path.write_text("nonlin_c = 0.02x\n")
    with pytest.raises(MeasureError):
        crossings.read_post(path)
    path.write_text("\n")
    with pytest.raises(MeasureError):
        crossings.read_post(path)
    with pytest.raises(MeasureError):
        crossings.read_post(tmp_path / "absent.log")


def write_samples(folder, skip=None):
    config = crossings.mismatch_config(PROJECT, LIMITS)
    (folder / "mismatch_ff.toml").write_text(crossings.toml(config))
    (folder / "sim.log").write_text("row r1_nonlinearity_mismatch, met on the schematic: x\n"
                                    "row r2_nonlinearity_mismatch, met on the schematic: x\nsignoff exit 0\n")
    for bench in crossings.MISMATCH_BENCHES:
        for sample in range(1, crossings.SAMPLES + 1):
            if (bench, sample) == skip:
                continue
            path = crossings.sample_path(folder, bench, sample)
            (folder / path).parent.mkdir(parents=True, exist_ok=True)
            bow = 0.05 if (bench, sample) == ("lin_r2", 11) else 0.01 + 0.001 * sample
            (folder / path).write_text(f"nonlin_c = {bow}\nerror_c = {sample}\nvo_0c_v = 0.5\n")


def test_sample_table_names_the_worst_sample(tmp_path):
    write_samples(tmp_path)
    text, faults, missed = crossings.sample_tables(str(tmp_path))
    assert not faults and not missed
    lines = text.splitlines()
    assert any(line.startswith("r1_nonlinearity_mismatch") and "0.0260" in line and "sample 16" in line
               for line in lines)
    assert any(line.startswith("r2_nonlinearity_mismatch") and "0.0500" in line and "sample 11" in line
               for line in lines)


def test_a_missing_sample_is_a_fault(tmp_path):
    write_samples(tmp_path, skip=("lin_r1", 7))
    _, faults, _ = crossings.sample_tables(str(tmp_path))
    assert any("sample_7" in fault for fault in faults)
    assert any("15 of 16" in fault for fault in faults)


def test_numbers_keep_four_digits_and_voltages_to_a_tenth_of_a_millivolt():
    assert crossings.number(14.705) == "14.71"
    assert crossings.number(-0.31676) == "-0.3168"
    assert crossings.number(1.04794, "vbg_27_v") == "1.0479"
    assert crossings.number(None) == "none"


def test_testbench_table_judges_each_corner_by_its_own_rows(tmp_path):
    write_logs(tmp_path)
    rows = ROWS + [{"name": "r2_mismatch", "figure": "lin_r2.nonlin_c", "max": 0.2, "unit": "C", "samples": 16,
                    "corners": ["ss_rcbcs_hot"]}]
    table, verdicts, _ = crossings.collect(tmp_path, "crossings", rows)
    text = crossings.bench_table("crossings", "lin_r2", table, verdicts, rows)
    states = {line.split()[0]: line.split()[-1] for line in text.splitlines()[3:-1]}
    assert states["ss_3v6_cold"] == "met" and states["ss_rcbcs_hot"] == "met"
