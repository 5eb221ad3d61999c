"""Tests of the burst restart measurement"""

import numpy as np
import pytest

from measure import osc_restart, rawfile, top

STEP = 50e-12
ENABLES = (0.5e-6, 1.5e-6)


def plot(growths=(10e-9, 30e-9), frequency=150e6, length=22e-6, ratios=(2.3, 2.3)):
    time = np.concatenate([np.arange(0, 2.2e-6, STEP), np.arange(2.2e-6, length, 10e-9)])
    clock = np.where((time % 250e-9) < 125e-9, 1.5, 0.0)
    gate = np.full_like(time, -0.2)
    amplitude = np.zeros_like(time)
    secondary = np.zeros_like(time)
    running = np.zeros(time.shape, bool)
    for enable, growth, ratio in zip(ENABLES, growths, ratios):
        inside = (time >= enable + 2e-9) & (time < enable + 125e-9)
        gate[inside] = 1.0
        running |= inside
        amplitude[inside] = 0.25 * (1 - np.exp(-(time[inside] - enable) / growth))
        secondary[inside] = ratio * amplitude[inside]
    return {
        "time": time,
        "v(dp)": 0.3 + amplitude * np.sin(2 * np.pi * frequency * time),
        "v(sp)": -0.1 + secondary * np.sin(2 * np.pi * frequency * time),
        "v(sn)": -0.1 - secondary * np.sin(2 * np.pi * frequency * time),
        "v(vin)": np.full_like(time, 0.3),
        "v(fgb)": gate,
        "v(ckin)": clock,
        "v(neg)": np.where(time < 1.7e-6, -0.3, -0.2),
        "v(vout)": np.full_like(time, 1.5),
        "i(vin)": np.where(running, -10e-3, -2e-6),
        "i(vpump)": np.where(running, -300e-6, 0.0),
        "i(vctl)": np.where(time > 11e-6, 2e-7, 0.0),
        "v(fgs)": np.where(time < 1.7e-6, -0.3, -0.2),
        osc_restart.FOOTER_DRIVER: np.where(running, 1e-5, 0.0),
    }


def test_figures_of_a_known_burst_train():
    print("checking two bursts with known currents")
    figures = osc_restart.measure(plot())
    # the settled value is taken late in the burst, about 97% of the final swing
    assert 58 < figures["t90_ns"] < 72
    assert abs(figures["i_on_ua"] - 300) < 5
    assert abs(figures["p_on_uw"] - 3000) < 50
    assert abs(figures["q_burst_nc"] - 0.0369) < 0.001
    assert abs(figures["e_per_c_v"] - 10) < 0.3
    assert abs(figures["i_stop_ua"] - 2) < 0.1
    assert abs(figures["neg_v"] + 0.2) < 0.001
    assert abs(figures["neg_refresh_v"] + 0.3) < 0.001
    assert abs(figures["freq_mhz"] - 150) < 2
    assert abs(figures["sec_peak_v"] - 0.575) < 0.01
    assert abs(figures["fgs_stop_v"] + 0.2) < 0.001
    assert abs(figures["i_ctl_ua"] - 0.2) < 0.01
    # 10 uA for the 123 ns of each burst inside its clock period
    assert abs(figures["fgb_charge_pc"] - 1.23) < 0.02


def test_free_run_is_not_a_burst():
    print("checking that a 300 ns free run before the bursts is skipped")
    data = plot()
    free = (data["time"] >= 2e-9) & (data["time"] < 302e-9)
    data["v(fgb)"][free] = 1.0
    data["i(vpump)"][free] = -1e-3
    figures = osc_restart.measure(data)
    assert abs(figures["i_on_ua"] - 300) < 5
    assert abs(figures["q_burst_nc"] - 0.0369) < 0.001


def test_worst_burst_is_taken_in_either_order():
    print("checking the slower burst wins, first or second")
    first = osc_restart.measure(plot(growths=(30e-9, 10e-9)))["t90_ns"]
    second = osc_restart.measure(plot(growths=(10e-9, 30e-9)))["t90_ns"]
    assert first > 60 and second > 60
    assert abs(first - second) < 3


def test_largest_secondary_is_taken_in_either_order():
    print("checking that the larger secondary peak wins in both orders")
    first = osc_restart.measure(plot(ratios=(3.0, 2.0)))["sec_peak_v"]
    second = osc_restart.measure(plot(ratios=(2.0, 3.0)))["sec_peak_v"]
    # the slower burst reaches 98% of its final swing
    assert abs(first - 0.75) < 0.02
    assert abs(second - 0.75) < 0.02


def test_missing_secondary_fails():
    print("checking that a run without the secondaries fails")
    data = plot()
    del data["v(sn)"]
    with pytest.raises(KeyError):
        osc_restart.measure(data)


def test_control_current_lowers_net_charge():
    print("checking that charge drawn by the control raises the energy per coulomb")
    data = plot()
    data["i(vctl)"] = np.where(data["v(fgb)"] > 0, 150e-6, 0.0)
    assert osc_restart.measure(data)["e_per_c_v"] > 19


def test_single_burst_fails():
    print("checking that one burst is not enough")
    data = plot()
    data["v(fgb)"][data["time"] > 1e-6] = -0.2
    with pytest.raises(osc_restart.MeasureError):
        osc_restart.measure(data)


def test_stop_current_at_the_end_of_the_gap():
    print("checking that the stopped current is the one 20 us after the last burst")
    data = plot()
    late = data["time"] > 20.5e-6
    data["i(vin)"][late & (data["time"] < 21.8e-6)] = -5e-6
    assert abs(osc_restart.measure(data)["i_stop_ua"] - 5) < 0.1


def test_reverse_stop_current_counts():
    print("checking that a current back into the input counts as a stopped current")
    data = plot()
    late = data["time"] > 20.5e-6
    data["i(vin)"][late & (data["time"] < 21.8e-6)] = 4e-6
    assert abs(osc_restart.measure(data)["i_stop_ua"] - 4) < 0.1


def test_short_gap_fails():
    print("checking that a run shorter than the gap fails")
    data = plot(length=15e-6)
    with pytest.raises(osc_restart.MeasureError):
        osc_restart.measure(data)


def test_burst_inside_the_gap_fails():
    print("checking that a footer gate pulse inside the gap fails")
    data = plot()
    data["v(fgb)"][(data["time"] > 10e-6) & (data["time"] < 10.2e-6)] = 1.0
    with pytest.raises(osc_restart.MeasureError):
        osc_restart.measure(data)


def test_missing_vector_fails():
    print("checking a raw file without the gate voltage")
    data = plot()
    del data["v(fgb)"]
    with pytest.raises(KeyError):
        osc_restart.measure(data)


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing raw file")
    assert osc_restart.main(str(tmp_path / "none.raw")) != 0
    assert "t90_ns" not in capsys.readouterr().out


def write_netlist(folder, first, second):
    (folder / "cells.spice").write_text(
        ".subckt cell d g s b\n"
        "XM1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=1\n"
        ".ends cell\n")
    (folder / "run.sp").write_text(
        "stress bench\n"
        f"x1 {first} 0 cell\n"
        f"x2 {second} 0 cell\n"
        ".control\ntran 1n 1u\n.endc\n.end\n")


def stress_plot():
    time = np.linspace(0, 1e-6, 101)
    return {
        "time": time,
        "v(high)": np.full_like(time, 1.5),
        "v(low)": -0.25 * np.sin(2 * np.pi * 5e6 * time),
        "v(mid)": np.full_like(time, 0.6),
    }


def test_stress_takes_the_worst_device_in_either_order(tmp_path):
    print("checking that the pair across 1.75 V is found, listed first or second")
    for first, second, name in (("high low mid", "mid 0 mid", "x1"), ("mid 0 mid", "high low mid", "x2")):
        write_netlist(tmp_path, first, second)
        peak, where = osc_restart.stress(stress_plot(), str(tmp_path))
        assert abs(peak - 1.75) < 0.01
        assert where.startswith(f"{name}.xm1 ") and "high-low" in where


def test_stress_without_netlist_fails(tmp_path):
    print("checking a run folder with no netlist")
    with pytest.raises(top.MeasureError):
        osc_restart.stress(stress_plot(), str(tmp_path))


def test_stress_with_unsaved_net_fails(tmp_path):
    print("checking a device net missing from the raw file")
    write_netlist(tmp_path, "high other mid", "mid 0 mid")
    with pytest.raises(rawfile.RawError):
        osc_restart.stress(stress_plot(), str(tmp_path))


FOOTER_LINE = "sky130_fd_pr__nfet_01v8_lvt L=0.15 W=480 nf=48 ad=1 as=1"


def footer_netlist(copy="L=0.15 W=480 nf=48"):
    return (".subckt osc vin dp dn fgs fgb pg vss\n"
            f"XM11 cs fgb vss vss {FOOTER_LINE}\n"
            ".ends\n"
            f"xfooter_on footer_on footer_gate 0 0 sky130_fd_pr__nfet_01v8_lvt {copy}\n"
            f"xfooter_off footer_off 0 0 0 sky130_fd_pr__nfet_01v8_lvt {copy}\n")


def operating_plot():
    return {
        "v(footer_on)": np.array([0.02]),
        "i(vfooter_on)": np.array([-0.01]),
        "i(vfooter_off)": np.array([-3e-8]),
    }


def test_footer_figures_from_the_copies():
    print("checking the on-resistance and off current of the footer copies")
    figures = osc_restart.footer_figures(operating_plot(), footer_netlist())
    assert abs(figures["fgb_ron_ohm"] - 2.0) < 1e-6
    assert abs(figures["fgb_off_ua"] - 0.03) < 1e-6


def test_footer_copy_of_another_size_fails():
    print("checking that a copy unlike M11 of osc fails")
    with pytest.raises(osc_restart.MeasureError):
        osc_restart.footer_figures(operating_plot(), footer_netlist("L=0.15 W=240 nf=24"))


def test_missing_footer_copy_fails():
    print("checking a netlist without the footer copies")
    text = footer_netlist().split("xfooter_on")[0]
    with pytest.raises(osc_restart.MeasureError):
        osc_restart.footer_figures(operating_plot(), text)
