"""Tests of the whole-circuit measurements"""

import numpy as np
import pytest

from measure import rawfile, spicenet, top


def ramp_and_hold(final=1.5):
    time = np.linspace(0, 20e-6, 20001)
    vout = np.minimum(time / 8e-6 * final, final)
    return time, vout


def test_regulation_time_known():
    time, vout = ramp_and_hold()
    done = np.where(time > 10e-6, 1.7, 0.0)
    # vout enters the band at 1.40 V, 7.4667 us; done rises later and sets the time
    assert top.regulation_time(time, vout, done) == pytest.approx(10e-6, abs=2e-9)
    done = np.where(time > 2e-6, 1.7, 0.0)
    assert top.regulation_time(time, vout, done) == pytest.approx(1.40 / 1.5 * 8e-6, abs=2e-9)


def test_regulation_time_late_excursion():
    time, vout = ramp_and_hold()
    vout = vout.copy()
    vout[(time > 12e-6) & (time < 12.5e-6)] = 1.75
    done = np.where(time > 2e-6, 1.7, 0.0)
    assert top.regulation_time(time, vout, done) == pytest.approx(12.5e-6, abs=2e-9)


def test_regulation_time_fails_without_done_or_band():
    time, vout = ramp_and_hold()
    with pytest.raises(top.MeasureError):
        top.regulation_time(time, vout, np.zeros_like(time))
    with pytest.raises(top.MeasureError):
        top.regulation_time(time, vout * 2, np.full_like(time, 1.7))


def test_bursts_counted_and_merged():
    time = np.arange(0, 3e-6, 0.1e-9)
    tank = np.sin(2 * np.pi * 140e6 * time) * 0.3
    gate = ((time > 0.5e-6) & (time < 0.625e-6)) | ((time > 1.5e-6) & (time < 1.6e-6))
    found = top.bursts(time, tank * gate)
    assert len(found) == 2
    assert found[0][0] == pytest.approx(0.5e-6, abs=5e-9)
    assert found[1][1] == pytest.approx(1.6e-6, abs=5e-9)


def test_window_stats_in_both_orders():
    time = np.linspace(0, 1, 11)
    rising = np.linspace(1.0, 2.0, 11)
    assert top.window_stats(time, rising, 0.5) == pytest.approx((1.5, 2.0, 1.75))
    assert top.window_stats(time, rising[::-1], 0.5) == pytest.approx((1.0, 1.5, 1.25))


def test_average_power_half_duty():
    time = np.linspace(0, 1e-6, 100001)
    current = np.where((time % 0.25e-6) < 0.125e-6, 2e-3, 0.0)
    power = top.average_power(time, np.full_like(time, 0.3), current, 0, 0.75e-6)
    assert power == pytest.approx(0.3e-3, rel=1e-2)


NETLIST = """
* test
.subckt inner a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1
xc1 a vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1 m=1
.ends
.subckt outer p q vss
x1 p mid vss inner
x2 mid q vss inner
.ends
xdut in out 0 outer
vsrc in 0 1
"""


def test_kit_devices_flattened():
    devices = spicenet.kit_devices(NETLIST)
    names = {name: nets for name, model, nets in devices}
    assert set(names) == {"xdut.x1.xm1", "xdut.x1.xc1", "xdut.x2.xm1", "xdut.x2.xc1"}
    assert names["xdut.x1.xm1"] == ["in", "xdut.mid", "0", "0"]
    assert names["xdut.x2.xm1"] == ["xdut.mid", "out", "0", "0"]


def test_pair_stress_picks_worst_in_both_orders():
    devices = spicenet.kit_devices(NETLIST)
    time = np.linspace(0, 1, 5)
    for low, high in ((0.5, 1.9), (1.9, 0.5)):
        plot = {"time": time, "v(in)": np.full(5, low), "v(xdut.mid)": np.zeros(5), "v(out)": np.full(5, high)}
        worst, where = top.pair_stress(plot, devices)
        assert worst == pytest.approx(1.9)
        assert ("x2" in where) == (high == 1.9)


def test_pair_stress_missing_node_fails():
    devices = spicenet.kit_devices(NETLIST)
    with pytest.raises(rawfile.RawError):
        top.pair_stress({"time": np.zeros(2), "v(in)": np.zeros(2)}, devices)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_bytes(b"Title: x\nNo. Variables: 2\nNo. Points: 10\nVariables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n\x00\x01")
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(path))
    assert top.main(["--folder", str(tmp_path), "--raw", "bad.raw"]) == 1
    assert top.main(["--folder", str(tmp_path), "--raw", "absent.raw"]) != 0


def test_save_lines_cover_every_device_net():
    from measure import savelist

    lines, count = savelist.save_lines(NETLIST.replace("xdut in out 0 outer", "xdut vin vout vref ckin 0 outer_top\n.subckt outer_top vin vout vref ckin vss\nx1 vin vout vss outer\n.ends"))
    text = " ".join(lines)
    assert count == 3
    for net in ("v(vin)", "v(vout)", "v(xdut.x1.mid)"):
        assert net in text
    assert "v(0)" not in text


def test_loop_start_waits_for_done_and_trip():
    time, vout = ramp_and_hold()
    done = np.where(time > 2e-6, 1.7, 0.0)
    assert top.loop_start(time, vout, done) == pytest.approx(1.45 / 1.5 * 8e-6, abs=2e-9)
    done = np.where(time > 9e-6, 1.7, 0.0)
    assert top.loop_start(time, vout, done) == pytest.approx(9e-6, abs=2e-9)
    with pytest.raises(top.MeasureError):
        top.loop_start(time, vout * 0.9, done)


def test_unknown_subcircuit_fails():
    with pytest.raises(spicenet.NetlistError):
        spicenet.kit_devices(NETLIST + "xmissing a b nowhere\n")


def burst_train(runt_width=30e-9):
    """Footer gate, input power and currents of three whole bursts, each followed by a runt."""
    time = np.arange(0, 3e-6, 0.1e-9)
    gate = np.full_like(time, -0.3)
    power = np.full_like(time, 1e-6)
    pump = np.zeros_like(time)
    gate_current = np.zeros_like(time)
    for start in (0.5e-6, 1.5e-6, 2.5e-6):
        burst = (time >= start) & (time < start + 125e-9)
        gate[burst] = 0.9
        power[burst] = 4e-3
        power[(time >= start) & (time < start + 25e-9)] = 8e-3
        pump[burst] = 300e-6
        gate_current[(time >= start) & (time < start + 10e-9)] = 100e-6
        runt = (time >= start + 250e-9) & (time < start + 250e-9 + runt_width)
        gate[runt] = 0.7
        power[runt] = 2e-3
    return time, gate, power, pump, gate_current


def test_gate_pulses_and_runts():
    print("checking whole bursts and runts are told apart by width")
    time, gate, *_ = burst_train()
    pulses = top.gate_pulses(time, gate)
    assert len(pulses) == 6
    assert pulses[0][1] - pulses[0][0] == pytest.approx(125e-9, abs=1e-9)
    assert len(top.runts(pulses, 0.0)) == 3
    assert len(top.runts(pulses, 1.0e-6)) == 2
    time, gate, *_ = burst_train(runt_width=70e-9)
    assert top.runts(top.gate_pulses(time, gate), 0.0) == []


def test_gate_pulse_below_threshold_is_ignored():
    print("checking that a glitch of the footer gate under the threshold is no pulse")
    time, gate, *_ = burst_train()
    gate[(time > 2.9e-6) & (time < 2.9005e-6)] = 0.31
    assert len(top.gate_pulses(time, gate)) == 6


def test_run_level_dip_inside_a_burst_is_no_runt():
    print("checking that a burst whose run level dips towards VIN stays one pulse")
    time, gate, *_ = burst_train(runt_width=70e-9)
    for start in (0.53e-6, 0.56e-6, 0.59e-6):
        gate[(time >= start) & (time < start + 12e-9)] = 0.3
    pulses = top.gate_pulses(time, gate)
    assert len(pulses) == 6
    assert pulses[0][1] - pulses[0][0] == pytest.approx(125e-9, abs=1e-9)
    assert top.runts(pulses, 0.0) == []


def test_gate_back_at_neg_splits_a_burst():
    print("checking that a gate that falls through the release level ends its pulse")
    time, gate, *_ = burst_train(runt_width=70e-9)
    gate[(time >= 0.56e-6) & (time < 0.58e-6)] = -0.3
    pulses = top.gate_pulses(time, gate)
    assert len(pulses) == 7
    assert len(top.runts(pulses, 0.0)) == 2


def test_ringing_after_a_burst_joins_it():
    print("checking that a gate bounce 1 ns after a burst is no runt")
    time, gate, *_ = burst_train(runt_width=70e-9)
    gate[(time > 2.626e-6) & (time < 2.628e-6)] = 0.45
    pulses = top.gate_pulses(time, gate)
    assert len(pulses) == 6
    assert pulses[4][1] == pytest.approx(2.628e-6, abs=1e-9)
    assert top.runts(pulses, 0.0) == []
    gate[(time > 2.66e-6) & (time < 2.68e-6)] = 0.7
    assert len(top.runts(top.gate_pulses(time, gate), 0.0)) == 1


def test_power_budget_items_add_up():
    print("checking the power budget of a known burst train")
    time, gate, power, pump, gate_current = burst_train()
    pulses = top.gate_pulses(time, gate)
    budget = top.power_budget(time, power, pump, gate_current, pulses, 0.5e-6 - top.PRE_ROLL, 2.5e-6 - top.PRE_ROLL)
    span = 2e-6
    # two whole bursts: 125 ns at 4 mW plus 25 ns at a further 4 mW each
    assert budget["steady_uw"] == pytest.approx(2 * 125e-9 * 4e-3 / span * 1e6, rel=0.02)
    assert budget["start_uw"] == pytest.approx(2 * 25e-9 * 4e-3 / span * 1e6, rel=0.05)
    assert budget["runt_uw"] == pytest.approx(2 * 30e-9 * 2e-3 / span * 1e6, rel=0.05)
    # 1.41 us stopped at 1 uW: each pulse takes 20 ns before it and 50 ns after it
    assert budget["stopped_uw"] == pytest.approx(0.705, abs=0.05)
    window = (time >= 0.5e-6 - top.PRE_ROLL) & (time <= 2.5e-6 - top.PRE_ROLL)
    assert budget["sum_uw"] == pytest.approx(1e6 * np.trapezoid(power[window], time[window]) / span, rel=1e-3)
    # the gate takes 1 pC of the 37.5 pC that each burst delivers
    assert budget["gate_pc"] == pytest.approx(1.0, rel=0.06)
    assert budget["gate_uw"] / (budget["gate_uw"] + budget["load_uw"]) == pytest.approx(1 / 37.5, rel=0.06)


def test_power_budget_without_pump_charge_fails():
    print("checking that a budget with no delivered charge fails")
    time, gate, power, pump, gate_current = burst_train()
    with pytest.raises(top.MeasureError):
        top.power_budget(time, power, pump * 0, gate_current, top.gate_pulses(time, gate), 0.5e-6, 2.5e-6)
    with pytest.raises(top.MeasureError):
        top.power_budget(time, power, pump, gate_current, top.gate_pulses(time, gate), 2.5e-6, 0.5e-6)


def test_pg_overshoot_from_the_first_edge():
    time = np.linspace(0, 4e-6, 4001)
    vout = np.minimum(time / 2e-6, 1.0) * 1.3
    vout = vout + 0.02 * np.exp(-((time - 2.2e-6) / 50e-9) ** 2)
    pg = np.where(time >= 2e-6, vout, 0.1)
    assert top.pg_overshoot(time, vout, pg) == pytest.approx(0.02, abs=1e-3)

    # a later, larger bump is outside the span and must not count
    vout = vout + 0.05 * np.exp(-((time - 3.5e-6) / 50e-9) ** 2)
    assert top.pg_overshoot(time, vout, pg) == pytest.approx(0.02, abs=1e-3)


def test_pg_overshoot_fails_without_pg():
    time = np.linspace(0, 4e-6, 401)
    with pytest.raises(top.MeasureError):
        top.pg_overshoot(time, np.full_like(time, 1.3), np.zeros_like(time))


def search_run():
    time = np.arange(0, 4e-6, 0.1e-9)
    pg = np.where(time > 1e-6, 1.2, 0.0)
    done = np.where(time > 3e-6, 1.7, 0.0)
    return time, pg, done


def test_search_window_from_pg_to_done():
    time, pg, done = search_run()
    start, end = top.search_window(time, pg, done)
    assert start == pytest.approx(1.3e-6, abs=0.2e-9)
    assert end == pytest.approx(3e-6, abs=0.2e-9)


def test_search_window_fails_without_pg_or_done():
    time, pg, done = search_run()
    with pytest.raises(top.MeasureError):
        top.search_window(time, np.zeros_like(time), done)
    with pytest.raises(top.MeasureError):
        top.search_window(time, pg, np.zeros_like(time))
    # DONE already high before PG, as after a reset that never came
    with pytest.raises(top.MeasureError):
        top.search_window(time, pg, np.where(time > 0.5e-6, 1.7, 0.0))


def test_largest_swing_is_half_the_peak_to_peak():
    time = np.arange(0, 2e-6, 0.1e-9)
    tank = 0.002 * np.sin(2 * np.pi * 150e6 * time)
    late = (time > 1.5e-6) & (time < 1.6e-6)
    tank = np.where(late, 0.3 * np.sin(2 * np.pi * 150e6 * time), tank)
    assert top.largest_swing(time, tank, 0.2e-6, 1.4e-6) == pytest.approx(0.002, rel=0.02)
    assert top.largest_swing(time, tank, 0.2e-6, 1.9e-6) == pytest.approx(0.3, rel=0.02)
    # the same burst early in the window
    assert top.largest_swing(time, tank[::-1], 0.1e-6, 1.8e-6) == pytest.approx(0.3, rel=0.02)


def test_largest_swing_with_too_few_samples_fails():
    time = np.linspace(0, 2e-6, 11)
    with pytest.raises(top.MeasureError):
        top.largest_swing(time, np.zeros_like(time), 0.2e-6, 1.8e-6)
