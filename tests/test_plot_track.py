"""zebsel track plot tests"""

import numpy as np

from postscript import run_script, write_table
from conftest import ROOT

SCRIPT = ROOT / "meas" / "plot_track.py"
AVDD = 3.3
DVDD = 1.2
HEADER = "time v(vh) v(vin) v(vin_src) v(sample) v(sampleb)"
GRID = np.arange(0, 32.5e-9, 10e-12)


def write_record(path, falls=(4.6e-9, 17.1e-9, 29.6e-9)):
    sample = np.full_like(GRID, AVDD)
    for fall in falls:
        rise = fall + 8.3e-9
        edge = np.clip((GRID - fall) / 100e-12, 0, 1) - np.clip((GRID - rise) / 100e-12, 0, 1)
        sample -= AVDD * edge
    vin = np.where((GRID > 12.5e-9) & (GRID < 25e-9), 1.0, 0.2)
    columns = [GRID, vin - 2e-3, vin, vin, sample, AVDD - sample]
    return write_table(path, HEADER, columns)


def test_plots_both_edges(tmp_path):
    print("a record with three sample phases gives a PNG")
    record = write_record(tmp_path / "track.dat")
    output = tmp_path / "edges.png"
    result = run_script(SCRIPT, tmp_path, [f"tt={record}", "--output", str(output)], AVDD, DVDD)
    assert result.returncode == 0, result.stderr
    assert output.stat().st_size > 10000
    assert "has 3250 rows" in result.stdout


def test_too_few_phases_fail(tmp_path):
    print("a record with two sample falls is refused")
    record = write_record(tmp_path / "track.dat", falls=(4.6e-9, 17.1e-9))
    output = tmp_path / "edges.png"
    result = run_script(SCRIPT, tmp_path, [f"tt={record}", "--output", str(output)], AVDD, DVDD)
    assert result.returncode == 1
    assert "sample falls 2 times" in result.stderr
    assert not output.exists()


def test_wrong_columns_fail(tmp_path):
    print("a record without sampleb is refused")
    path = tmp_path / "track.dat"
    write_table(path, "time v(vh) v(vin) v(vin_src) v(sample) v(other)", [GRID] * 6)
    result = run_script(SCRIPT, tmp_path, [f"tt={path}", "--output", str(tmp_path / "edges.png")], AVDD, DVDD)
    assert result.returncode == 1
    assert "expected time v(vh)" in result.stderr


def test_missing_record_fails(tmp_path):
    print("a missing record is an error, not an empty plot")
    result = run_script(SCRIPT, tmp_path, [f"tt={tmp_path / 'none.dat'}", "--output", str(tmp_path / "edges.png")], AVDD, DVDD)
    assert result.returncode == 1
    assert "does not exist" in result.stderr


def test_unlabelled_record_fails(tmp_path):
    print("a record given without a label is refused")
    record = write_record(tmp_path / "track.dat")
    result = run_script(SCRIPT, tmp_path, [str(record), "--output", str(tmp_path / "edges.png")], AVDD, DVDD)
    assert result.returncode == 1
    assert "not LABEL=PATH" in result.stderr
