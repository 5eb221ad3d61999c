"""Tests of the model records"""

import numpy as np
import pytest

from measure import model, model_records


def record(vout, vin=0.3, iin=400e-6, iload=5e-6, burst_every=2e-6, stop=600e-6):
    time = np.arange(0, stop, 10e-9)
    run = ((time % burst_every) < 125e-9).astype(float)
    return {
        "time": time,
        "vout": vout(time),
        "vin": np.full_like(time, vin),
        "iin": np.full_like(time, iin),
        "iload": np.full_like(time, iload),
        "run": run,
    }


def test_segment_figures_of_a_known_ripple():
    print("checking a 1.5 V rail with a 40 mV peak-to-peak sine")
    figures = model_records.segment_figures(record(lambda t: 1.5 + 0.02 * np.sin(2 * np.pi * t / 2e-6)), 100e-6, 500e-6)
    assert abs(figures["vout_avg_v"] - 1.5) < 1e-3
    assert abs(figures["ripple_pp_mv"] - 40) < 0.5
    assert abs(figures["ripple_rms_mv"] - 20 / np.sqrt(2)) < 0.3
    assert abs(figures["p_in_uw"] - 120) < 0.1
    delivered = 1.5 * 5 + 1.5 ** 2
    assert abs(figures["p_out_uw"] - delivered) < 0.05
    assert abs(figures["efficiency_pct"] - delivered / 120 * 100) < 0.05
    assert abs(figures["bursts_per_ms"] - 500) < 5


def test_segment_without_input_power_fails():
    print("checking a segment with no input power")
    with pytest.raises(model.ModelError):
        model_records.segment_figures(record(lambda t: np.full_like(t, 1.5), iin=0.0), 100e-6, 500e-6)
    with pytest.raises(model.ModelError):
        model_records.segment_figures(record(lambda t: np.full_like(t, 1.5)), 700e-6, 800e-6)


def test_stimulus_ramps_the_input_and_steps_the_load():
    print("checking the stimulus points")
    points = model_records.stimulus([(0.3, 5e-6), (0.25, 1e-6)], segment_ns=1000.0, ramp_ns=100.0)
    assert points[0] == (0.0, 0.0, 5e-6)
    assert points[2] == (100.0, 0.3, 5e-6)
    assert points[3] == (1001.0, 0.3, 1e-6)
    assert points[4] == (1100.0, 0.25, 1e-6)


def test_exponent_of_a_power_law_in_both_orders():
    print("checking the fitted exponent of VIN squared")
    inputs = [0.25, 0.30, 0.35]
    assert abs(model_records.exponent(inputs, [v ** 2 for v in inputs]) - 2.0) < 1e-9
    assert abs(model_records.exponent(inputs[::-1], [v ** 2 for v in inputs[::-1]]) - 2.0) < 1e-9
    assert abs(model_records.exponent(inputs, [1 / v for v in inputs]) + 1.0) < 1e-9
    with pytest.raises(model.ModelError):
        model_records.exponent([0.3], [1.0])


def test_open_circuit_reproduces_a_larger_run_current():
    print("checking the open-circuit voltage that doubles the run current")
    fit = {"FG_SLOPE": 0.84, "FG_OFFSET": -0.46, "PUMP_VOC": 6.0, "PUMP_R_OUT": 13e3, "PUMP_V_FOOT": 0.1,
           "PUMP_V_KNEE": 0.23, "PUMP_V_SOFT": 0.008}
    stronger = dict(fit, PUMP_R_OUT=6.5e3)
    assert abs(model_records.open_circuit(fit, fit) - 6.0) < 1e-9
    assert abs(model_records.open_circuit(fit, stronger) - (1.45 + 2 * (6.0 - 1.45))) < 1e-6


def test_moving_average_of_bursts():
    print("checking the 50 us mean of 125 ns bursts every 2.5 us")
    from measure import plot_model
    time = np.arange(0, 400e-6, 5e-9)
    power = np.where((time % 2.5e-6) < 125e-9, 4e-3, 0.0)
    grid, means = plot_model.moving_average(time, power)
    assert grid[0] >= 50e-6
    assert np.all(np.abs(means - 4e-3 * 125 / 2500) < 4e-3 * 0.01)
