# ==============================================================================
# test_model.py   error and noise model and the readers of its bench
# ==============================================================================

import os

import numpy
import pytest

import frontend
import model_bench
from frontend import Amplifier, Bandgap, Curve, Excitation, FrontEnd, Spectrum, Summer, Weights
from measure import MeasureError

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")

VIA0 = 1.25 - 5 * 0.1
BOW = 5.775e-7               # V/C2 of VO from the element's quadratic term, through the ideal blocks


# ------------------------------------------------------------------------------
# Ideal blocks
# ------------------------------------------------------------------------------

def constant(value):
    return Curve.constant(value)


def summer_weights(bandgap_weight):
    """VO = 0.5 V - 2 (VIA - VIA0) + c_bg (VBG - 1.2 V), nothing drawn from VREFX."""
    return Weights(output=constant(0.5), via=constant(-2.0), vbg=constant(bandgap_weight),
                   reference=constant(0.0), vrefx=constant(1.25), current=constant(0.0),
                   via0=VIA0, vbg0=1.2)


def ideal(vbg, weights=None, amplifier_noise=0.0):
    """Exact 1 mA excitation, VIA = VREFX - 5 drop, and the given VBG curve."""
    excitation = Excitation(constant(0.0), Spectrum.white(0.0))
    amplifier = Amplifier(output=constant(VIA0), gain=constant(5.0), reference=constant(1.0),
                          vrefx=constant(1.25), drop0=0.1, current=constant(0.0),
                          noise=Spectrum.white(amplifier_noise))
    summers = {range_: Summer(weights or {7: summer_weights(1.0)}, Spectrum.white(0.0)) for range_ in (1, 2)}
    return FrontEnd(excitation, amplifier, Bandgap(vbg, Spectrum.white(0.0)), summers, {1: 7, 2: 7})


def parabola(curvature):
    t = numpy.arange(0.0, 126.0)
    return Curve(t, 1.2 + curvature * t ** 2)


# ------------------------------------------------------------------------------
# Element
# ------------------------------------------------------------------------------

def test_callendar_known_answers():
    assert frontend.element(0) == pytest.approx(100.0, abs=1e-9)
    assert frontend.element(100) == pytest.approx(138.51, abs=0.005)
    assert frontend.element_nonlinear(100) == pytest.approx(-0.578, abs=0.001)


# ------------------------------------------------------------------------------
# Hand-worked front end
# ------------------------------------------------------------------------------

def test_flat_bandgap_leaves_the_element_bow():
    # |B| 42.5^2 / (A + 85 B) and |B| 62.5^2 / (A + 125 B), sampled on whole degrees
    model = ideal(constant(1.2))
    assert model.nonlinearity(1) == pytest.approx(0.2703, rel=1e-3)
    assert model.nonlinearity(2) == pytest.approx(0.5881, rel=1e-3)


def test_bandgap_curvature_cancels_the_bow():
    assert ideal(parabola(BOW)).nonlinearity(1) < 1e-6
    # twice the bow, 2 |B| 42.5^2 / (A + 170 B), when the sign is wrong
    assert ideal(parabola(-BOW)).nonlinearity(1) == pytest.approx(0.5475, rel=1e-3)


def test_slope_and_untrimmed_error():
    # 10 mA/A of drop per ohm: 10 x 1 mA x 100 ohm x (A + 85 B) over 85 C
    model = ideal(constant(1.2))
    assert model.slope(1) == pytest.approx(3.85921e-3, rel=1e-5)
    t = numpy.array([0.0, 85.0])
    assert model.vo(t, 1) == pytest.approx([0.5, 0.5 + 85 * 3.85921e-3], rel=1e-6)


def test_best_code_in_both_orders():
    weak, exact, strong = summer_weights(0.5), summer_weights(1.0), summer_weights(1.5)
    for table in ({3: weak, 5: exact, 9: strong}, {9: strong, 5: exact, 3: weak}):
        model = ideal(parabola(BOW), table)
        assert model.best_code(1) == 5
    assert ideal(parabola(BOW), {3: weak, 9: strong}).nonlinearity(1, 3) > 0.1


def test_noise_of_the_amplifier_alone():
    model = ideal(constant(1.2), amplifier_noise=10e-9)
    assert model.spot_noise(1, 27.0) == pytest.approx(10e-9, rel=1e-6)
    # 10 nV x gain 10 over 0.1 to 10 Hz, over the range-1 slope
    assert model.low_frequency_noise(1, 27.0) == pytest.approx(1e-7 * numpy.sqrt(9.9) / 3.85921e-3, rel=1e-4)


def test_band_rms_of_flicker_noise():
    frequency = numpy.array([0.01, 1.0, 100.0])
    assert frontend.band_rms(frequency, 1e-14 / frequency, 0.1, 10.0) == pytest.approx(
        numpy.sqrt(1e-14 * numpy.log(100.0)), rel=1e-9)
    with pytest.raises(ValueError):
        frontend.band_rms(frequency, 1e-14 / frequency, 0.001, 10.0)


def test_curve_refuses_bad_points():
    with pytest.raises(ValueError):
        Curve([0.0, 5.0, 5.0, 10.0], [1.0, 2.0, 3.0, 4.0])
    with pytest.raises(ValueError):
        Curve([0.0, 5.0, 10.0], [1.0, numpy.nan, 3.0])
    with pytest.raises(ValueError):
        Curve([0.0, 85.0], [1.0, 2.0])(100.0)


def test_spectrum_refuses_bad_points():
    with pytest.raises(ValueError):
        Spectrum([0.0, 10.0, 100.0], [1e-8, 1e-8, 1e-8])
    with pytest.raises(ValueError):
        Spectrum([1.0, 10.0], [1e-8, -1e-8])
    with pytest.raises(ValueError):
        Spectrum([10.0, 1.0], [1e-8, 1e-8])
    with pytest.raises(ValueError):
        Spectrum([1.0, 10.0], [1e-8, 1e-8])(100.0)


def test_missing_code_is_refused():
    with pytest.raises(ValueError):
        ideal(constant(1.2)).nonlinearity(1, 4)


# ------------------------------------------------------------------------------
# Bench readers
# ------------------------------------------------------------------------------

def case(name):
    return os.path.join(CASES, name)


def test_swept_reads_a_sweep():
    temperature, (vbg, output) = model_bench.swept(case("model_swept.txt"), 2)
    assert list(temperature) == [0.0, 5.0, 10.0]
    assert list(output) == [0.5, 0.55, 0.6]


@pytest.mark.parametrize("name", ["model_absent.txt", "model_swept_text.txt", "model_swept_flat.txt",
                                  "model_swept_repeat.txt"])
def test_garbled_sweep_fails(name):
    with pytest.raises(MeasureError):
        model_bench.swept(case(name), 2)


def test_sweep_written_in_parts_is_sorted():
    temperature, (first, second) = model_bench.swept(case("model_swept_back.txt"), 2)
    assert list(temperature) == [0.0, 5.0, 10.0]
    assert list(first) == [1.05, 1.07, 1.06]
    assert list(second) == [0.5, 0.6, 0.55]


def test_stepped_groups_steps_by_temperature():
    temperature, (output,) = model_bench.stepped(case("model_stepped.txt"), 2, 2)
    assert list(temperature) == [0.0, 5.0, 10.0]
    assert output[:, 1] - output[:, 0] == pytest.approx([0.01, 0.01, 0.01])


def test_stepped_refuses_a_split_group():
    with pytest.raises(MeasureError):
        model_bench.stepped(case("model_stepped_split.txt"), 2, 2)
    with pytest.raises(MeasureError):
        model_bench.stepped(case("model_stepped.txt"), 2, 3)


def write_stepped(path, steps, vectors):
    """wrdata of a step-index sweep inside temperature: index and value for every vector."""
    index = numpy.tile(numpy.arange(steps, dtype=float), len(vectors[0]) // steps)
    columns = []
    for vector in vectors:
        columns += [index, vector]
    numpy.savetxt(path, numpy.column_stack(columns))


def test_amplifier_gain_and_reference_weight(tmp_path):
    temperature = numpy.repeat([0.0, 60.0, 125.0], 3)
    drop = numpy.tile([0.12, 0.15, 0.12], 3)
    vrefx = numpy.tile([1.249, 1.249, 1.259], 3)
    via = 0.65 + 0.98 * (vrefx - 1.249) - 4.9 * (drop - 0.12)
    rtdn = numpy.full_like(drop, 1.25)
    write_stepped(tmp_path / "ia_weights.txt", 3, [temperature, via, rtdn + drop, rtdn, vrefx, vrefx + 0.003])
    numpy.savetxt(tmp_path / "ia_noise.txt", [[1.0, 1e-8], [1e3, 1e-8]])
    amplifier = model_bench.amplifier(tmp_path)
    assert amplifier.gain(60.0) == pytest.approx(4.9, rel=1e-6)
    assert amplifier.reference(60.0) == pytest.approx(0.98, rel=1e-6)
    assert amplifier.current(60.0) == pytest.approx(0.3e-3, rel=1e-6)


def gain_curve(temperature, gain):
    return Amplifier(output=constant(VIA0), gain=Curve(temperature, gain), reference=constant(1.0),
                     vrefx=constant(1.25), drop0=0.1, current=constant(0.0), noise=Spectrum.white(0.0))


def test_gain_change_over_temperature():
    # 5.000 falling to 4.990: 0.2 % of the mean 4.995
    falling = gain_curve([0.0, 125.0], [5.0, 4.99])
    assert falling.gain_change() == pytest.approx(0.01 / 4.995, rel=1e-6)
    # the same change rising, and a peak inside the range that the ends miss
    assert gain_curve([0.0, 125.0], [4.99, 5.0]).gain_change() == pytest.approx(0.01 / 4.995, rel=1e-6)
    peaked = gain_curve([0.0, 50.0, 125.0], [5.0, 5.004, 5.0])
    assert peaked.gain_change() == pytest.approx(0.004 / numpy.mean(peaked.gain(numpy.arange(0, 126.0))), rel=1e-6)


def test_gain_change_needs_the_whole_range():
    with pytest.raises(ValueError):
        gain_curve([0.0, 85.0], [5.0, 4.99]).gain_change()


def test_summer_weights_of_each_input(tmp_path):
    temperature = numpy.repeat([0.0, 60.0, 125.0], 4)
    vrefx = numpy.tile([1.2497, 1.2497, 1.2497, 1.2597], 3)
    moved = numpy.tile([0.0, 0.01, 0.0, 0.0], 3), numpy.tile([0.0, 0.0, 0.01, 0.0], 3)
    vo = 0.5 - 2.0 * moved[0] + 3.0 * moved[1] + 0.5 * (vrefx - 1.2497)
    write_stepped(tmp_path / "sum_weights_7", 4, [temperature, vo, vrefx, vrefx + 0.0003])
    weights = model_bench.weights(tmp_path, 7)
    assert weights.via(60.0) == pytest.approx(-2.0, rel=1e-6)
    assert weights.vbg(60.0) == pytest.approx(3.0, rel=1e-6)
    assert weights.reference(60.0) == pytest.approx(0.5, rel=1e-6)
    with pytest.raises(MeasureError):
        model_bench.weights(tmp_path, 8)


def write_excitation(folder, current):
    temperature = numpy.arange(0.0, 126.0, 25.0)
    rtdn = numpy.full_like(temperature, 1.2502)
    rtdp = rtdn + current * frontend.element(temperature)
    vrefx = numpy.full_like(temperature, 1.25)
    numpy.savetxt(folder / "exc_temp.txt", numpy.column_stack(
        [temperature, rtdp, temperature, rtdn, temperature, vrefx, temperature, vrefx + 0.001]))
    numpy.savetxt(folder / "exc_noise.txt", [[1.0, 1e-9], [1e3, 1e-9]])


def test_excitation_offset(tmp_path):
    write_excitation(tmp_path, 1.2502 / frontend.RSET)
    excitation = model_bench.excitation(tmp_path)
    assert excitation.offset(50.0) == pytest.approx(0.2e-3, rel=1e-6)


def test_excitation_at_twice_the_current_fails(tmp_path):
    write_excitation(tmp_path, 2 * 1.2502 / frontend.RSET)
    with pytest.raises(MeasureError):
        model_bench.excitation(tmp_path)


def test_flatten_keeps_netlist_cells_out(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "brokaw.sp").write_text(".subckt brokaw a b\n.ends\n")
    (tmp_path / "spice" / "top.sp").write_text(".include brokaw.sp\n.subckt top a\n.ends\n")
    (tmp_path / "benches" / "deck.sp").write_text("* title\n.include ../spice/top.sp\nv1 a 0 1\n.end\n")
    lines = model_bench.flatten(str(tmp_path / "benches" / "deck.sp"), {"brokaw"})
    assert lines == ["* title", ".subckt top a", ".ends", "v1 a 0 1", ".end"]
    with pytest.raises(FileNotFoundError):
        model_bench.flatten(str(tmp_path / "benches" / "absent.sp"), set())


# ------------------------------------------------------------------------------
# Code table of finished runs
# ------------------------------------------------------------------------------

def test_code_table_marks_the_held_code(monkeypatch):
    # code 3 carries the bow exactly, code 9 none of it; held codes are 7 and 12
    monkeypatch.setattr(model_bench, "HELD", {1: 7, 2: 12})
    codes = {code: summer_weights(1.0 if code == 3 else 0.0) for code in model_bench.CODES}
    models = {"tt": ideal(parabola(BOW), codes), "ff_cold": ideal(constant(1.2), codes)}
    monkeypatch.setattr(model_bench, "build", lambda folder: models[os.path.basename(folder)])
    lines = model_bench.code_table(["runs/tt", "runs/ff_cold"]).splitlines()
    assert lines[0].split()[-2:] == ["tt", "ff_cold"]
    assert lines[1 + 3].split()[3:] == ["0.0000", "0.2703"]
    assert lines[1 + 9].split()[3:] == ["0.2703", "0.2703"]
    assert lines[1 + 7].endswith("held")
    assert lines[17 + 1 + 12].endswith("held")
    assert not lines[1 + 12].endswith("held")


def test_code_table_of_a_missing_run_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        model_bench.code_table([str(tmp_path / "tt")])


def test_block_table_in_both_orders(monkeypatch):
    # the runs differ in the bandgap only, and its curvature cancels the element's bow
    models = {"tt": ideal(parabola(BOW)), "ff_cold": ideal(constant(1.2))}
    monkeypatch.setattr(model_bench, "build", lambda folder: models[os.path.basename(folder)])
    rows = {line.split()[0]: line.split()[1:] for line in
            model_bench.block_table("runs/tt", "runs/ff_cold").splitlines()[1:]}
    assert rows["none"] == ["0.2703", "0.5880"]
    assert rows["bandgap"] == ["0.0000", "0.0000"]
    assert rows["amplifier"] == rows["summers"] == rows["excitation"] == ["0.2703", "0.5880"]
    assert rows["all"] == ["0.0000", "0.0000"]
    rows = {line.split()[0]: line.split()[1:] for line in
            model_bench.block_table("runs/ff_cold", "runs/tt").splitlines()[1:]}
    assert rows["none"] == ["0.0000", "0.0000"]
    assert rows["bandgap"] == ["0.2703", "0.5880"]


def test_block_table_of_a_missing_run_fails(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        model_bench.block_table(str(tmp_path / "tt"), str(tmp_path / "ff_cold"))
