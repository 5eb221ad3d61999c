"""Tests of the block currents from VOUT"""

import numpy as np
import pytest

from measure import rawfile, vout_current


def probe_plot(levels, vh=0.2e-6):
    time = np.linspace(0, 10e-6, 10001)
    plot = {"time": time}
    for name, probe in vout_current.PROBES.items():
        plot[probe.format(dut="xdut")] = np.full_like(time, levels.get(name, 0.0))
    plot[vout_current.VH_CURRENT.format(dut="xdut")] = np.full_like(time, vh)
    return plot


def test_each_block_kept_apart():
    levels = {"cmp": 1.3e-6, "ctl": 0.7e-6, "pgd": 0.15e-6, "vdiv": 0.11e-6, "calsw": 0.02e-6, "nbias": 0.01e-6}
    currents = vout_current.block_currents(probe_plot(levels), "xdut", 2e-6, 8e-6)
    for name, value in levels.items():
        assert currents[name] == pytest.approx(value, rel=1e-9)
    assert currents["vh"] == pytest.approx(0.2e-6)
    assert currents["ip"] == pytest.approx(sum(levels.values()) - levels["vdiv"])


def test_window_selects_the_step_in_both_orders():
    plot = probe_plot({})
    time = plot["time"]
    probe = vout_current.PROBES["ctl"].format(dut="xdut")
    plot[probe] = np.where(time < 5e-6, 1e-6, 3e-6)
    assert vout_current.block_currents(plot, "xdut", 1e-6, 4e-6)["ctl"] == pytest.approx(1e-6)
    assert vout_current.block_currents(plot, "xdut", 6e-6, 9e-6)["ctl"] == pytest.approx(3e-6)
    plot[probe] = np.where(time < 5e-6, 3e-6, 1e-6)
    assert vout_current.block_currents(plot, "xdut", 1e-6, 9e-6)["ctl"] == pytest.approx(2e-6, rel=1e-3)


def test_missing_probe_or_empty_window_fails():
    plot = probe_plot({})
    del plot[vout_current.PROBES["pgd"].format(dut="xdut")]
    with pytest.raises(rawfile.RawError):
        vout_current.block_currents(plot, "xdut", 1e-6, 4e-6)
    with pytest.raises(rawfile.RawError):
        vout_current.block_currents(probe_plot({}), "xdut", 4e-6, 4e-6)
