"""zebsel model bench reader tests"""

import numpy as np
import pytest

from meas import taps_post
from meas.waveform import WaveformError
from model.run_model import BenchError, read_levels, read_mismatch, read_track

AVDD = 3.3
EDGE = 50e-12
TRACK_HEADER = "time v(vh) v(vin) v(vin_src) v(sample) v(sampleb)"


def write_track(folder, taus, steps=((0.2, 1.0), (1.0, 0.2))):
    """A track record: one settling phase, then a full-scale step before each later phase."""
    windows = ((1e-9, 5e-9), (8e-9, 12e-9), (15e-9, 19e-9))
    time = np.arange(0, 21e-9, 2e-12)
    sample = np.zeros_like(time)
    vin = np.full_like(time, steps[0][0])
    vh = np.full_like(time, steps[0][0])
    for (start, end), (before, final), tau in zip(windows, ((steps[0][0], steps[0][0]), *steps), (1e-12, *taus)):
        # sample ramps around each edge, so its crossings fall exactly on start and end
        rising = np.clip((time - start) / EDGE + 0.5, 0, 1)
        falling = np.clip((end - time) / (EDGE / 0.9) + 0.9, 0, 1)
        inside = (time > start - EDGE) & (time < end + EDGE)
        sample = np.where(inside, AVDD * np.minimum(rising, falling), sample)
        vin = np.where(time >= start - 0.5e-9, final, vin)
        tracking = (time >= start) & (time <= end + EDGE)
        vh = np.where(tracking, final + (before - final) * np.exp(-np.clip(time - start, 0, None) / tau), vh)
        vh = np.where(time > end + EDGE, vh[np.flatnonzero(tracking)[-1]], vh)
    rows = np.column_stack([time, vh, vin, vin, sample, AVDD - sample])
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "track.dat", "w") as stream:
        stream.write(TRACK_HEADER + "\n")
        np.savetxt(stream, rows, fmt="%.9e")
    return windows


def test_track_reads_the_slower_step_in_both_orders(tmp_path):
    slow, fast = 0.8e-9, 0.5e-9
    for name, taus in (("up_slow", (slow, fast)), ("down_slow", (fast, slow))):
        windows = write_track(tmp_path / name, taus)
        tau, window = read_track(tmp_path / name, AVDD)
        print(f"test_run_model: {name}: tau {tau * 1e9:.4f} ns, window {window * 1e9:.3f} ns")
        assert tau == pytest.approx(slow, rel=0.01)
        assert window == pytest.approx(windows[1][1] - windows[1][0], rel=0.01)


def test_track_needs_two_full_scale_steps(tmp_path):
    write_track(tmp_path, (0.5e-9, 0.5e-9), steps=((0.2, 1.0), (1.0, 0.9)))
    with pytest.raises(BenchError, match="1 sample phases"):
        read_track(tmp_path, AVDD)


def test_track_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(WaveformError, match="does not exist"):
        read_track(tmp_path, AVDD)

    (tmp_path / "track.dat").write_text(TRACK_HEADER + "\n0 0.2 0.2 0.2 0\n")
    with pytest.raises(WaveformError, match="columns"):
        read_track(tmp_path, AVDD)

    (tmp_path / "track.dat").write_text(TRACK_HEADER + "\n0 0.2 0.2 x 0 3.3\n")
    with pytest.raises(WaveformError):
        read_track(tmp_path, AVDD)


def test_levels_missing_and_garbled_records_fail(tmp_path):
    levels = [0.247, 0.253]
    with pytest.raises(WaveformError, match="does not exist"):
        read_levels(tmp_path, AVDD, levels)

    header = " ".join(f"v({name})" for name in taps_post.COLUMNS[1:])
    (tmp_path / "taps.dat").write_text(f"time {header}\n" + " ".join(["0"] * (len(taps_post.COLUMNS) - 1)) + "\n")
    with pytest.raises(WaveformError, match="columns"):
        read_levels(tmp_path, AVDD, levels)

    (tmp_path / "taps.dat").write_text("0 1 2\n")
    with pytest.raises(WaveformError, match="vector names"):
        read_levels(tmp_path, AVDD, levels)


def mismatch_log(draws, offset=0.001):
    lines = []
    for draw in range(draws):
        for index in range(6):
            lines.append(f"offset_{6 * draw + index} = {offset * (index + 1) + draw * 1e-4:.6g}")
            lines.append(f"preamp_offset_{6 * draw + index} = {-offset * (index + 1):.6g}")
        for tap in range(1, 16):
            lines.append(f"ladder_{draw}_{tap} = {tap * 1e-5:.6g}")
    return "\n".join(lines) + "\n"


def test_mismatch_reads_every_draw_in_place(tmp_path):
    offsets, preamp, ladder = read_mismatch(mismatch_log(2), tmp_path, 2)
    assert offsets[1][5] == pytest.approx(0.0061)
    assert offsets[0][0] == pytest.approx(0.001)
    assert preamp[1][2] == pytest.approx(-0.003)
    assert ladder[1][14] == pytest.approx(15e-5)


def test_mismatch_missing_and_garbled_lines_fail(tmp_path):
    text = mismatch_log(2)
    with pytest.raises(BenchError, match="offset_11"):
        read_mismatch(text.replace("offset_11 =", "offset_eleven ="), tmp_path, 2)
    with pytest.raises(BenchError, match="not a number"):
        read_mismatch(text.replace("ladder_1_7 = 7e-05", "ladder_1_7 = seven"), tmp_path, 2)
    with pytest.raises(BenchError, match="no line"):
        read_mismatch("", tmp_path, 1)


def test_mismatch_search_at_its_end_fails(tmp_path):
    text = mismatch_log(1).replace("offset_3 = 0.004", "offset_3 = -0.0395")
    with pytest.raises(BenchError, match="end of the"):
        read_mismatch(text, tmp_path, 1)
