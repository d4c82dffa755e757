"""zebsel hv device voltage tests"""

import pytest

from listing import write_listing
from meas.hv_stress import MAXIMA, SAVES, StressError, read_maxima, write_commands
from postscript import figures, run_script
from conftest import ROOT

SCRIPT = ROOT / "meas" / "hv_stress.py"
DEVICES = [
    ("xdut.xup_sample.xmp1", "sg13_hv_pmos", ("xdut.latchb", "xdut.latch", "avdd", "avdd"), 4e-6, 0.4e-6),
    ("xdut.xtrack.xmn", "sg13_hv_nmos", ("vin", "xdut.sample_a", "xdut.vh", "0"), 20e-6, 0.5e-6),
    ("xdut.xbias.xmn1", "sg13_hv_nmos", ("ibias", "ibias", "0", "0"), 4e-6, 2e-6),
    ("xdut.xcontrol.x1.xn0", "sg13_lv_nmos", ("n19", "a", "0", "0"), 1e-6, 0.13e-6),
]


def write_run(folder, rows):
    write_listing(folder / "devices.lst", DEVICES)
    with open(folder / "hv_stress.txt", "w") as handle:
        handle.write("device gs ds gd\n")
        for name, values in rows.items():
            handle.write(f"n.{name} {' '.join(str(value) for value in values)}\n")


def test_count_short_overstressed(tmp_path):
    print("two short devices, one above 3.3 V by VGD alone, one below")
    rows = {"xdut.xup_sample.xmp1.nsg13_hv_pmos": (1.0, 2.0, 3.6),
            "xdut.xtrack.xmn.nsg13_hv_nmos": (3.2, 3.3, 0.1),
            "xdut.xbias.xmn1.nsg13_hv_nmos": (3.6, 3.6, 0.0)}
    write_run(tmp_path, rows)
    result = run_script(SCRIPT, tmp_path, ["report"], 3.6, 1.32)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overstressed_short"] == 1
    assert "xdut.xup_sample.xmp1" in result.stdout


@pytest.mark.parametrize("order", [(3.4, 0.2), (0.2, 3.4)])
def test_worst_pair_in_either_order(tmp_path, order):
    print(f"the worst of VGS and VDS counts in the order {order}")
    rows = {"xdut.xup_sample.xmp1.nsg13_hv_pmos": (*order, 0.0),
            "xdut.xtrack.xmn.nsg13_hv_nmos": (1.0, 1.0, 1.0),
            "xdut.xbias.xmn1.nsg13_hv_nmos": (1.0, 1.0, 1.0)}
    write_run(tmp_path, rows)
    result = run_script(SCRIPT, tmp_path, ["report"], 3.6, 1.32)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overstressed_short"] == 1


def test_missing_device_fails(tmp_path):
    print("an hv device without voltages fails")
    write_run(tmp_path, {"xdut.xup_sample.xmp1.nsg13_hv_pmos": (1.0, 1.0, 1.0)})
    result = run_script(SCRIPT, tmp_path, ["report"], 3.6, 1.32)
    assert result.returncode != 0
    assert "no voltages" in result.stderr


def test_garbled_value_fails(tmp_path):
    print("a value that ngspice left unexpanded fails")
    path = tmp_path / "hv_stress.txt"
    path.write_text("device gs ds gd\nn.xdut.xtrack.xmn.nsg13_hv_nmos 1.0 $&stress_1_ds 0.5\n")
    with pytest.raises(StressError, match="not a number"):
        read_maxima(path)


def test_commands_skip_lv_devices(tmp_path, monkeypatch):
    print("the commands cover the hv devices and their nodes only")
    write_listing(tmp_path / "devices.lst", DEVICES)
    write_commands(tmp_path / "devices.lst", tmp_path)
    maxima = (tmp_path / MAXIMA).read_text()
    saves = (tmp_path / SAVES).read_text()
    assert maxima.count("vecmax") == 9
    assert "xcontrol" not in maxima and "n19" not in saves
    assert "abs(v(xdut.sample_a) - v(xdut.vh))" in maxima
    assert "abs(v(ibias) - 0)" in maxima
