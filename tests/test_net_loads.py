"""zebsel latch wiring load tests"""

import pytest

from layout.net_loads import LoadError, main, wire_loads

NETLIST = """* extracted
.subckt other a b
C1 a b 1p
.ends other
.subckt zebsel_core s0 r0 fs0 avdd avss
X1 xarmc0_latp xarmc0_latn avss avss sg13_hv_nmos w=4u l=0.6u
C1 xarmc0_latp avss {first}
C2 xarmc0_latp xarmc0_latn 2f
C3 xarmc0_latn avss {second}
C4 s0 avss 3e-15
C5 fs0 avdd 4.5f
c6 r0 xarmc0_latn 1f
.ends zebsel_core
"""


def run(tmp_path, capsys, first="10f", second="6f", text=NETLIST):
    path = tmp_path / "core.spice"
    path.write_text(text.format(first=first, second=second))
    status = main([str(path)])
    captured = capsys.readouterr()
    figures = dict(line.split(" = ") for line in captured.out.splitlines())
    return status, {name: float(number) for name, number in figures.items()}, captured.err


def test_known_loads(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(NETLIST.format(first="10f", second="6f"))
    loads = wire_loads(path, "zebsel_core")
    assert loads["xarmc0_latp"] == pytest.approx(12e-15)
    assert loads["xarmc0_latn"] == pytest.approx(9e-15)
    assert "a" not in loads


def test_worst_node_in_both_orders(tmp_path, capsys):
    for first, second, largest in (("10f", "6f", 12.0), ("4f", "13f", 16.0)):
        status, figures, _ = run(tmp_path, capsys, first, second)
        assert status == 0
        assert figures["latch_node_wire_ff"] == pytest.approx(largest)
        assert figures["latch_output_wire_ff"] == pytest.approx(4.5)


def test_missing_and_garbled_netlists_fail(tmp_path, capsys):
    assert main([str(tmp_path / "absent.spice")]) == 1
    status, _, error = run(tmp_path, capsys, first="ten")
    assert status == 1
    status, _, error = run(tmp_path, capsys, text=NETLIST.replace("zebsel_core", "zebsel_other"))
    assert status == 1
    with pytest.raises(LoadError, match="no extracted capacitance"):
        path = tmp_path / "bare.spice"
        path.write_text(".subckt zebsel_core a\nX1 a a a a sg13_hv_nmos\n.ends\n")
        wire_loads(path, "zebsel_core")


def test_netlist_without_latch_nodes_fails(tmp_path, capsys):
    status, _, error = run(tmp_path, capsys, text=NETLIST.replace("xarmc0_", "node_"))
    assert status == 1
    assert "no latch node" in error
