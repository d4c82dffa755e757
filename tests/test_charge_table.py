"""zebsel charge per node group tests"""

import numpy as np
import pytest

from listing import write_listing
from meas.charge_table import (DRAIN_FF_PER_UM, GATE_FF_PER_UM2, HOLD, PERIOD, ChargeError, group_charge, main,
                               node_capacitance, read_capacitors, read_figures, upward_travel)
from meas.devices import read_listing

VDD = 3.3
DEVICES = [
    ("xarmc1.xmp5", "sg13_hv_pmos", ("xarmc1.bufp", "xarmc1.latp", "avdd", "avdd"), 1e-6, 0.5e-6),
    ("xarmc1.xmn7", "sg13_hv_nmos", ("xarmc1.bufp", "xarmc1.latp", "0", "0"), 0.5e-6, 0.6e-6),
    ("xarmc1.xmp1", "sg13_hv_pmos", ("xarmc1.dp", "prec1_p", "xarmc1.tail", "avdd"), 24e-6, 1e-6),
]


def pulses(count, high_fraction=0.5, rise=0.1e-9):
    """A node that rises from 0 to VDD and falls back once in every conversion window."""
    times, volts = [0.0], [0.0]
    for conversion in range(count):
        start = conversion * PERIOD + HOLD
        for instant, level in ((start + 1e-9, 0.0), (start + 1e-9 + rise, VDD),
                               (start + high_fraction * PERIOD, VDD), (start + high_fraction * PERIOD + rise, 0.0)):
            times.append(instant)
            volts.append(level)
    times.append(count * PERIOD + 2 * HOLD)
    volts.append(0.0)
    return np.array(times), np.array(volts)


def test_one_rise_per_window():
    print("a full pulse rises by the supply once")
    time, volts = pulses(2)
    assert upward_travel(time, volts, HOLD, HOLD + PERIOD) == pytest.approx(VDD)


def test_falls_do_not_count():
    print("a window that holds only the falling edge draws nothing")
    time = np.array([0.0, 1e-9, 1.1e-9, 5e-9])
    volts = np.array([VDD, VDD, 0.0, 0.0])
    assert upward_travel(time, volts, 0.0, 5e-9) == pytest.approx(0.0)
    assert upward_travel(time, VDD - volts, 0.0, 5e-9) == pytest.approx(VDD)


def test_known_group_charge():
    print("10 fF pulsed once per conversion draws 33 fC, with activity 1")
    time, volts = pulses(4)
    capacitance, swing, activity, charge = group_charge(time, {"a": volts}, {"a": 10.0}, ("a",), range(1, 3))
    assert capacitance == pytest.approx(10.0)
    assert swing == pytest.approx(VDD)
    assert activity == pytest.approx(1.0)
    assert charge == pytest.approx(0.033)


def test_groups_add():
    print("two nodes of 10 and 20 fF pulsed once each draw 99 fC")
    time, volts = pulses(4)
    capacitance, _, _, charge = group_charge(time, {"a": volts, "b": volts}, {"a": 10.0, "b": 20.0}, ("a", "b"),
                                             range(1, 3))
    assert capacitance == pytest.approx(30.0)
    assert charge == pytest.approx(0.099)


def test_capacitance_from_listing(tmp_path):
    print("gate area on the gate node, a held gate on the source, drains by width")
    path = write_listing(tmp_path / "devices.lst", DEVICES)
    with open(path, "a") as handle:
        handle.write("  300 : c.xw_s1.c1 s1 0 c=    1.000000000000000e-14     tc1=    0.0e+00\n")
    capacitance = node_capacitance(read_listing(path), read_capacitors(path))
    latp = GATE_FF_PER_UM2[-1] * 1 * 0.5 + GATE_FF_PER_UM2[1] * 0.5 * 0.6
    assert capacitance["xarmc1.latp"] == pytest.approx(latp)
    assert capacitance["xarmc1.bufp"] == pytest.approx(DRAIN_FF_PER_UM[-1] * 1 + DRAIN_FF_PER_UM[1] * 0.5)
    assert capacitance["xarmc1.tail"] == pytest.approx(GATE_FF_PER_UM2[-1] * 24 + DRAIN_FF_PER_UM[-1] * 24)
    assert "prec1_p" not in capacitance
    assert capacitance["s1"] == pytest.approx(10.0)
    assert "avdd" not in capacitance


def test_missing_node_fails():
    print("a group node that was not saved is an error")
    time, volts = pulses(2)
    with pytest.raises(ChargeError):
        group_charge(time, {"a": volts}, {"a": 10.0, "b": 1.0}, ("a", "b"), range(1, 2))


def test_garbled_figures_fail(tmp_path):
    print("a figures file without figures is an error")
    path = tmp_path / "charge_figures.txt"
    path.write_text("figure value\ncoarse_arm_pc_small_stay one\n")
    with pytest.raises(ChargeError):
        read_figures(path)


def test_missing_folder_fails(tmp_path, capsys):
    print("an empty run folder ends with an error")
    assert main([str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    print("no folder and no SIGNOFF_DIR is an error")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
