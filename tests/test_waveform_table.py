"""read_table with and without a given number of vectors"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from meas.waveform import WaveformError, read_table  # noqa: E402

RECORD = " time v(a) v(b)\n 0 0.1 0.2\n 1e-9 0.3 0.4\n"


def test_header_sets_the_columns(tmp_path):
    print("without a column count the header's three vectors are read")
    path = tmp_path / "record.dat"
    path.write_text(RECORD)
    names, table = read_table(path)
    assert names == ["time", "v(a)", "v(b)"]
    assert table.shape == (2, 3)
    assert table[1, 2] == pytest.approx(0.4)


def test_short_row_fails_without_a_count(tmp_path):
    print("a row with fewer numbers than the header names fails")
    path = tmp_path / "record.dat"
    path.write_text(RECORD + " 2e-9 0.5\n")
    with pytest.raises(WaveformError, match="line 4 has 2 columns, 3 expected"):
        read_table(path)


def test_given_count_still_checks_the_header(tmp_path):
    print("a header that names other than the given count fails")
    path = tmp_path / "record.dat"
    path.write_text(RECORD)
    with pytest.raises(WaveformError, match="names 3 vectors, 4 expected"):
        read_table(path, 4)
