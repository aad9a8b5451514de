# ==============================================================================
# test_spread.py   VO spread at 0 C split by block
# ==============================================================================

import math
import os
import shutil

import pytest

import crossings
import spread
from frontend import Amplifier, Bandgap, Curve, Excitation, FrontEnd, Spectrum, Summer, Weights
from measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def case(name):
    return os.path.join(CASES, name)


# ------------------------------------------------------------------------------
# Blocks with constant curves
# ------------------------------------------------------------------------------

def constant(value):
    return Curve.constant(value)


def front_end(offset=0.0, via0=0.62, gain=5.0, vo0=0.5, c_ia=-5.0, c_bg=-9.0):
    """1 mA through 100 ohm at 0 C, VIA = via0 - G (drop - 0.1 V), nothing drawn from VREFX."""
    excitation = Excitation(constant(offset), Spectrum.white(0.0))
    amplifier = Amplifier(output=constant(via0), gain=constant(gain), reference=constant(1.0),
                          vrefx=constant(1.25), drop0=0.1, current=constant(0.0), noise=Spectrum.white(0.0))
    weights = Weights(output=constant(vo0), via=constant(c_ia), vbg=constant(c_bg), reference=constant(0.0),
                      vrefx=constant(1.25), current=constant(0.0), via0=0.62, vbg0=1.05)
    summers = {range_: Summer({7: weights}, Spectrum.white(0.0)) for range_ in (1, 2)}
    return FrontEnd(excitation, amplifier, Bandgap(constant(1.05), Spectrum.white(0.0)), summers, {1: 7, 2: 7})


# ------------------------------------------------------------------------------
# Weights and block figures
# ------------------------------------------------------------------------------

def test_weights_known_answer():
    found = spread.weights(front_end(), 1)
    assert found["bandgap"] == pytest.approx(-9.0, rel=1e-9)
    assert found["amplifier"] == pytest.approx(-5.0, rel=1e-9)
    # -(-5) * 5 * 100 ohm / 1250 ohm
    assert found["excitation"] == pytest.approx(2.0, rel=1e-9)
    assert found["summer"] == 1.0


def test_weights_follow_the_gain():
    assert spread.weights(front_end(gain=2.5), 1)["excitation"] == pytest.approx(1.0, rel=1e-9)
    assert spread.weights(front_end(c_ia=5.0), 1)["excitation"] == pytest.approx(-2.0, rel=1e-9)


def test_block_figures_known_answer():
    nominal = front_end()
    point = spread.operating_point(nominal, 1)
    assert point["drop"] == pytest.approx(0.1, rel=1e-9)
    assert point["via"] == pytest.approx(0.62, rel=1e-9)

    sample = front_end(offset=1e-3, via0=0.623, vo0=0.502)
    found = spread.block_figures(sample, point, 1)
    assert found["excitation"] == pytest.approx(1e-3, rel=1e-9)
    assert found["amplifier"] == pytest.approx(0.623, rel=1e-9)
    assert found["summer"] == pytest.approx(0.502, rel=1e-9)

    # VO moves by the summer's 2 mV, -5 x 3 mV of VIA and 2.0 x 1 mV of offset
    moved = found["model"] - nominal.vo(0.0, 1)
    assert moved == pytest.approx(0.002 - 0.015 + 0.002, abs=1e-9)


# ------------------------------------------------------------------------------
# Split and the largest block
# ------------------------------------------------------------------------------

FIGURES = {"bandgap": [1.050, 1.052, 1.048], "amplifier": [0.620, 0.621, 0.619],
           "excitation": [0.0, 0.0, 0.0], "summer": [0.5, 0.5, 0.5]}
GAINS = {"bandgap": -9.0, "amplifier": -5.0, "excitation": 2.0, "summer": 1.0}


def test_split_known_answer():
    lines, rss = spread.split(FIGURES, GAINS)
    assert lines["bandgap"]["sigma"] == pytest.approx(0.002, rel=1e-9)
    assert lines["bandgap"]["at_vo"] == pytest.approx(0.018, rel=1e-9)
    assert lines["amplifier"]["at_vo"] == pytest.approx(0.005, rel=1e-9)
    assert rss == pytest.approx(math.hypot(0.018, 0.005), rel=1e-9)
    assert lines["bandgap"]["share"] == pytest.approx(0.018 ** 2 / (0.018 ** 2 + 0.005 ** 2), rel=1e-9)
    assert lines["excitation"]["at_vo"] == 0.0


def test_largest_block_in_both_orders():
    lines, _ = spread.split(FIGURES, GAINS)
    assert spread.largest(lines) == "bandgap"
    swapped = dict(FIGURES, bandgap=FIGURES["amplifier"], amplifier=FIGURES["bandgap"])
    lines, _ = spread.split(swapped, dict(GAINS, bandgap=-5.0, amplifier=-9.0))
    assert spread.largest(lines) == "amplifier"


def test_one_sample_gives_no_sigma():
    with pytest.raises(MeasureError, match="no sigma"):
        spread.split(dict(FIGURES, summer=[0.5]), GAINS)


def test_a_sample_that_is_not_a_number_fails():
    with pytest.raises(MeasureError, match="not a number"):
        spread.split(dict(FIGURES, summer=[0.5, float("nan"), 0.5]), GAINS)


# ------------------------------------------------------------------------------
# npn array
# ------------------------------------------------------------------------------

def test_array_sigma_known_answer():
    # VT(0 C) 0.1 sqrt(5.9^2 / 4 + 4.9^2 / 32)
    assert spread.thermal_voltage(0.0) == pytest.approx(0.0235382, rel=1e-5)
    assert spread.array_sigma(0.1, 4, 32, 4.9) == pytest.approx(7.2369e-3, rel=1e-4)


def test_array_sigma_sides_in_both_orders():
    small_first = spread.array_sigma(0.1, 4, 32, 4.9)
    large_first = spread.array_sigma(0.1, 32, 4, 4.9)
    assert large_first == pytest.approx(6.2678e-3, rel=1e-4)
    assert small_first > large_first


def test_array_sigma_halves_at_four_times_the_count():
    assert spread.array_sigma(0.1, 16, 128, 4.9) == pytest.approx(spread.array_sigma(0.1, 4, 32, 4.9) / 2, rel=1e-12)


def test_ptat_gain_known_answer():
    # 0.2447 V over VT(0 C) ln 8 = 48.95 mV
    assert spread.ptat_gain(0.2447, 4, 32) == pytest.approx(5.0, rel=1e-3)


def test_array_places():
    assert spread.array_cells(36) == 64
    assert spread.array_cells(72) == 110
    assert spread.array_cells(144) == 196


def test_kit_draw():
    assert spread.kit_draw(case("spread_hbt_mismatch.lib")) == pytest.approx(0.1, rel=1e-12)


def test_kit_draw_garbled_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError, match="not one"):
        spread.kit_draw(case("spread_hbt_garbled.lib"))
    with pytest.raises(MeasureError, match="missing"):
        spread.kit_draw(str(tmp_path / "none.lib"))


def test_the_drawn_array_and_pitch():
    assert spread.array_units(os.path.join(ROOT, spread.CORE)) == (4, 32)
    assert spread.unit_pitch(os.path.join(ROOT, spread.LAYOUT)) == (7.5, 7.6)


def test_an_array_with_one_side_fails():
    with pytest.raises(MeasureError, match="no xq1_ and xq2_"):
        spread.array_units(case("spread_core_one_side.sp"))


# ------------------------------------------------------------------------------
# Reading the runs
# ------------------------------------------------------------------------------

def runs(folder, exit_line="signoff exit 1", samples=2):
    """sim.log, lin_r1 sample runs with vo_0c_v, and bg_temp runs at tt."""
    folder.mkdir(exist_ok=True)
    (folder / "sim.log").write_text(f"lin_r1 tt: nonlin_c=0.01, error_c=1.0, vo_0c_v=0.5\n{exit_line}\n")
    for sample in range(1, samples + 1):
        run = spread.run_folder(str(folder), "lin_r1", sample)
        os.makedirs(run)
        with open(os.path.join(run, "post.log"), "w") as stream:
            stream.write(f"nonlin_c = 0.01\nerror_c = 1.0\nvo_0c_v = {0.5 + 0.01 * sample}\n")
        with open(os.path.join(run, "run.sp"), "w") as stream:
            stream.write(f"* run at tt\n.option seed={sample} method=gear\n")
        run = spread.run_folder(str(folder), "bg_temp", sample)
        os.makedirs(run)
        shutil.copy(case("spread_bg_temp.txt"), os.path.join(run, "bg_temp.txt"))


def test_reading_the_runs(tmp_path):
    runs(tmp_path)
    spread.finished(str(tmp_path))
    assert spread.vo_0c(str(tmp_path), "lin_r1", 2) == pytest.approx(0.52, rel=1e-12)
    assert spread.bandgap_run(str(tmp_path), 1) == pytest.approx((1.05, 0.24), rel=1e-9)


def test_seeds_must_follow_the_sample(tmp_path):
    runs(tmp_path)
    spread.check_seed(str(tmp_path), "lin_r1", 2)
    with open(os.path.join(spread.run_folder(str(tmp_path), "lin_r1", 2), "run.sp"), "w") as stream:
        stream.write("* run at tt\n.option seed=7 method=gear\n")
    with pytest.raises(MeasureError, match="seed '7', not 2"):
        spread.check_seed(str(tmp_path), "lin_r1", 2)
    with pytest.raises(MeasureError, match="seed '', not 1"):
        spread.check_seed(str(tmp_path), "bg_temp", 1)


def test_an_unfinished_or_crashed_run_fails(tmp_path):
    runs(tmp_path, exit_line="")
    with pytest.raises(MeasureError, match="did not finish"):
        spread.finished(str(tmp_path))
    (tmp_path / "sim.log").write_text("signoff exit 2\n")
    with pytest.raises(MeasureError, match="exited 2"):
        spread.finished(str(tmp_path))


def test_a_missing_sample_fails(tmp_path):
    runs(tmp_path)
    os.remove(os.path.join(spread.run_folder(str(tmp_path), "lin_r1", 2), "post.log"))
    with pytest.raises(MeasureError, match="missing"):
        spread.vo_0c(str(tmp_path), "lin_r1", 2)


def test_a_garbled_bandgap_run_fails(tmp_path):
    runs(tmp_path)
    run = spread.run_folder(str(tmp_path), "bg_temp", 1)
    shutil.copy(case("spread_bg_garbled.txt"), os.path.join(run, "bg_temp.txt"))
    with pytest.raises(MeasureError, match="not a row of numbers"):
        spread.bandgap_run(str(tmp_path), 1)


def test_more_samples_than_asked_fails(tmp_path):
    runs(tmp_path, samples=3)
    spread.check_count(str(tmp_path), "lin_r1", 3)
    with pytest.raises(MeasureError, match="more than 2"):
        spread.check_count(str(tmp_path), "lin_r1", 2)


def test_a_model_run_without_its_figures_fails(tmp_path):
    runs(tmp_path)
    place = spread.run_folder(str(tmp_path), "model", 1)
    os.makedirs(place)
    with open(os.path.join(place, "command.log"), "w") as stream:
        stream.write("model: model_ia.sp in x: ngspice exit 1\n")
    with pytest.raises(MeasureError, match="cannot read"):
        spread.model_run(str(tmp_path), 1)


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def found_runs(left=()):
    figures = dict(FIGURES, model=[0.50, 0.52, 0.48], circuit=[0.50, 0.53, 0.47])
    return {range_: {"weights": GAINS, "figures": figures, "left": list(left)} for range_ in spread.RANGES}


COMMAND = ["python3", "benches/spread.py", "table", "build/spread", "3", "doc/spread.rst"]


def test_document_figures():
    text = spread.document("build/spread", 3, COMMAND, found_runs(), 0.2447, 0.1, (4, 32), (7.5, 7.6))
    lines = [line.split() for line in text.splitlines()]
    assert ["1", "bandgap", "``bg_temp``", "VBG", "3", "2.00", "-9.000", "18.00", "92.8"] in lines
    assert ["1", "RSS", "of", "the", "blocks", "18.68", "100.0"] in lines
    assert ["1", "whole", "circuit", "``lin_r1``", "vo_0c_v", "3", "30.00"] in lines
    assert ["2", "model,", "every", "block", "drawn", "``model``", "VO", "3", "20.00"] in lines
    assert "Table 2. Array sigma against its unit count, calculated" in text
    assert "Model samples left out" not in text
    quarter = lines[[line[:1] for line in lines].index(["16:128"])]
    assert quarter[1] == f"{1e3 * spread.array_sigma(0.1, 16, 128, 5.0):.2f}"
    assert quarter[-2:] == ["196", "11172"]
    prose = " ".join(text.split())
    assert "On range 1 the bandgap carries 92.8 % of the blocks' variance." in prose
    assert "Generated by benches/spread.py" in text
    assert "python3 benches/spread.py table build/spread 3 doc/spread.rst" in text


def test_document_lists_the_samples_left_out():
    found = found_runs(left=[["1", "2", "summer", "c_ia at 0 C is 0 against -5 in the nominal run"]])
    found[1]["figures"] = dict(found[1]["figures"], summer=[0.5, None, 0.53], model=[0.50, None, 0.48])
    text = spread.document("build/spread", 3, COMMAND, found, 0.2447, 0.1, (4, 32), (7.5, 7.6))
    lines = [line.split() for line in text.splitlines()]
    assert ["1", "summer", "``model``,", "``model_sum``", "VO", "at", "the", "nominal", "VIA,", "VBG", "and", "VREFX",
            "2", "21.21", "+1.000", "21.21", "56.3"] in lines
    assert ["1", "model,", "every", "block", "drawn", "``model``", "VO", "2", "14.14"] in lines
    reason = ["c_ia", "at", "0", "C", "is", "0", "against", "-5", "in", "the", "nominal", "run"]
    assert ["1", "2", "summer", *reason] in lines
    assert "Table 3. Array sigma against its unit count, calculated" in text


# ------------------------------------------------------------------------------
# Samples in another operating point
# ------------------------------------------------------------------------------

def test_a_stuck_summer_is_found():
    nominal = front_end()
    assert spread.out_of_state(front_end(c_ia=-5.2), nominal, 1) == {}
    stuck = spread.out_of_state(front_end(c_ia=-0.001), nominal, 1)
    assert list(stuck) == ["summer"] and "c_ia at 0 C is -0.001 against -5" in stuck["summer"]
    assert list(spread.out_of_state(front_end(c_bg=-7.0), nominal, 1)) == ["summer"]
    assert list(spread.out_of_state(front_end(gain=4.0), nominal, 1)) == ["amplifier"]


def test_array_against_the_sampled_cell():
    # standard error 6.82 mV / sqrt(30) = 1.245 mV
    assert "agree within two standard errors" in spread.agreement(7.53e-3, 6.82e-3, 16)
    assert "agree within two standard errors" in spread.agreement(4.4e-3, 6.82e-3, 16)
    assert "differ by more than two standard errors" in spread.agreement(9.4e-3, 6.82e-3, 16)
    assert "differ by more than two standard errors" in spread.agreement(4.2e-3, 6.82e-3, 16)
