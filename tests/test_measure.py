# ==============================================================================
# test_measure.py   known answers for the testbench figures
# ==============================================================================

import math
import os

import numpy
import pytest

import loop_gain
import measure

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")


# ------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------

def two_pole(frequency, gain, first, second):
    s = 2j * numpy.pi * frequency
    return gain / ((1 + s / (2 * numpy.pi * first)) * (1 + s / (2 * numpy.pi * second)))


def test_phase_margin_of_two_poles():
    # 1e4 gain, poles at 100 Hz and 1 MHz: crossover near 0.786 MHz, margin 51.8 deg
    frequency = numpy.logspace(0, 9, 901)
    gain = two_pole(frequency, 1e4, 100, 1e6)
    crossing = frequency[numpy.argmin(abs(abs(gain) - 1))]
    expected = 180 - math.degrees(math.atan(crossing / 100) + math.atan(crossing / 1e6))
    assert measure.phase_margin(frequency, gain) == pytest.approx(expected, abs=0.3)
    assert measure.phase_margin(frequency, gain) == pytest.approx(51.8, abs=0.5)


def test_positive_feedback_has_no_margin():
    frequency = numpy.logspace(0, 9, 901)
    assert measure.phase_margin(frequency, -two_pole(frequency, 1e4, 100, 1e6)) < 0


def test_loop_without_crossover_fails():
    frequency = numpy.logspace(0, 9, 91)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency, two_pole(frequency, 0.5, 100, 1e6))
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(frequency[:31], two_pole(frequency[:31], 1e12, 1, 2))


def test_double_injection_recovers_a_bilateral_loop():
    # drive: 1000x gain behind 2 kohm; load 1 kohm || 10 nF; 1 Mohm across the break
    frequency = numpy.logspace(0, 7, 71)
    s = 2j * numpy.pi * frequency
    load = 1 / (1 / 1e3 + s * 10e-9)
    exact = 1000 * load / (2e3 + load)
    # node equations of the probe circuit, solved for both injections
    drive_v, load_v, probe_i = [], [], []
    for z in load:
        # unknowns: v(d), v(l), i(probe); voltage injection of 1 V then current injection of 1 A
        for injection in ("v", "i"):
            a = numpy.array([[1 / 2e3 + 1e-6, -1e-6 + 1000 / 2e3, -1],
                             [-1e-6, 1 / z + 1e-6, 1],
                             [-1, 1, 0]], dtype=complex)
            b = numpy.array([0, 0, 1], dtype=complex) if injection == "v" else numpy.array([1, 0, 0], dtype=complex)
            solution = numpy.linalg.solve(a, b)
            if injection == "v":
                drive_v.append(solution[0])
                load_v.append(solution[1])
            else:
                probe_i.append(solution[2])
    gain = measure.loop_gain(numpy.array(drive_v), numpy.array(load_v), numpy.array(probe_i))
    assert numpy.allclose(gain, exact, rtol=1e-6)


def test_loop_gain_script_reads_probe_files():
    figures = loop_gain.phase_margins(["pm_deg:single_pole"], CASES)
    assert figures["pm_deg"] == pytest.approx(90.1, abs=0.5)


def test_loop_gain_script_gives_low_frequency_gain():
    # T = 1000 x 1k / 3k at low frequency, 50.46 dB
    figures = loop_gain.phase_margins(["pm_deg:single_pole:dc_db"], CASES)
    assert figures["dc_db"] == pytest.approx(50.46, abs=0.02)
    assert figures["pm_deg"] == pytest.approx(90.1, abs=0.5)


def test_loop_gain_script_refuses_garbled_files():
    with pytest.raises(measure.MeasureError):
        loop_gain.phase_margins(["pm_deg:garbled"], CASES)
    with pytest.raises(measure.MeasureError):
        loop_gain.phase_margins(["pm_deg:absent"], CASES)
    with pytest.raises(measure.MeasureError):
        loop_gain.phase_margins(["pm_deg"], CASES)
    with pytest.raises(measure.MeasureError):
        loop_gain.phase_margins(["pm_deg:single_pole:"], CASES)
    with pytest.raises(measure.MeasureError):
        loop_gain.phase_margins(["pm_deg:single_pole:dc_db:extra"], CASES)


# ------------------------------------------------------------------------------
# Linearity
# ------------------------------------------------------------------------------

def test_endpoint_nonlinearity_of_a_parabola():
    # 10 mV/C with a 2.7 mV bow at mid range reads 0.27 C, whichever sign the bow has
    temperature = numpy.arange(0, 86.0)
    bow = 2.7e-3 * 4 * temperature * (85 - temperature) / 85**2
    for sign in (1, -1):
        output = 0.5 + 0.01 * temperature + sign * bow
        assert measure.endpoint_nonlinearity(temperature, output) == pytest.approx(0.27, rel=1e-3)


def test_endpoint_nonlinearity_picks_the_worst_point_in_either_order():
    temperature = numpy.arange(0, 11.0)
    output = 0.01 * temperature
    output[3] += 0.001
    output[7] -= 0.002
    assert measure.endpoint_nonlinearity(temperature, output) == pytest.approx(0.2)
    output = 0.01 * temperature
    output[3] -= 0.002
    output[7] += 0.001
    assert measure.endpoint_nonlinearity(temperature, output) == pytest.approx(0.2)


def test_untrimmed_error_sign_and_size():
    temperature = numpy.arange(0, 126.0)
    assert measure.untrimmed_error(temperature, 0.51 + 0.005 * temperature, 0.005) == pytest.approx(2.0)
    assert measure.untrimmed_error(temperature, 0.49 + 0.005 * temperature, 0.005) == pytest.approx(2.0)
    # a slope error of 2% reads 2.5 C at 125 C on range 2
    assert measure.untrimmed_error(temperature, 0.5 + 0.0051 * temperature, 0.005) == pytest.approx(2.5)


def test_linearity_refuses_a_garbled_sweep():
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity(numpy.array([0.0, 2, 1]), numpy.array([0.5, 0.52, 0.51]))
    with pytest.raises(measure.MeasureError):
        measure.endpoint_nonlinearity(numpy.arange(3.0), numpy.full(3, 0.5))


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def test_settling_time_of_an_exponential():
    time = numpy.linspace(0, 1e-3, 100001)
    edge = 1e-4
    value = numpy.where(time < edge, 0.5, 0.925 - 0.425 * numpy.exp(-(time - edge) / 10e-6))
    # 425 mV to within 1 mV takes 10 us * ln(425)
    assert measure.settling_time(time, value, edge, 1e-3) == pytest.approx(10e-6 * math.log(425), rel=1e-3)
    falling = 1.425 - value
    assert measure.settling_time(time, falling, edge, 1e-3) == pytest.approx(10e-6 * math.log(425), rel=1e-3)
    assert measure.step_size(time, value, edge) == pytest.approx(0.425, rel=1e-4)
    assert measure.step_size(time, falling, edge) == pytest.approx(-0.425, rel=1e-4)


def test_settling_time_is_zero_without_a_step():
    time = numpy.linspace(0, 1e-3, 1001)
    assert measure.settling_time(time, numpy.full(1001, 0.5), 1e-4, 1e-3) == 0


def test_settling_time_takes_the_last_exit():
    time = numpy.linspace(0, 1e-3, 1001)
    value = numpy.full(1001, 0.5)
    value[200] = 0.51
    value[600] = 0.49
    assert measure.settling_time(time, value, 1e-4, 1e-3) == pytest.approx(0.601e-3 - 1e-4)


def test_settling_refuses_an_unsettled_or_garbled_run():
    time = numpy.linspace(0, 1e-3, 1001)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time.copy(), 1e-4, 1e-6)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time, time.copy(), 2e-3, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.settling_time(time[::-1], time.copy(), 1e-4, 1e-3)


def test_window_average():
    time = numpy.linspace(0, 1, 1001)
    assert measure.window_average(time, 2 * time, 0.5, 1.0) == pytest.approx(1.5, rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.window_average(time, time, 0.5, 2)


# ------------------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------------------

def test_band_noise_of_white_and_flicker_noise():
    frequency = numpy.logspace(-2, 4, 121)
    white = numpy.full(121, 100e-9)
    assert measure.band_noise(frequency, white, 0.1, 10) == pytest.approx(100e-9 * math.sqrt(9.9), rel=1e-3)
    flicker = 1e-6 / numpy.sqrt(frequency)
    assert measure.band_noise(frequency, flicker, 0.1, 10) == pytest.approx(1e-6 * math.sqrt(math.log(100)), rel=1e-3)


def test_spot_noise_and_a_short_sweep():
    frequency = numpy.logspace(0, 4, 41)
    assert measure.spot(frequency, 1e-6 / numpy.sqrt(frequency), 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.band_noise(frequency, numpy.ones(41), 0.1, 10)
    with pytest.raises(measure.MeasureError):
        measure.spot(frequency, numpy.ones(41), 1e5)


# ------------------------------------------------------------------------------
# Reading files
# ------------------------------------------------------------------------------

def test_reading_refuses_missing_and_garbled_tables(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.txt"))
    path = tmp_path / "short.txt"
    path.write_text("1 2\n3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("1 2\n3 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("1 2\n3 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(path))
    path.write_text("0 1 0 5\n1 2 1 6\n")
    assert [list(vector) for vector in measure.real_vectors(str(path), 2)[1]] == [[1, 2], [5, 6]]
    path.write_text("0 1 1 5\n1 2 2 6\n")
    with pytest.raises(measure.MeasureError):
        measure.real_vectors(str(path), 2)


# ------------------------------------------------------------------------------
# Result lines of signoff sim
# ------------------------------------------------------------------------------

def test_sim_line_reads_bench_corner_settings_and_figures():
    bench, corner, at, figures = measure.sim_line("startup ss_hot tramp=10u: vo_us=5.837, error_c=-6.4")
    assert (bench, corner, at) == ("startup", "ss_hot", {"tramp": "10u"})
    assert figures == {"vo_us": pytest.approx(5.837), "error_c": pytest.approx(-6.4)}


def test_sim_line_gives_no_figures_for_an_error_and_none_for_other_lines():
    assert measure.sim_line("lin_r1 tt: ngspice: Error: timestep too small")[3] is None
    assert measure.sim_line("row r1_nonlinearity, met on the schematic: 0.01 C") is None


def test_sim_line_with_a_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.sim_line("lin_r1 tt: nonlin_c=0.01, error_c=1.0x")


# ------------------------------------------------------------------------------
# Held codes
# ------------------------------------------------------------------------------

def test_held_codes_follow_the_codes_deck(tmp_path):
    deck = tmp_path / "codes.sp"
    deck.write_text(".param code_r1=5 code_r2=12\n")
    assert measure.held_codes(str(deck)) == {1: 5, 2: 12}
    deck.write_text(".param code_r2=3\n.param code_r1=14\n")
    assert measure.held_codes(str(deck)) == {1: 14, 2: 3}


def test_held_codes_of_the_project_are_in_the_span():
    codes = measure.held_codes(os.path.join(os.path.dirname(__file__), "..", "benches", "codes.sp"))
    assert sorted(codes) == [1, 2]


@pytest.mark.parametrize("text", ["", ".param code_r1=5\n", ".param code_r1=5 code_r2=16\n",
                                  ".param code_r1=5 code_r2=7 code_r2=8\n"])
def test_held_codes_garbled_fail(tmp_path, text):
    deck = tmp_path / "codes.sp"
    deck.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.held_codes(str(deck))


def test_held_codes_missing_deck_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.held_codes(str(tmp_path / "codes.sp"))


# ------------------------------------------------------------------------------
# Sweeps written in parts
# ------------------------------------------------------------------------------

def test_rising_sorts_a_sweep_written_down_then_up():
    scale, (first, second) = measure.rising([2.0, 1.0, 0.0, 3.0, 4.0], [[20, 10, 0, 30, 40], [-2, -1, 0, -3, -4]], "t")
    assert list(scale) == [0, 1, 2, 3, 4]
    assert list(first) == [0, 10, 20, 30, 40]
    assert list(second) == [0, -1, -2, -3, -4]


def test_rising_keeps_a_rising_sweep():
    scale, (vector,) = measure.rising([0.0, 1.0, 2.0], [[5.0, 7.0, 6.0]], "t")
    assert list(scale) == [0, 1, 2] and list(vector) == [5, 7, 6]


def test_rising_keeps_a_point_written_twice_once():
    scale, (vector,) = measure.rising([1.0, 0.0, 1.0, 2.0], [[5.0, 4.0, 5.0, 6.0]], "t")
    assert list(scale) == [0, 1, 2] and list(vector) == [4, 5, 6]


@pytest.mark.parametrize("scale, vector", [([1.0, 0.0, 1.0], [5.0, 4.0, 5.5]), ([0.0], [1.0]), ([], [])])
def test_rising_two_values_at_a_point_or_short_sweep_fails(scale, vector):
    with pytest.raises(measure.MeasureError):
        measure.rising(scale, [vector], "t")


def test_sweep_file_sorts_a_split_wrdata_file(tmp_path):
    path = tmp_path / "lin.txt"
    path.write_text(" 1.0 5.0 1.0 -5.0\n 0.0 4.0 0.0 -4.0\n 1.0 5.0 1.0 -5.0\n 2.0 6.0 2.0 -6.0\n")
    scale, (first, second) = measure.sweep_file(str(path))
    assert list(scale) == [0, 1, 2] and list(first) == [4, 5, 6] and list(second) == [-4, -5, -6]


def test_sweep_file_missing_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.sweep_file(str(tmp_path / "lin.txt"))
