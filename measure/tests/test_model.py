"""Tests of the model bench's fits and records"""

import numpy as np
import pytest

from measure import model

STEP = 50e-12
CAP = 310e-12


def free_run(voc=6.0, r_out=13e3, v_foot=0.1, v_knee=0.23, v_soft=0.008, v_handover=0.67, fg_slope=0.84,
             fg_offset=-0.46, p_tank=1.3e-3, e_pump=8.0, vin=0.28, stop=4.5e-6, hold=None, lag=0.0):
    """A free run charging CAP: the pull-up brings the gate to VIN with a lag, ctl takes it over at
    v_handover, holds it at (level, length) when hold is given, and then sets the run level."""
    time = np.arange(0, stop, 1e-9)
    vout = np.zeros_like(time)
    current = np.zeros_like(time)
    gate = np.zeros_like(time)
    pulled = 0.0
    reached = None
    for index in range(1, time.size):
        v = vout[index - 1]
        pulled += (vin - pulled) * (1 - np.exp(-1e-9 / lag)) if lag else vin - pulled
        if reached is None and v >= v_handover:
            reached = time[index]
        if reached is None:
            gate[index] = pulled
        elif hold and time[index] - reached < hold[1]:
            gate[index] = hold[0]
        else:
            gate[index] = max(fg_slope * v + fg_offset, 0.0)
        current[index] = model.pump_current((gate[index], v), voc, r_out, v_foot, v_knee, v_soft)
        vout[index] = v + current[index] * 1e-9 / CAP
    # tank ripple at 140 MHz on the pump current and the drain
    ripple = np.sin(2 * np.pi * 140e6 * time)
    drain = vin + 0.25 * ripple
    power = np.where(gate > v_foot, p_tank + e_pump * current, 0.0)
    return time, np.full_like(time, vin), vout, current * (1 + 0.5 * ripple), power, gate, drain


def test_free_run_fit_recovers_the_pump_and_footer():
    print("checking a free run with a hand-over below VIN")
    figures = model.free_run_fit(*free_run())
    assert abs(figures["PUMP_R_OUT"] - 13e3) / 13e3 < 0.05
    assert abs(figures["PUMP_VOC"] - 6.0) / 6.0 < 0.05
    assert abs(figures["PUMP_V_FOOT"] - 0.1) < 0.01
    assert abs(figures["PUMP_V_KNEE"] - 0.23) < 0.02
    assert abs(figures["V_HANDOVER"] - 0.67) < 0.02
    assert abs(figures["FG_HELD"] - 0.14) < 0.05
    assert figures["TAU_PULLUP"] < 20
    assert abs(figures["FG_SLOPE"] - 0.84) < 0.03
    assert abs(figures["FG_OFFSET"] + 0.46) < 0.03
    assert abs(figures["P_TANK"] - 1.3e-3) / 1.3e-3 < 0.05
    assert abs(figures["E_PUMP"] - 8.0) / 8.0 < 0.05
    assert abs(figures["OSC_AMP_PER_V"] - 0.25 / 0.28) < 0.05


def test_free_run_fit_with_a_hold_at_neg_and_a_slow_pull_up():
    print("checking a free run whose tank stops for 1.5 us at the hand-over")
    figures = model.free_run_fit(*free_run(hold=(-0.3, 1.5e-6), lag=300e-9, fg_offset=-0.3, stop=6e-6))
    assert abs(figures["V_HANDOVER"] - 0.67) < 0.02
    assert abs(figures["T_HANDOVER"] - 1500) < 60
    assert abs(figures["FG_HELD"] + 0.3) < 0.01
    assert abs(figures["TAU_PULLUP"] - 300) < 45
    assert abs(figures["FG_OFFSET"] + 0.3) < 0.03
    assert abs(figures["PUMP_R_OUT"] - 13e3) / 13e3 < 0.05
    assert abs(figures["E_PUMP"] - 8.0) / 8.0 < 0.05


def test_free_run_fit_with_a_run_level_above_vin():
    print("checking a free run whose run level starts above VIN")
    figures = model.free_run_fit(*free_run(fg_offset=-0.2))
    assert abs(figures["V_HANDOVER"] - 0.67) < 0.02
    assert figures["T_HANDOVER"] < 60
    assert abs(figures["FG_OFFSET"] + 0.2) < 0.03
    assert abs(figures["PUMP_R_OUT"] - 13e3) / 13e3 < 0.05


def test_free_run_fit_with_a_gate_stuck_at_vin_fails():
    print("checking a free run that never hands over")
    with pytest.raises(model.ModelError):
        model.free_run_fit(*free_run(v_handover=9.0))


def test_free_run_fit_with_too_few_points_fails():
    print("checking a truncated free run")
    with pytest.raises(model.ModelError):
        model.free_run_fit(*(a[:50] for a in free_run()))


def test_decay_time_of_a_known_ring_down():
    print("checking a 5 ns ring-down")
    time = np.arange(0, 300e-9, STEP)
    fall = 100e-9
    envelope = np.where(time < fall, 0.25, 0.25 * np.exp(-(time - fall) / 5e-9))
    drain = 0.3 + envelope * np.sin(2 * np.pi * 140e6 * time)
    assert abs(model.decay_time(time, drain, fall) - 5e-9 * np.log(10)) < 3e-9


def test_decay_time_of_a_tank_that_keeps_ringing_fails():
    print("checking a tank that never stops")
    time = np.arange(0, 300e-9, STEP)
    drain = 0.3 + 0.25 * np.sin(2 * np.pi * 140e6 * time)
    with pytest.raises(model.ModelError):
        model.decay_time(time, drain, 100e-9)


def test_agreement_in_both_orders():
    print("checking the agreement with the model early and late")
    assert abs(model.agreement(6.0e-6, 5.0e-6) - 20.0) < 1e-9
    assert abs(model.agreement(4.0e-6, 5.0e-6) - 20.0) < 1e-9
    assert abs(model.agreement(5.5e-6, 5.0e-6) - 10.0) < 1e-9
    with pytest.raises(model.ModelError):
        model.agreement(5.0e-6, 0.0)


def test_record_reads_names_and_unknowns(tmp_path):
    print("checking a model record with unknown logic at the start")
    path = tmp_path / "record.txt"
    path.write_text("time_ns vout done\n0.000 0.0 x\n5.000 0.1 0\n10.000 0.2 1\n")
    record = model.read_record(path)
    assert np.allclose(record["time"], [0, 5e-9, 10e-9])
    assert np.allclose(record["done"], [0, 0, 1])


def test_garbled_record_fails(tmp_path):
    print("checking a garbled and an empty model record")
    path = tmp_path / "record.txt"
    path.write_text("time_ns vout done\n0.000 0.0 0\n5.000 abc 1\n")
    with pytest.raises(model.ModelError):
        model.read_record(path)
    path.write_text("time_ns vout done\n")
    with pytest.raises(model.ModelError):
        model.read_record(path)
    with pytest.raises(model.ModelError):
        model.read_record(tmp_path / "missing.txt")


def test_inline_reads_root_includes(tmp_path):
    print("checking that $ROOT includes are read in place")
    (tmp_path / "part.spice").write_text("r1 a b 1k\n.model x d sim_args=[\"$ROOT/build/x.vvp\"]\n")
    (tmp_path / "deck.sp").write_text("title\n.include $ROOT/part.spice\n.include /abs/header.spice\n")
    text = model.inline(tmp_path / "deck.sp", root=tmp_path)
    assert "r1 a b 1k" in text
    assert f"{tmp_path}/build/x.vvp" in text
    assert ".include /abs/header.spice" in text
    (tmp_path / "bad.sp").write_text("title\n.include $ROOT/none.spice\n")
    with pytest.raises(model.ModelError):
        model.inline(tmp_path / "bad.sp", root=tmp_path)


def test_printed_figures_take_the_last_value():
    print("checking figure parsing")
    figures = model.parse_figures("t_decide_ns = 12.5\nnoise\nc_res_pf = 3.1e2\nt_decide_ns = 13\n")
    assert figures == {"t_decide_ns": 13.0, "c_res_pf": 310.0}
    with pytest.raises(model.ModelError):
        model.require(figures, ["fb_v"], "vdiv")
    with pytest.raises(model.ModelError):
        model.parse_figures("fb_v = 0.6.1\n")


def test_regulated_band_after_calibration():
    print("checking the band from 3 us after calibration ends")
    time = np.arange(0, 30e-6, 5e-9)
    done = (time >= 5e-6).astype(float)
    vout = np.where(time < 8e-6, 1.2, 1.5 + 0.05 * np.sin(2 * np.pi * time / 1e-6))
    low, high, mean = model.regulated_band({"time": time, "done": done, "vout": vout})
    assert abs(low - 1.45) < 1e-3 and abs(high - 1.55) < 1e-3 and abs(mean - 1.5) < 2e-3


def test_regulated_band_without_calibration_fails():
    print("checking a record in which calibration never ends")
    time = np.arange(0, 30e-6, 5e-9)
    record = {"time": time, "done": np.zeros_like(time), "vout": np.full_like(time, 1.5)}
    with pytest.raises(model.ModelError):
        model.regulated_band(record)
    record["done"] = (time >= 25e-6).astype(float)
    with pytest.raises(model.ModelError):
        model.regulated_band(record)


def burst_params(**changes):
    params = {"OSC_TAU_ON": 10.0, "OSC_TAU_OFF": 5.0, "FG_SLOPE": 0.84, "FG_OFFSET": -0.46, "PUMP_VOC": 6.0,
              "VIN_FIT": 0.28, "PUMP_R_OUT": 13e3, "PUMP_V_FOOT": 0.1, "PUMP_V_KNEE": 0.23, "PUMP_V_SOFT": 0.008,
              "P_TANK": 1.3e-3, "E_PUMP": 8.0}
    params.update(changes)
    return params


def test_model_burst_of_a_tank_without_pump():
    print("checking the burst energy of the tank term alone")
    length, tau_on, tau_off = 120e-9, 10e-9, 5e-9
    params = burst_params(PUMP_V_FOOT=2.0, PUMP_V_SOFT=1e-4)
    rising = length - tau_on * (1 - np.exp(-length / tau_on))
    falling = (1 - np.exp(-length / tau_on)) * tau_off
    expected = 1.3e-3 * (rising + falling)
    tank, charge = model.model_burst(params, length, 1.45, 0.28)
    assert abs(tank - expected) / expected < 0.01
    assert charge < 1e-15


def test_model_burst_charge_and_tank_energy_with_the_pump_running():
    print("checking the burst charge with the pump running and the tank energy at a higher input")
    params = burst_params()
    tank, charge = model.model_burst(params, 120e-9, 1.45, 0.28)
    current = model.pump_current((0.84 * 1.45 - 0.46, 1.45), 6.0, 13e3, 0.1, 0.23, 0.008)
    assert abs(charge / (current * 120e-9) - 1) < 0.15
    higher, _ = model.model_burst(params, 120e-9, 1.45, 0.35)
    assert abs(higher / tank - (0.35 / 0.28) ** 2) < 0.01
