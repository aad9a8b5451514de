# ==============================================================================
# test_annotate.py   schematic devices with extracted wiring capacitance
# ==============================================================================

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import annotate  # noqa: E402

EXTRACTED = """* brokaw, extracted by Magic
.subckt brokaw VDD VSS VBG VB IB
X0 ve e2 VSS rppd l=90u w=4u
Cw0 x xamp_cz 1.25e-14
Cw1 VSS net_12_1_23_45 3.7e-14
Cw2 ve net_12_1_23_45 1.6e-15
Cw3 VBG VSS 2.0e-14
Rfloat0 net_12_1_23_45 0 1e15
.ends brokaw
"""


def test_devices_flattened_with_leaf_nets():
    netlist, kept, dropped = annotate.annotate(EXTRACTED)
    lines = netlist.splitlines()
    assert "xxamp_xma x p1 xamp_s VSS sg13_hv_nmos w=84u l=28u ng=6" in lines
    assert "xxcore_xq1_1 c1 VB ve VSS npn13G2 Nx=1" in lines
    assert sum(line.startswith("xxcore_xq2_") for line in lines) == 32
    assert sum(line.startswith("xxcore_xr1_") for line in lines) == 9


def test_capacitors_kept_and_floating_bodies_dropped():
    netlist, kept, dropped = annotate.annotate(EXTRACTED)
    assert (kept, dropped) == (2, 2)
    assert "Cw0 x xamp_cz 1.25e-14" in netlist
    assert "net_12_1_23_45" not in netlist


def test_unknown_net_fails():
    with pytest.raises(annotate.AnnotateError, match="not in the schematic"):
        annotate.annotate(EXTRACTED.replace("Cw3 VBG VSS", "Cw3 vbg_typo VSS"))


def test_garbled_capacitor_fails():
    with pytest.raises(annotate.AnnotateError, match="not a capacitance"):
        annotate.annotate(EXTRACTED.replace("2.0e-14", "two"))
    with pytest.raises(annotate.AnnotateError, match="cannot read"):
        annotate.annotate(EXTRACTED.replace("Cw3 VBG VSS 2.0e-14", "Cw3 VBG VSS"))


def test_extraction_without_capacitors_fails():
    text = "\n".join(line for line in EXTRACTED.splitlines() if not line.startswith("Cw"))
    with pytest.raises(annotate.AnnotateError, match="no wiring capacitor"):
        annotate.annotate(text)
