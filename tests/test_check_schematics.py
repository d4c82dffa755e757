"""zebsel schematic check tests"""

import importlib.util

import pytest

from conftest import ROOT

SPEC = importlib.util.spec_from_file_location("check_schematics", ROOT / "cells" / "check_schematics.py")
check_schematics = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(check_schematics)

CORE = """** sch_path: cells/zebsel_core.sch
.subckt zebsel_core vh t4 outp avdd avss
*.PININFO vh:I t4:B
*+ outp:O avdd:B avss:B
xprec0 vh t4 outp outn avss avss avdd avdd avss zebsel_preamp
.ends

** sch_path: cells/zebsel_preamp.sch
.subckt zebsel_preamp inp inn outp outn eq eqb vbp avdd avss
*.PININFO inp:I inn:I outp:O outn:O eq:I eqb:I vbp:I avdd:B avss:B
XMP0 tail vbp avdd avdd sg13_hv_pmos w=24u l=2u ng=8 m=1
.ends
"""


def test_pin_list_continuation(tmp_path):
    print("a pin list that xschem continues on a second line is read whole")
    path = tmp_path / "zebsel_core.spice"
    path.write_text(CORE)
    _, pininfo, _ = check_schematics.read_netlist(path, "zebsel_core")
    assert pininfo == sorted(["vh:I", "t4:B", "outp:O", "avdd:B", "avss:B"])


def test_drawn_leaf_cells_are_skipped(tmp_path):
    print("the drawn cells below a hierarchical cell are left to their own check")
    path = tmp_path / "zebsel_core.spice"
    path.write_text(CORE)
    header, _, devices = check_schematics.read_netlist(path, "zebsel_core")
    assert header == ".subckt zebsel_core vh t4 outp avdd avss"
    assert devices == ["xprec0 vh t4 outp outn avss avss avdd avdd avss zebsel_preamp"]


def test_unknown_second_subcircuit_fails(tmp_path):
    print("a second subcircuit with no drawn cell behind it fails")
    path = tmp_path / "zebsel_core.spice"
    path.write_text(CORE.replace("zebsel_preamp", "zebsel_spare"))
    with pytest.raises(SystemExit):
        check_schematics.read_netlist(path, "zebsel_core")
