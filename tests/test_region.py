# ==============================================================================
# test_region.py   device margins of the region and swing testbenches
# ==============================================================================

import numpy
import pytest

import measure
import post
from measure import MeasureError

HEADER = "device type vds vdsat\n"

# VDS - VDSAT of 0.20, 0.03 and 0.15 V; the second sets the margin
ROWS = ["xdut.xbias.xmo1 nmos 0.50 0.30\n",
        "xdut.xexc.xamp.xmn_cb pmos 0.50 0.47\n",
        "xdut.xia.xa2.xmn_out nmos 0.45 0.30\n"]


@pytest.fixture
def folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    return tmp_path


def write_state(folder, end=125.0, vbg=1.05, idd=-3.4e-3):
    temperature = numpy.arange(27.0, end + 1.0)
    columns = []
    for vector in (temperature, numpy.full_like(temperature, vbg), numpy.full_like(temperature, idd)):
        columns += [temperature, vector]
    numpy.savetxt(folder / "region_state.txt", numpy.column_stack(columns))


def write_region(folder, rows, header=HEADER):
    (folder / "region.txt").write_text(header + "".join(rows))


# ------------------------------------------------------------------------------
# Device table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rows", [ROWS, ROWS[::-1]], ids=["listed", "reversed"])
def test_least_margin_names_its_device(folder, rows):
    write_region(folder, rows)
    device, margin = measure.least_margin(measure.device_table(folder / "region.txt"))
    assert device == "xdut.xexc.xamp.xmn_cb"
    assert margin == pytest.approx(0.03, abs=1e-12)


def test_margin_below_zero_keeps_its_sign(folder):
    write_region(folder, ["xdut.xexc.xamp.xmp_ca pmos 0.13 0.20\n", ROWS[0]])
    assert measure.least_margin(measure.device_table(folder / "region.txt"))[1] == pytest.approx(-0.07)


@pytest.mark.parametrize("rows, header", [
    (["xdut.xbias.xmo1 nmos\n"], HEADER),                      # a device the run lacked prints no numbers
    (["xdut.xbias.xmo1 nmos 0.5 abc\n"], HEADER),
    (["xdut.xbias.xmo1 npn 0.5 0.3\n"], HEADER),
    (["xdut.xbias.xmo1 nmos 0.5 nan\n"], HEADER),
    (["xdut.xbias.xmo1 nmos 0.5 0.0\n"], HEADER),
    ([ROWS[0], ROWS[0]], HEADER),
    ([], HEADER),
    (ROWS, ""),
], ids=["no_numbers", "garbled", "not_mos", "nan", "no_vdsat", "twice", "empty", "no_header"])
def test_bad_device_table_fails(folder, rows, header):
    write_region(folder, rows, header)
    with pytest.raises(MeasureError):
        measure.device_table(folder / "region.txt")


def test_missing_device_table_fails(folder):
    with pytest.raises(MeasureError):
        measure.device_table(folder / "region.txt")


# ------------------------------------------------------------------------------
# Region testbench
# ------------------------------------------------------------------------------

def test_region_figure(folder):
    write_state(folder)
    write_region(folder, ROWS)
    assert post.region() == {"margin_v": pytest.approx(0.03)}
    first = (folder / "region_margins.txt").read_text().splitlines()[0]
    assert first.startswith("xdut.xexc.xamp.xmn_cb")


@pytest.mark.parametrize("end, vbg, idd", [(0.0, 1.05, -3.4e-3), (125.0, 0.6, -3.4e-3), (125.0, 1.05, -0.2e-3)],
                         ids=["wrong_end", "bandgap_off", "bias_off"])
def test_region_outside_its_run_fails(folder, end, vbg, idd):
    write_state(folder, end, vbg, idd)
    write_region(folder, ROWS)
    with pytest.raises(MeasureError):
        post.region()


def test_region_without_run_temperature_fails(folder, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP")
    write_state(folder)
    write_region(folder, ROWS)
    with pytest.raises(MeasureError):
        post.region()


# ------------------------------------------------------------------------------
# Swing testbench
# ------------------------------------------------------------------------------

# one point each 10 mV of VO, so a figure may sit one step inside the window
OUTPUT = numpy.linspace(1.8, 0.05, 176)


def swing_devices(low_first):
    """xmn2 loses margin at low VO, xmp2 at high VO; low_first orders them."""
    nmos = (OUTPUT, numpy.full_like(OUTPUT, 0.12))
    pmos = (3.0 - OUTPUT, numpy.full_like(OUTPUT, 1.2))
    return {"xmn2": nmos, "xmp2": pmos} if low_first else {"xmp2": pmos, "xmn2": nmos}


@pytest.mark.parametrize("low_first", [True, False], ids=["nmos_first", "pmos_first"])
def test_swing_margin_inside_the_window(low_first):
    device, level, margin = measure.swing_margin(OUTPUT, swing_devices(low_first), 0.2, 1.6)
    assert device == "xmn2"
    assert level == pytest.approx(0.2, abs=0.011)
    assert margin == pytest.approx(0.08, abs=0.011)


def test_swing_margin_ignores_points_outside_the_window():
    devices = {"xmp2": (3.0 - OUTPUT, numpy.full_like(OUTPUT, 1.2))}
    device, level, margin = measure.swing_margin(OUTPUT, devices, 0.2, 1.6)
    assert level == pytest.approx(1.6, abs=0.011)
    assert margin == pytest.approx(0.2, abs=0.011)


@pytest.mark.parametrize("output", [numpy.linspace(1.8, 0.3, 176), numpy.linspace(1.5, 0.05, 176)],
                         ids=["short_low", "short_high"])
def test_swing_that_misses_an_end_fails(output):
    with pytest.raises(MeasureError):
        measure.swing_margin(output, {"xmn2": (output, numpy.full_like(output, 0.1))}, 0.2, 1.6)


def test_swing_with_no_device_fails():
    with pytest.raises(MeasureError):
        measure.swing_margin(OUTPUT, {}, 0.2, 1.6)


def test_swing_figure_takes_the_worse_range(folder):
    for number, floor in ((1, 0.12), (2, 0.16)):
        columns = []
        for vector in (OUTPUT, OUTPUT, numpy.full_like(OUTPUT, floor), 3.0 - OUTPUT, numpy.full_like(OUTPUT, 0.3)):
            columns += [numpy.linspace(0.25, 0.95, len(OUTPUT)), vector]
        numpy.savetxt(folder / f"swing_r{number}.txt", numpy.column_stack(columns))
    assert post.swing()["margin_v"] == pytest.approx(0.04, abs=0.011)


def test_swing_with_a_missing_range_fails(folder):
    with pytest.raises(MeasureError):
        post.swing()
