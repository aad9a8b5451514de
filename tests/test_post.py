# ==============================================================================
# test_post.py   whole-circuit figures from synthetic bench output
# ==============================================================================

import numpy
import pytest

import post
from measure import MeasureError


def write(folder, name, scale, *vectors):
    """A wrdata file of real vectors: scale and value, side by side for every vector."""
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    numpy.savetxt(folder / name, numpy.column_stack(columns))


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


RISING = numpy.arange(0.0, 86.0)
DOWN_THEN_UP = numpy.concatenate([numpy.arange(27.0, -1.0, -1.0), numpy.arange(28.0, 86.0)])


@pytest.mark.parametrize("temperature", [RISING, DOWN_THEN_UP], ids=["rising", "down_then_up"])
def test_linearity_figures(folder, temperature):
    bow = 1e-4 * temperature * (85 - temperature) / (42.5 * 42.5)
    output = 0.503 + 0.010 * temperature + bow
    vbg = numpy.full_like(temperature, 1.045)
    idd = numpy.full_like(temperature, -3.0e-3)
    write(folder, "lin_r1.txt", temperature, output, vbg, idd)
    figures = post.lin(1)
    assert figures["nonlin_c"] == pytest.approx(0.01, rel=0.02)
    assert figures["error_c"] == pytest.approx(0.31, rel=0.02)
    assert figures["vo_0c_v"] == pytest.approx(0.503)


def test_linearity_with_a_temperature_written_twice_keeps_it_once(folder):
    temperature = numpy.concatenate([numpy.arange(27.0, -1.0, -1.0), numpy.arange(27.0, 86.0)])
    bow = 1e-4 * temperature * (85 - temperature) / (42.5 * 42.5)
    output = 0.503 + 0.010 * temperature + bow
    write(folder, "lin_r1.txt", temperature, output, numpy.full_like(temperature, 1.045),
          numpy.full_like(temperature, -3.0e-3))
    figures = post.lin(1)
    assert figures["nonlin_c"] == pytest.approx(0.01, rel=0.02)
    assert figures["vo_0c_v"] == pytest.approx(0.503)


def test_linearity_with_two_values_at_one_temperature_fails(folder):
    temperature = numpy.concatenate([numpy.arange(27.0, -1.0, -1.0), numpy.arange(27.0, 86.0)])
    output = 0.503 + 0.010 * temperature + 1e-6 * numpy.arange(len(temperature))
    write(folder, "lin_r1.txt", temperature, output, numpy.full_like(temperature, 1.045),
          numpy.full_like(temperature, -3.0e-3))
    with pytest.raises(MeasureError):
        post.lin(1)


def test_linearity_of_a_circuit_that_is_off_prints_nothing(folder):
    temperature = numpy.arange(0.0, 86.0)
    output = 0.5 + 0.010 * temperature
    write(folder, "lin_r1.txt", temperature, output, numpy.full_like(temperature, 0.3),
          numpy.full_like(temperature, -3.0e-3))
    with pytest.raises(MeasureError):
        post.lin(1)


def test_largest_vce_in_either_group(folder):
    pairs = [numpy.array([1.0, 1.1]), numpy.array([0.3, 0.2]), numpy.array([1.3, 1.0]), numpy.array([0.2, 0.2])]
    assert post.vce_max(pairs) == pytest.approx(1.1)
    assert post.vce_max(pairs[2:] + pairs[:2]) == pytest.approx(1.1)
    with pytest.raises(MeasureError):
        post.vce_max(pairs[:3])


def test_working_state_needs_points():
    with pytest.raises(MeasureError):
        post.check_working(numpy.array([]))
    with pytest.raises(MeasureError):
        post.check_working(numpy.array([1.05, 0.95, 1.05]))


def settle_run(folder, vbg_at_end=1.045):
    time = numpy.linspace(0, 1100e-6, 11001)
    output = numpy.full_like(time, 0.5)
    up = time >= 100e-6
    output[up] = 0.75 - 0.25 * numpy.exp(-(time[up] - 100e-6) / 10e-6)
    down = time >= 600e-6
    output[down] = 0.5 + 0.25 * numpy.exp(-(time[down] - 600e-6) / 20e-6)
    vbg = numpy.full_like(time, 1.045)
    vbg[(time > 100e-6) & (time < 100.2e-6)] = 0.85
    vbg[-10:] = vbg_at_end
    write(folder, "settle.txt", time, output, vbg, numpy.full_like(time, 100e-6), numpy.full_like(time, 600e-6))


def test_settling_takes_the_worse_edge(folder):
    settle_run(folder)
    figures = post.settle()
    # exits +-1 mV after ln(250) time constants
    assert figures["t_up_us"] == pytest.approx(10 * numpy.log(250), abs=0.2)
    assert figures["t_down_us"] == pytest.approx(20 * numpy.log(250), abs=0.2)
    assert figures["t_us"] == pytest.approx(figures["t_down_us"])
    assert figures["step_mv"] == pytest.approx(250, rel=1e-3)


def test_settling_of_a_circuit_that_falls_off_prints_nothing(folder):
    settle_run(folder, vbg_at_end=0.2)
    with pytest.raises(MeasureError):
        post.settle()


def test_missing_bench_output_fails(folder):
    with pytest.raises(MeasureError):
        post.current()
