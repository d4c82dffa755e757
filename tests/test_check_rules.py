"""zebsel layout rule script tests"""

import subprocess
import sys

import klayout.db as db

from conftest import ROOT
from postscript import figures

SCRIPT = ROOT / "layout" / "check_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
PSD = (14, 0)
NWELL = (31, 0)
TOPMETAL2 = (134, 0)


def write_gds(path, boxes, name="top"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (left, bottom, right, top) in boxes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    layout.write(str(path))
    return path


def run_rules(path, *arguments):
    command = [sys.executable, str(SCRIPT), str(path), *arguments]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=30)


def counts(tmp_path, boxes):
    result = run_rules(write_gds(tmp_path / "case.gds", boxes))
    assert result.returncode == 0, result.stderr
    return figures(result.stdout)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2, x + 1.2, y + 1.2)),
            (CONT, (x + 0.42, y + 0.42, x + 0.58, y + 0.58)), (METAL1, (x + 0.3, y + 0.3, x + 0.7, y + 0.7))]


def nplus_at(distance):
    return [(ACTIV, (1 + distance, 0, 3 + distance, 1))]


def test_nplus_beyond_tie_reach(tmp_path):
    print("N+ Activ 25 um from the only tie")
    values = counts(tmp_path, tie(0, 0) + nplus_at(25))
    assert values["lu_b_violations"] == 1
    assert values["wide_metal_violations"] == 0


def test_nplus_within_tie_reach(tmp_path):
    print("N+ Activ 15 um from the only tie")
    assert counts(tmp_path, tie(0, 0) + nplus_at(15))["lu_b_violations"] == 0


def test_nplus_inside_nwell(tmp_path):
    print("N+ Activ inside NWell, 25 um from the tie")
    boxes = tie(0, 0) + nplus_at(25) + [(NWELL, (24, -1, 30, 2))]
    assert counts(tmp_path, boxes)["lu_b_violations"] == 0


def test_tie_without_metal(tmp_path):
    print("a P+ Activ without Metal1 is no tie")
    boxes = [box for box in tie(0, 0) if box[0] != METAL1] + nplus_at(15)
    assert counts(tmp_path, boxes)["lu_b_violations"] == 1


def test_nplus_in_placed_cells(tmp_path):
    print("one N+ cell placed 15 um and 25 um from a tie in the top cell")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    child = layout.create_cell("nplus")
    child.shapes(layout.layer(*ACTIV)).insert(db.DBox(0, 0, 2, 1))
    for layer, box in tie(0, 0):
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for x in (16, 26):
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, 0))))
    path = tmp_path / "placed.gds"
    layout.write(str(path))
    result = run_rules(path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lu_b_violations"] == 1
    assert "LU.b N+ area from (26.000, 0.000) to (28.000, 1.000) um" in result.stdout


def test_metal2_wide_beside_narrow(tmp_path):
    print("Metal2 1 um wide beside 0.2 um wide, 0.22 um apart over 5 um")
    values = counts(tmp_path, [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.22, 5, 1.42))])
    assert values["wide_metal_violations"] == 1
    assert values["lu_b_violations"] == 0


def test_metal2_wide_space_met(tmp_path):
    print("Metal2 1 um wide beside 0.2 um wide, 0.30 um apart")
    assert counts(tmp_path, [(METAL2, (0, 0, 5, 1)), (METAL2, (0, 1.3, 5, 1.5))])["wide_metal_violations"] == 0


def test_metal2_both_narrow(tmp_path):
    print("two 0.2 um Metal2 lines 0.22 um apart")
    assert counts(tmp_path, [(METAL2, (0, 0, 5, 0.2)), (METAL2, (0, 0.42, 5, 0.62))])["wide_metal_violations"] == 0


def test_metal2_short_run(tmp_path):
    print("Metal2 wide beside narrow at 0.22 um over a 1 um run")
    assert counts(tmp_path, [(METAL2, (0, 0, 5, 1)), (METAL2, (4, 1.22, 5, 1.42))])["wide_metal_violations"] == 0


def test_metal3_very_wide_pair(tmp_path):
    print("two 12 um Metal3 lines 0.4 um apart over 20 um")
    result = run_rules(write_gds(tmp_path / "case.gds", [(METAL3, (0, 0, 20, 12)), (METAL3, (0, 12.4, 20, 24.4))]))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["wide_metal_violations"] == 1
    assert "M3.f Metal3 gap 0.400 um" in result.stdout


def test_metal1_wide_beside_narrow(tmp_path):
    print("Metal1 1 um wide beside 0.16 um wide, 0.2 um apart over 3 um")
    assert counts(tmp_path, [(METAL1, (0, 0, 3, 1)), (METAL1, (0, 1.2, 3, 1.36))])["wide_metal_violations"] == 1


def test_metal1_gaps_either_side_of_narrow(tmp_path):
    print("a narrow Metal1 line between two wide ones, 0.18 um from each")
    boxes = [(METAL1, (0, 0, 20, 12)), (METAL1, (0, 12.18, 20, 12.34)), (METAL1, (0, 12.52, 20, 30))]
    assert counts(tmp_path, boxes)["wide_metal_violations"] == 2


def test_topmetal2_long_run(tmp_path):
    print("TopMetal2 6 um wide lines 4 um apart over 60 um and over 40 um")
    long_run = [(TOPMETAL2, (0, 0, 60, 6)), (TOPMETAL2, (0, 10, 60, 16))]
    short_run = [(TOPMETAL2, (0, 0, 40, 6)), (TOPMETAL2, (0, 10, 40, 16))]
    assert counts(tmp_path, long_run)["wide_metal_violations"] == 1
    assert counts(tmp_path, short_run)["wide_metal_violations"] == 0


def test_missing_file(tmp_path):
    print("a missing GDS file fails")
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no GDS file" in result.stderr
    assert " = " not in result.stdout


def test_missing_cell(tmp_path):
    print("a missing cell fails")
    result = run_rules(write_gds(tmp_path / "case.gds", tie(0, 0)), "--cell", "absent")
    assert result.returncode != 0
    assert "no cell absent" in result.stderr
    assert " = " not in result.stdout


def test_unreadable_file(tmp_path):
    print("a file that is not GDS fails")
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout\n")
    result = run_rules(path)
    assert result.returncode != 0
    assert "cannot read" in result.stderr
    assert " = " not in result.stdout


def test_netlist_of_the_cell(tmp_path):
    print("a netlist that holds the measured cell is accepted")
    netlist = tmp_path / "top.spice"
    netlist.write_text(".subckt top a b\nX0 a b a a sg13_hv_nmos w=1u l=1u\nCw0 a b 1f\n.ends\n")
    result = run_rules(write_gds(tmp_path / "case.gds", tie(0, 0)), "--netlist", str(netlist))
    assert result.returncode == 0
    assert "holds top with 1 devices" in result.stdout


def test_netlist_of_another_cell(tmp_path):
    print("a netlist of another cell fails")
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\n.ends\n")
    result = run_rules(write_gds(tmp_path / "case.gds", tie(0, 0)), "--netlist", str(netlist))
    assert result.returncode != 0
    assert "no subcircuit top" in result.stderr
    assert " = " not in result.stdout
