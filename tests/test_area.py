# ==============================================================================
# test_area.py   device area from the schematic netlists
# ==============================================================================

import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
CASES = os.path.join(os.path.dirname(__file__), "cases")
sys.path.insert(0, os.path.join(ROOT, "layout"))

import area  # noqa: E402
from area import AreaError  # noqa: E402

NPN = 6.70 * 7.11


def rows_of(name):
    cells, params = area.read(os.path.join(CASES, name + ".sp"))
    return area.blocks(cells, params, name)


# ------------------------------------------------------------------------------
# Values
# ------------------------------------------------------------------------------

def test_numbers_with_suffixes():
    assert area.number("16u") == pytest.approx(16e-6)
    assert area.number("1.5meg") == pytest.approx(1.5e6)
    assert area.number("100k") == pytest.approx(1e5)
    assert area.number("2e-3") == pytest.approx(2e-3)
    assert area.number("4x7") is None


def test_expression_with_parameters():
    assert area.evaluate("{r_top/rsh*16u}", {"r_top": 835.7, "rsh": 262}) == pytest.approx(835.7 / 262 * 16e-6)
    assert area.evaluate("{(a - b) * 2}", {"a": 5.0, "b": 2.0}) == pytest.approx(6.0)
    with pytest.raises(AreaError):
        area.evaluate("{r_top/rsh}", {"rsh": 262})
    with pytest.raises(AreaError):
        area.evaluate("4x7", {})
    with pytest.raises(AreaError):
        area.evaluate("{__import__('os')}", {})


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_one_of_each_device():
    (instance, cell, parts, counts), = rows_of("area_tiny")
    assert (instance, cell) == ("x1", "leaf")
    assert parts["mos"] == pytest.approx(2 * (2 * (1 + 0.38) + 0.38))
    assert parts["rppd"] == pytest.approx(2 * (10 + 2 * 0.43))
    assert parts["mim"] == pytest.approx(200)
    assert parts["npn"] == pytest.approx(NPN)
    assert counts == {"sg13_hv_nmos": 1, "rppd": 1, "cap_cmim": 1, "npn13G2": 1}


def test_fingers_share_diffusion_stripes():
    one = area.device_area("sg13_hv_pmos", {"w": "8u", "l": "2u"}, {}, "test")[1]
    four = area.device_area("sg13_hv_pmos", {"w": "8u", "l": "2u", "ng": "4"}, {}, "test")[1]
    assert one == pytest.approx(8 * (2 + 2 * 0.38))
    assert four == pytest.approx(2 * (4 * 2.38 + 0.38))
    assert four < one


def test_leaves_multiplied_through_the_hierarchy():
    rows = rows_of("area_hierarchy")
    unit = 2 * (10e3 / 250 * 2 + 2 * 0.43)
    assert [row[1] for row in rows] == ["mid", "mid", "unit"]
    assert [row[2]["rppd"] for row in rows] == pytest.approx([3 * unit, 3 * unit, unit])
    assert sum(row[3]["rppd"] for row in rows) == 7
    assert area.estimate(rows)["device_um2"] == pytest.approx(7 * unit)


def test_instance_sets_the_leaf_parameter():
    rows = rows_of("area_override")
    unit = 2 * (10e3 / 250 * 2 + 2 * 0.43)
    double = 2 * (20e3 / 250 * 2 + 2 * 0.43)
    assert [row[2]["rppd"] for row in rows] == pytest.approx([double, unit])


def test_drawn_cell_ratio_applied_to_the_rest():
    rows = [("x1", "drawn", {"mos": 60.0, "rppd": 40.0, "mim": 0.0, "npn": 0.0}, {}),
            ("x2", "other", {"mos": 10.0, "rppd": 0.0, "mim": 40.0, "npn": 0.0}, {})]
    for order in (rows, rows[::-1]):
        figures = area.estimate(order, ("drawn", 10.0, 30.0))
        assert figures["drawn_device_um2"] == pytest.approx(100)
        assert figures["factor"] == pytest.approx(3.0)
        assert figures["estimate_um2"] == pytest.approx(300 + 3 * 50)
    with pytest.raises(AreaError):
        area.estimate(rows, ("absent", 10.0, 30.0))


def test_project_netlist_has_every_block():
    cells, params = area.read(os.path.join(ROOT, "spice", "paula.sp"))
    rows = area.blocks(cells, params, "paula")
    assert [row[1] for row in rows] == ["bias", "excitation", "ia", "brokaw", "curvature"]
    brokaw = rows[3][3]
    assert brokaw["npn13G2"] == 36
    pull_up = 16 * (1 + 0.38)
    cells, params = area.read(os.path.join(ROOT, "spice", "ia.sp"))
    one = area.cell_area(cells, params, "ia_amp", overrides={"nout": 10})[0]["mos"]
    other = area.cell_area(cells, params, "ia_amp", overrides={"nout": 35})[0]["mos"]
    assert other - one == pytest.approx(25 * pull_up, rel=0.02)
    assert rows[3][2]["npn"] == pytest.approx(36 * NPN)


# ------------------------------------------------------------------------------
# Inputs that must fail
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["area_garbled", "area_undefined", "area_include", "area_override_unknown"])
def test_bad_netlists_fail(name):
    with pytest.raises(AreaError):
        rows_of(name)


def test_missing_file_fails():
    with pytest.raises(AreaError):
        area.read(os.path.join(CASES, "area_absent.sp"))


@pytest.mark.parametrize("line", ["r1 A B 1k", "xm A B VSS VSS sg13_hv_nmos w=2u l=1u m=2",
                                  "xq A B VSS VSS npn13G2 Nx=2", "xm A B VSS VSS sg13_hv_nmos l=1u"])
def test_lines_that_are_not_counted_fail(tmp_path, line):
    path = tmp_path / "bad.sp"
    path.write_text(f"* bad.sp\n.subckt bad A B VSS\n{line}\n.ends bad\n")
    cells, params = area.read(str(path))
    with pytest.raises(AreaError):
        area.cell_area(cells, params, "bad")


def test_command_line():
    script = os.path.join(ROOT, "layout", "area.py")
    good = subprocess.run([sys.executable, script, "--drawn", "leaf=20x10", os.path.join(CASES, "area_tiny.sp")],
                          capture_output=True, text=True)
    assert good.returncode == 0
    assert "factor = " in good.stdout
    for arguments in ([os.path.join(CASES, "area_absent.sp")], ["--drawn", "leaf", os.path.join(CASES, "area_tiny.sp")]):
        bad = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)
        assert bad.returncode == 1
        assert "=" not in bad.stdout
