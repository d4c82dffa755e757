"""zebsel power by block tests"""

import pytest

from listing import write_listing
from meas.power_blocks import PowerError, block_of, block_shares, core_block, read_pairs, supply_terminals, write_saves
from meas.devices import read_listing
from postscript import figures, run_script
from conftest import ROOT

SCRIPT = ROOT / "meas" / "power_blocks.py"
AVDD = 3.3
DVDD = 1.2
DEVICES = [
    ("xdut.xcore.xprec0.xmp1", "sg13_hv_pmos", ("xdut.xcore.prec0_p", "xdut.vbp", "avdd", "avdd"), 4e-6, 0.5e-6),
    ("xdut.xcore.xarmf2.xmp1", "sg13_hv_pmos", ("xdut.xcore.xarmf2.arm_p", "xdut.fstrobe_a", "avdd", "avdd"), 2e-6, 0.5e-6),
    ("xdut.xup_sample.xmp1", "sg13_hv_pmos", ("xdut.xup_sample.latchb", "xdut.xup_sample.latch", "avdd", "avdd"), 4e-6, 0.5e-6),
    ("xdut.xcontrol.x1.xp0", "sg13_lv_pmos", ("xdut.xcontrol.n19", "xdut.sample_core", "dvdd", "dvdd"), 1e-6, 0.13e-6),
    ("xdut.xcontrol.x1.xn0", "sg13_lv_nmos", ("xdut.xcontrol.n19", "xdut.sample_core", "0", "0"), 1e-6, 0.13e-6),
    ("xdut.xtrack.xmn", "sg13_hv_nmos", ("avdd", "xdut.sample_a", "xdut.vh", "0"), 20e-6, 0.6e-6),
]

# PSP reports a PMOS current with the sign of an NMOS one, so a PMOS that draws
# current from its supply reports a negative source current; its drain and source
# terminals count by magnitude
AVERAGES = {
    "@n.xdut.xcore.xprec0.xmp1.nsg13_hv_pmos[ise]": -100e-6,
    "@n.xdut.xcore.xprec0.xmp1.nsg13_hv_pmos[ibe]": -1e-6,
    "@n.xdut.xcore.xarmf2.xmp1.nsg13_hv_pmos[ise]": -50e-6,
    "@n.xdut.xcore.xarmf2.xmp1.nsg13_hv_pmos[ibe]": 0.0,
    "@n.xdut.xup_sample.xmp1.nsg13_hv_pmos[ise]": -200e-6,
    "@n.xdut.xup_sample.xmp1.nsg13_hv_pmos[ibe]": 0.0,
    "@n.xdut.xcontrol.x1.xp0.nsg13_lv_pmos[ise]": -20e-6,
    "@n.xdut.xcontrol.x1.xp0.nsg13_lv_pmos[ibe]": 0.0,
    "@n.xdut.xtrack.xmn.nsg13_hv_nmos[ide]": 3e-6,
}


def totals(total):
    return {"avdd_mw": 0.0, "dvdd_mw": 0.0, "bias_mw": 0.05, "ref_mw": 0.3, "total_mw": total}


def known_total():
    return 1e3 * (AVDD * (101e-6 + 50e-6 + 200e-6 + 3e-6) + DVDD * 20e-6) + 0.35


@pytest.fixture
def devices(tmp_path):
    return read_listing(write_listing(tmp_path / "devices.lst", DEVICES))


def test_block_names():
    print("instance paths map to blocks")
    assert block_of("xdut.xcore.xprec2.xmn1") == "preamp"
    assert block_of("xdut.xcore.xpref3.xmp1") == "preamp"
    assert block_of("xdut.xcore.xarmc0.xmn1") == "latch"
    assert block_of("xdut.xsr_f1.xmp3") == "latch"
    assert block_of("xdut.xcore.xladder.xr1") == "ladder"
    assert block_of("xdut.xinv_cstrobe.xp0") == "upshift"
    assert block_of("xdut.xselect.xdone.xmn1") == "select"
    assert block_of("xdut.xbuf_f2.x1") == "downshift"
    assert block_of("xdut.xcore.xextra.xmn1") == "other"
    assert block_of("xdut.xsrc.xm1") == "other"
    assert block_of("xdut.xprecharge.xm1") == "other"


def test_supply_terminals_only(devices):
    print("only terminals on a supply are saved")
    found = {vector for *_, vector in supply_terminals(devices, ("avdd", "dvdd"))}
    assert found == set(AVERAGES)


def test_known_shares(devices):
    print("shares from known currents, with the feeds added to ladder and bias")
    shares = block_shares(devices, AVERAGES, totals(known_total()), {"avdd": AVDD, "dvdd": DVDD})
    assert shares["preamp"] == pytest.approx(1e3 * AVDD * 101e-6)
    assert shares["latch"] == pytest.approx(1e3 * AVDD * 50e-6)
    assert shares["upshift"] == pytest.approx(1e3 * AVDD * 200e-6)
    assert shares["logic"] == pytest.approx(1e3 * DVDD * 20e-6)
    assert shares["track"] == pytest.approx(1e3 * AVDD * 3e-6)
    assert shares["ladder"] == pytest.approx(0.3)
    assert shares["bias"] == pytest.approx(0.05)
    assert shares["unaccounted"] == pytest.approx(0.0, abs=1e-12)


def test_exchanged_drain_and_source(tmp_path):
    print("a PMOS listed with its drain on the supply draws the same share")
    exchanged = [(name, model, (nodes[2], nodes[1], nodes[0], nodes[3]), width, length)
                 for name, model, nodes, width, length in DEVICES[:1]]
    devices = read_listing(write_listing(tmp_path / "exchanged.lst", exchanged))
    averages = {"@n.xdut.xcore.xprec0.xmp1.nsg13_hv_pmos[ide]": 100e-6,
                "@n.xdut.xcore.xprec0.xmp1.nsg13_hv_pmos[ibe]": -1e-6}
    shares = block_shares(devices, averages, totals(1.0), {"avdd": AVDD, "dvdd": DVDD})
    assert shares["preamp"] == pytest.approx(1e3 * AVDD * 101e-6)


def test_extracted_core_devices():
    print("devices of the flat extracted core map to blocks by their nets")
    assert core_block(("xdut.xcore.xarmc0_latn", "xdut.xcore.xarmc0_latp", "avdd", "avdd")) == "latch"
    assert core_block(("xdut.r0", "xdut.rb0", "avdd", "avdd")) == "latch"
    assert core_block(("xdut.xcore.xarmf1_dp", "xdut.xcore.pref1_p", "xdut.xcore.xarmf1_tail", "avdd")) == "latch"
    assert core_block(("avdd", "xdut.vbp", "xdut.xcore.xprec0_tail", "avdd")) == "preamp"
    assert core_block(("xdut.xcore.prec2_p", "xdut.sample_a", "xdut.xcore.prec2_n", "0")) == "preamp"
    assert core_block(("xdut.xcore.net_12", "xdut.vbp", "avdd", "avdd")) == "other"


def test_missing_average_fails(devices):
    print("a supply terminal without an average fails")
    partial = dict(AVERAGES)
    del partial["@n.xdut.xup_sample.xmp1.nsg13_hv_pmos[ise]"]
    with pytest.raises(PowerError, match="no average"):
        block_shares(devices, partial, totals(known_total()), {"avdd": AVDD, "dvdd": DVDD})


def test_saves_cover_every_terminal(tmp_path, devices):
    print("the generated commands save and average every supply terminal")
    write_saves(tmp_path / "devices.lst", tmp_path, ("avdd", "dvdd"))
    saves = (tmp_path / "supply_saves.spiceinit").read_text()
    averages = (tmp_path / "supply_averages.spiceinit").read_text()
    for vector in AVERAGES:
        assert saves.count(vector) == 1
        assert f"avg {vector} from=$&tstart to=$&tstop" in averages
    assert saves.count("set supply_currents_") == 6


def write_run(folder, averages, total):
    write_listing(folder / "devices.lst", DEVICES)
    with open(folder / "supply_currents.txt", "w") as handle:
        handle.write("vector average\n")
        for name, value in averages.items():
            handle.write(f"{name} {value:.6E}\n")
    with open(folder / "supply_totals.txt", "w") as handle:
        handle.write("figure value\n")
        for name, value in totals(total).items():
            handle.write(f"{name} {value}\n")


def test_report_prints_shares(tmp_path):
    print("the post script prints each share and passes a matching total")
    write_run(tmp_path, AVERAGES, known_total())
    result = run_script(SCRIPT, tmp_path, ["report"], AVDD, DVDD)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["block_upshift_mw"] == pytest.approx(0.66, abs=1e-4)
    assert values["block_logic_mw"] == pytest.approx(0.024, abs=1e-4)


def test_report_fails_on_doubled_total(tmp_path):
    print("a total twice the blocks' sum fails")
    write_run(tmp_path, AVERAGES, 2 * known_total())
    result = run_script(SCRIPT, tmp_path, ["report"], AVDD, DVDD)
    assert result.returncode != 0
    assert "apart" in result.stderr


def test_report_fails_on_garbled_average(tmp_path):
    print("a garbled average line fails")
    write_run(tmp_path, AVERAGES, known_total())
    with open(tmp_path / "supply_currents.txt", "a") as handle:
        handle.write("@n.xdut.xbias.xmp1.nsg13_hv_pmos[ise] $&supply_current_9\n")
    result = run_script(SCRIPT, tmp_path, ["report"], AVDD, DVDD)
    assert result.returncode != 0
    assert "not a number" in result.stderr


def test_report_fails_without_listing(tmp_path):
    print("a missing listing fails")
    write_run(tmp_path, AVERAGES, known_total())
    (tmp_path / "devices.lst").unlink()
    result = run_script(SCRIPT, tmp_path, ["report"], AVDD, DVDD)
    assert result.returncode != 0
    assert "cannot be read" in result.stderr


def test_pairs_reject_repeats(tmp_path):
    print("a vector averaged twice fails")
    path = tmp_path / "pairs.txt"
    path.write_text("vector average\na 1\na 2\n")
    with pytest.raises(PowerError, match="twice"):
        read_pairs(path, "vector")
