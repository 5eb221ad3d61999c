"""Tests of the readers behind the datasheet plots"""

import numpy as np
import pytest

from measure import plot_burst, plot_offset, top


def offset_csv(path, extra="", corners=plot_offset.CORNERS):
    lines = ["row,where,value,unit,netlist"]
    for corner in corners:
        for sample in (1, 2):
            lines.append(f"offset_untrimmed,{corner} sample {sample},{10 * sample},mV,schematic")
            lines.append(f"offset_trimmed,{corner} sample {sample},{0.5 * sample},mV,schematic")
    lines.append("pg_trip,tt,1.26,V,schematic")
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def test_read_offsets_by_corner_and_sample(tmp_path):
    print("reading a small values.csv")
    offsets = plot_offset.read_offsets(offset_csv(tmp_path / "values.csv"))
    assert offsets["offset_untrimmed"]["ss_cold"] == {1: 10.0, 2: 20.0}
    assert offsets["offset_trimmed"]["ff_hot"] == {1: 0.5, 2: 1.0}


def test_read_offsets_rejects_garbled_or_missing(tmp_path):
    print("reading a garbled value, a missing corner and a missing file")
    with pytest.raises(plot_offset.OffsetError):
        plot_offset.read_offsets(offset_csv(tmp_path / "garbled.csv", "offset_trimmed,tt sample 3,1.2.3,mV,schematic\n"))
    with pytest.raises(plot_offset.OffsetError):
        plot_offset.read_offsets(offset_csv(tmp_path / "short.csv", corners=("tt", "ff_hot")))
    with pytest.raises(plot_offset.OffsetError):
        plot_offset.read_offsets(tmp_path / "none.csv")


def burst_run(pulses):
    """Regulated VOUT, DONE high from 1 us, and FG pulses from NEG at the given times."""
    time = np.arange(0, 20e-6, 1e-9)
    vout = np.where(time < 2e-6, time / 2e-6 * 1.45, 1.48)
    done = np.where(time > 1e-6, 1.5, 0.0)
    gate = np.full_like(time, -0.5)
    for start, width in pulses:
        gate[(time >= start) & (time < start + width)] = 0.9
    return time, vout, done, gate


def test_burst_window_covers_whole_periods():
    print("finding three burst periods after regulation")
    pulses = [(1.5e-6, 125e-9), (4e-6, 125e-9), (7e-6, 125e-9), (10e-6, 125e-9), (13e-6, 125e-9)]
    time, vout, done, gate = burst_run(pulses)
    t_reg, start, end, found = plot_burst.burst_window(time, vout, done, gate, periods=3)
    assert t_reg == pytest.approx(1.40 / 1.45 * 2e-6, abs=2e-9)
    assert len(found) == 4
    assert found[0][0] == pytest.approx(4e-6, abs=2e-9)
    assert start == pytest.approx(4e-6 - plot_burst.LEAD, abs=2e-9)
    assert end == pytest.approx(13e-6 + 125e-9 + plot_burst.TAIL, abs=2e-9)


def test_burst_window_fails_without_bursts():
    print("checking a run with one burst after regulation and one that never regulates")
    time, vout, done, gate = burst_run([(4e-6, 125e-9)])
    with pytest.raises(plot_burst.BurstError):
        plot_burst.burst_window(time, vout, done, gate)
    with pytest.raises(top.MeasureError):
        plot_burst.burst_window(time, vout, np.zeros_like(time), gate)
