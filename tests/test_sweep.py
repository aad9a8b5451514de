# ==============================================================================
# test_sweep.py   mismatch records and summary of make sweep
# ==============================================================================

import os
import shutil

import pytest

import crossings
import sweep
from measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")

ROWS = [
    {"name": "r1_nonlinearity", "figure": "lin_r1.nonlin_c", "max": 0.08, "unit": "C"},
    {"name": "r1_nonlinearity_mismatch", "figure": "lin_r1.nonlin_c", "max": 0.08, "unit": "C", "samples": 16},
    {"name": "r1_nonlinearity_stretch", "figure": "lin_r1.nonlin_c", "max": 0.03, "unit": "C", "stretch": True},
    {"name": "function_r1_typical", "figure": "lin_r1.error_c", "max": 2.5, "unit": "C", "corners": ["tt"]},
    {"name": "function_r1", "figure": "lin_r1.error_c", "max": 8, "unit": "C"},
    {"name": "r2_nonlinearity_mismatch", "figure": "lin_r2.nonlin_c", "max": 0.2, "unit": "C", "samples": 16},
    {"name": "function_r2", "figure": "lin_r2.error_c", "max": 8, "unit": "C"},
    {"name": "vce_sweep", "figure": "lin_r2.vce_max_v", "max": 1.2, "unit": "V"},
    {"name": "lf_noise", "figure": "noise.lf_mc", "max": 15, "unit": "mC rms"},
]

PROJECT = {
    "library": {"cells": ["bias", "brokaw"], "schematic": "spice/{cell}.sp"},
    "cell": [{"name": "brokaw", "layout": "build/layout/brokaw.gds",
              "extracted": "build/extracted/brokaw_annotated.spice"}],
    "bench": [{"name": name, "deck": f"benches/{name}.sp"} for name in ("lin_r1", "lin_r2", "noise")],
}

LIMITS = {
    "kind": "models",
    "kit": "ihp-sg13g2",
    "models": {"no_liberty": "analog"},
    "corner": [{"name": "tt", "process": "tt", "vdd": 3.3, "temp": 27},
               {"name": "ff_cold", "process": "ff", "vdd": 3.6, "temp": 0, "res": "bcs", "cap": "bcs", "hbt": "bcs"}],
    "spec": ROWS,
}


def case(name):
    return os.path.join(CASES, f"sweep_{name}.csv")


def limit(rows, figure, bound):
    return next(entry for entry in rows if entry["figure"] == figure and entry.get("max", entry.get("min")) == bound)


# ------------------------------------------------------------------------------
# Reading a record
# ------------------------------------------------------------------------------

def test_known_record():
    samples = sweep.read_record(case("known"), "lin_r1", 4)
    assert [sample for sample, _, _, _ in samples] == [1, 2, 3, 4]
    assert samples[3] == (4, "4", {"nonlin_c": 0.1, "error_c": 3.0, "vo_0c_v": 0.4995}, "")

    limits = sweep.limits_of(ROWS, "lin_r1", "tt")
    count, mean, sigma, worst = sweep.spread(limits, "nonlin_c", samples)
    assert count == 4
    assert mean == pytest.approx(0.055, rel=1e-9)
    assert sigma == pytest.approx(0.0341565, rel=1e-5)
    assert worst == (4, 0.1)

    count, mean, sigma, worst = sweep.spread(limits, "error_c", samples)
    assert (count, worst) == (4, (4, 3.0))
    assert mean == pytest.approx(1.875, rel=1e-9)
    assert sigma == pytest.approx(0.8539126, rel=1e-5)


def test_yield_against_each_limit():
    samples = sweep.read_record(case("known"), "lin_r1", 4)
    limits = sweep.limits_of(ROWS, "lin_r1", "tt")
    found = {(entry["figure"], entry["max"]): sweep.passing(entry, samples) for entry in limits}
    assert found == {("nonlin_c", 0.08): 3, ("nonlin_c", 0.03): 1, ("error_c", 2.5): 3, ("error_c", 8): 4}
    assert limit(limits, "nonlin_c", 0.08)["rows"] == ["r1_nonlinearity", "r1_nonlinearity_mismatch"]


def test_limits_of_a_corner():
    at_ff = sweep.limits_of(ROWS, "lin_r1", "ff_cold")
    assert [(entry["figure"], entry["max"]) for entry in at_ff] == [("nonlin_c", 0.08), ("nonlin_c", 0.03),
                                                                    ("error_c", 8)]
    at_tt = sweep.limits_of(ROWS, "lin_r2", "tt")
    assert [entry["figure"] for entry in at_tt] == ["nonlin_c", "error_c", "vce_max_v"]


def test_a_lone_max_fails_a_negative_figure():
    entry = {"figure": "nonlin_c", "max": 0.08}
    assert sweep.meets(entry, 0.079)
    assert not sweep.meets(entry, 0.081)
    assert not sweep.meets(entry, -0.01)
    assert sweep.meets({"figure": "pm_deg", "min": 45}, 46)
    assert not sweep.meets({"figure": "pm_deg", "min": 45}, 44)
    assert not sweep.meets(entry, None)


# ------------------------------------------------------------------------------
# Worst sample in both orders
# ------------------------------------------------------------------------------

def test_worst_in_both_orders():
    rising = sweep.read_record(case("known"), "lin_r1", 4)
    falling = sweep.read_record(case("reversed"), "lin_r1", 4)
    upper = [{"figure": "nonlin_c", "max": 0.08}]
    lower = [{"figure": "nonlin_c", "min": 0.03}]
    assert sweep.spread(upper, "nonlin_c", rising)[3] == (4, 0.1)
    assert sweep.spread(upper, "nonlin_c", falling)[3] == (1, 0.1)
    assert sweep.spread(lower, "nonlin_c", rising)[3] == (1, 0.02)
    assert sweep.spread(lower, "nonlin_c", falling)[3] == (4, 0.02)


def test_limits_on_both_sides_give_no_worst():
    samples = sweep.read_record(case("known"), "lin_r1", 4)
    with pytest.raises(MeasureError):
        sweep.spread([{"figure": "nonlin_c", "max": 0.08}, {"figure": "nonlin_c", "min": 0.01}], "nonlin_c", samples)


# ------------------------------------------------------------------------------
# Failed samples
# ------------------------------------------------------------------------------

def test_a_failed_sample_counts_against_yield():
    samples = sweep.read_record(case("failed"), "lin_r1", 4)
    assert samples[1][2] == {} and "missing" in samples[1][3]
    assert samples[2][2] == {"nonlin_c": 0.04, "vo_0c_v": 0.5008}
    lax = {"figure": "nonlin_c", "max": 1.0}
    assert sweep.passing(lax, samples) == 3
    assert sweep.passing({"figure": "error_c", "max": 8}, samples) == 2

    count, mean, sigma, worst = sweep.spread([lax], "nonlin_c", samples)
    assert (count, worst) == (3, (4, 0.06))
    assert mean == pytest.approx(0.04, rel=1e-9)
    assert sigma == pytest.approx(0.02, rel=1e-9)


def test_a_gap_without_a_reason_fails():
    with pytest.raises(MeasureError, match="fault"):
        sweep.read_record(case("silent_gap"), "lin_r1", 4)


# ------------------------------------------------------------------------------
# Records that can't be read
# ------------------------------------------------------------------------------

def test_a_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        sweep.read_record(str(tmp_path / "lin_r1.tt.csv"), "lin_r1", 4)


def test_a_non_numeric_figure_fails():
    with pytest.raises(MeasureError, match="not a number"):
        sweep.read_record(case("garbled_number"), "lin_r1", 4)


def test_a_wrong_column_count_fails():
    with pytest.raises(MeasureError, match="fields"):
        sweep.read_record(case("garbled_columns"), "lin_r1", 4)


def test_a_short_record_fails():
    with pytest.raises(MeasureError, match="4 samples, not 5"):
        sweep.read_record(case("known"), "lin_r1", 5)


def test_a_record_of_the_other_bench_fails():
    with pytest.raises(MeasureError, match="header"):
        sweep.read_record(case("known"), "lin_r2", 4)


# ------------------------------------------------------------------------------
# Writing a record from the sample runs
# ------------------------------------------------------------------------------

def sample_runs(folder, name="lin_r1.tt", samples=3, exit_line="signoff exit 1"):
    """Run folders as signoff sim leaves them: sample 2 failed in ngspice, sample 3 lacks vo_0c_v."""
    bench, where = name.split(".")
    os.makedirs(folder / "logs", exist_ok=True)
    (folder / "logs" / f"{name}.log").write_text(f"{bench} {where} mismatch: 1 of {samples} runs failed\n{exit_line}\n")
    for sample in range(1, samples + 1):
        run = crossings.sample_folder(str(folder / "runs" / name), bench, where, sample)
        os.makedirs(run)
        with open(os.path.join(run, "run.sp"), "w") as stream:
            stream.write(f"* lin_r1 at {where} sample {sample}\n.option seed={sample} method=gear\n")
        if sample == 2:
            with open(os.path.join(run, "run.log"), "w") as stream:
                stream.write("Circuit: lin_r1\nError: no convergence in dc sweep at temp = 41\n")
            continue
        figures = {"nonlin_c": 0.01 * sample, "error_c": 1.0 + sample}
        if sample != 3:
            figures["vo_0c_v"] = 0.5
        with open(os.path.join(run, "post.log"), "w") as stream:
            stream.write("".join(f"{key} = {value}\n" for key, value in figures.items()))


def test_record_keeps_every_sample(tmp_path):
    sample_runs(tmp_path)
    path = str(tmp_path / "records" / "lin_r1.tt.csv")
    sweep.write_record(path, "lin_r1", sweep.record(str(tmp_path), "lin_r1.tt", 3))
    samples = sweep.read_record(path, "lin_r1", 3)
    assert samples[0] == (1, "1", {"nonlin_c": 0.01, "error_c": 2.0, "vo_0c_v": 0.5}, "")
    assert samples[1][:3] == (2, "2", {})
    assert samples[1][3].endswith("post.log: missing (Error: no convergence in dc sweep at temp = 41)")
    assert samples[2][2] == {"nonlin_c": 0.03, "error_c": 4.0} and samples[2][3].endswith("no vo_0c_v")


def test_record_of_an_unfinished_run_fails(tmp_path):
    sample_runs(tmp_path, exit_line="")
    with pytest.raises(MeasureError, match="did not finish"):
        sweep.record(str(tmp_path), "lin_r1.tt", 3)


def test_record_of_a_crashed_run_fails(tmp_path):
    sample_runs(tmp_path, exit_line="signoff exit 2")
    with pytest.raises(MeasureError, match="exited 2"):
        sweep.record(str(tmp_path), "lin_r1.tt", 3)


def test_record_with_more_samples_than_asked_fails(tmp_path):
    sample_runs(tmp_path, samples=4)
    with pytest.raises(MeasureError, match="more than 3"):
        sweep.record(str(tmp_path), "lin_r1.tt", 3)


def test_record_of_an_unknown_set_fails(tmp_path):
    with pytest.raises(MeasureError):
        sweep.record(str(tmp_path), "lin_r1.ss_hot", 3)


# ------------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------------

def trim_log(bench, best):
    lines = [f"{bench} tt code={code}.0: nonlin_c={0.01 + 0.005 * abs(code - best):g}, error_c=1.2, vo_0c_v=0.501"
             for code in range(16)]
    return "\n".join(lines + ["signoff exit 0"]) + "\n"


def sweep_folder(folder, trim=True):
    config = sweep.sweep_config(PROJECT, LIMITS)
    crossings.write(str(folder / "sweep.toml"), crossings.toml(config, "benches/sweep.py"))
    os.makedirs(folder / "records")
    for name in sweep.SETS:
        source = case("known") if name.startswith("lin_r1") else case("lin_r2")
        shutil.copy(source, folder / "records" / f"{name}.csv")
    os.makedirs(folder / "trim")
    if trim:
        for bench, best in (("lin_r1", 7), ("lin_r2", 11)):
            (folder / "trim" / f"{bench}.log").write_text(trim_log(bench, best))


def test_summary_figures(tmp_path):
    sweep_folder(tmp_path)
    text, faults, short = sweep.summary(str(tmp_path), 4, ["python3", "benches/sweep.py", "summary", "doc/sweep.rst"],
                                        LIMITS, {"lin_r1": 7, "lin_r2": 12})
    assert faults == []
    assert "Generated by benches/sweep.py from the records of make sweep" in text
    assert "python3 benches/sweep.py summary doc/sweep.rst" in text
    lines = [line.split() for line in text.splitlines()]
    assert ["lin_r1", "tt", "nonlin_c", "≤", "0.08", "C", "r1_nonlinearity,", "r1_nonlinearity_mismatch",
            "3/4", "(75.0", "%)"] in lines
    assert ["lin_r2", "ff_cold", "nonlin_c", "4", "0.1150", "0.0915", "0.2500", "2"] in lines
    assert ["lin_r1", "tt", "error_c", "4", "1.875", "0.8539", "3.000", "4"] in lines
    assert ["lin_r1", "tt", "vo_0c_v", "4", "0.5009", "0.0011", "no", "limit"] in lines
    assert ["lin_r1", "tt", "nonlin_c", "≤", "0.03", "C", "(stretch)", "3", "2,", "3,", "4"] in lines
    assert ["lin_r2", "ff_cold", "nonlin_c", "≤", "0.2", "C", "1", "2"] in lines
    prose = " ".join(text.split())
    assert ("The mismatch row ``r1_nonlinearity_mismatch`` is missed by 1 sample at tt and by 1 sample at"
            " ff_cold.") in prose
    assert "The rows ``r1_nonlinearity`` and ``function_r1_typical`` are judged by signoff" in prose
    assert "The stretch row ``r1_nonlinearity_stretch`` gates nothing." in prose
    assert ["lin_r1", "7", "0.0100", "7", "held"] in lines
    assert ["lin_r2", "11", "0.0100", "12", "not", "the", "held", "code"] in lines
    assert "lin_r2 tt nonlin_c ≤ 0.2 C: 3/4 (75.0 %)" in short
    assert not any(entry.startswith("lin_r1 ff_cold error_c ≤ 2.5") for entry in short)
    assert "All 5 sets finished, and every sample gave every figure of its testbench." in text


def test_summary_with_a_missing_code_search_fails(tmp_path):
    sweep_folder(tmp_path, trim=False)
    _, faults, _ = sweep.summary(str(tmp_path), 4, ["sweep.rst"], LIMITS, {"lin_r1": 7, "lin_r2": 12})
    assert len(faults) == 2 and all("missing" in fault for fault in faults)


def test_summary_with_a_short_record_fails(tmp_path):
    sweep_folder(tmp_path)
    text, faults, _ = sweep.summary(str(tmp_path), 5, ["sweep.rst"], LIMITS, {"lin_r1": 7, "lin_r2": 12})
    assert len(faults) == 5 and all("4 samples, not 5" in fault for fault in faults)
    assert "Table 4. Sets without a record" in text


def test_summary_names_a_set_that_did_not_finish(tmp_path):
    sweep_folder(tmp_path)
    os.remove(tmp_path / "records" / "lin_r2.ff_cold.csv")
    os.makedirs(tmp_path / "logs")
    (tmp_path / "logs" / "lin_r2.ff_cold.log").write_text("Traceback (most recent call last):\n"
                                                           "OSError: no space left\nsignoff exit 2\n")
    text, faults, _ = sweep.summary(str(tmp_path), 4, ["sweep.rst"], LIMITS, {"lin_r1": 7, "lin_r2": 12})
    assert faults == ["lin_r2.ff_cold: signoff sim exited 2 (OSError: no space left)"]
    assert "No figures are given for lin_r2.ff_cold, which left no record (Table 5)." in " ".join(text.split())
    assert not any(line.startswith("   lin_r2 ff_cold") for line in text.splitlines())
    assert "   lin_r2.ff_cold signoff sim exited 2 (OSError: no space left)" in text
    assert "Every sample of the recorded sets gave every figure of its testbench." in text


def loosened(**bounds):
    rows = [dict(row, max=bounds.get(row["figure"], 100)) for row in ROWS]
    return dict(LIMITS, spec=rows)


def test_summary_with_every_limit_met(tmp_path):
    sweep_folder(tmp_path)
    text, faults, short = sweep.summary(str(tmp_path), 4, ["sweep.rst"], loosened(), {"lin_r1": 7, "lin_r2": 12})
    assert faults == [] and short == []
    assert "Every recorded sample meets every limit." in text
    assert "Samples that miss a limit" not in text
    assert "Table 3. Spread over the mismatch samples" in text


def test_summary_with_only_the_error_missed(tmp_path):
    sweep_folder(tmp_path)
    text, _, short = sweep.summary(str(tmp_path), 4, ["sweep.rst"], loosened(**{"lin_r1.error_c": 2.5}),
                                   {"lin_r1": 7, "lin_r2": 12})
    prose = " ".join(text.split())
    assert "Every sample meets the mismatch row ``r1_nonlinearity_mismatch`` at tt and ff_cold." in prose
    assert "Every sample meets the mismatch row ``r2_nonlinearity_mismatch`` at tt, ff_cold and ss_rcbcs_hot." in prose
    assert "The figure error_c is the untrimmed error" in prose
    assert short == ["lin_r1 tt error_c ≤ 2.5 C: 3/4 (75.0 %)", "lin_r1 ff_cold error_c ≤ 2.5 C: 3/4 (75.0 %)"]


def test_missed_samples_in_both_orders():
    limit = {"figure": "nonlin_c", "max": 0.05}
    assert sweep.missed(limit, sweep.read_record(case("known"), "lin_r1", 4)) == [3, 4]
    assert sweep.missed(limit, sweep.read_record(case("reversed"), "lin_r1", 4)) == [1, 2]
    assert sweep.missed(limit, sweep.read_record(case("failed"), "lin_r1", 4)) == [2, 4]


def test_long_sample_lists_are_cut():
    assert sweep.sample_list([3, 5]) == "3, 5"
    assert sweep.sample_list(list(range(1, 14))) == "1, 2, 3, 4, 5, 6, 7, 8, 9, 10 and 3 more"


# ------------------------------------------------------------------------------
# Crossing corner
# ------------------------------------------------------------------------------

def test_sets_sample_range_2_alone_at_the_crossing():
    assert sweep.SETS == ["lin_r1.tt", "lin_r2.tt", "lin_r1.ff_cold", "lin_r2.ff_cold", "lin_r2.ss_rcbcs_hot"]
    assert sweep.split("lin_r2.ss_rcbcs_hot") == ("lin_r2", "ss_rcbcs_hot")
    with pytest.raises(MeasureError, match="not a set"):
        sweep.split("lin_r1.ss_rcbcs_hot")


def test_config_takes_the_crossing_from_the_crossings_configuration():
    config = sweep.sweep_config(PROJECT, LIMITS)
    found = {entry["name"]: entry for entry in config["corner"]}
    assert list(found) == ["tt", "ff_cold", "ss_rcbcs_hot"]
    assert found["ss_rcbcs_hot"] == {"name": "ss_rcbcs_hot", "process": "ss", "vdd": 3.0, "temp": 125,
                                 "res": "bcs", "cap": "bcs", "hbt": "wcs"}
    corners = {row["name"]: row["corners"] for row in config["spec"]}
    assert corners == {"r1_nonlinearity_mismatch": ["tt", "ff_cold"],
                       "r2_nonlinearity_mismatch": ["tt", "ff_cold", "ss_rcbcs_hot"]}


def test_an_unknown_crossing_fails():
    with pytest.raises(MeasureError, match="no single corner"):
        sweep.crossed_corner("ss_nowhere")


def test_summary_at_the_crossing(tmp_path):
    sweep_folder(tmp_path)
    every = ["tt", "ss_hot", "ss_cold", "ff_cold"]
    rows = [dict(row, corners=every) if row.get("samples") else row for row in ROWS]
    rows.append({"name": "r2_nonlinearity", "figure": "lin_r2.nonlin_c", "max": 0.2, "unit": "C"})
    text, faults, short = sweep.summary(str(tmp_path), 4, ["sweep.rst"], dict(LIMITS, spec=rows),
                                        {"lin_r1": 7, "lin_r2": 12})
    assert faults == []
    lines = [line.split() for line in text.splitlines()]
    assert ["ss_rcbcs_hot", "ss", "bcs", "wcs", "3.0", "lin_r2"] in lines
    assert ["lin_r2", "ss_rcbcs_hot", "nonlin_c", "≤", "0.2", "C", "1", "2"] in lines
    assert ["lin_r2", "ss_rcbcs_hot", "nonlin_c", "4", "0.1150", "0.0915", "0.2500", "2"] in lines
    assert "lin_r2 ss_rcbcs_hot nonlin_c ≤ 0.2 C: 3/4 (75.0 %)" in short
    prose = " ".join(text.split())
    assert ("The mismatch row ``r2_nonlinearity_mismatch`` is missed by 1 sample at tt and by 1 sample at"
            " ff_cold.") in prose
    assert ("ss_rcbcs_hot is not a corner of the specification, so the sign-off of ``signoff/paula.toml`` judges"
            " no row there; ``signoff/crossings.toml`` judges its own rows there.") in prose
    assert ("signoff judges only the mismatch rows on samples, with 16 samples at tt, ss_hot, ss_cold and"
            " ff_cold.") in prose
    assert "the first 16 samples at tt and ff_cold are those of the rows" in prose
    assert "ss_rcbcs_hot is the corner of the same name in ``signoff/crossings.toml``" in prose
