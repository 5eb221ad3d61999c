"""Tests of the doubler stage measurement"""

import numpy as np

from measure import pump_stages

RATE = 150e6
LEVELS = {"a": (0.22, 0.55, 0.88, 1.22), "b": (0.22, 0.63, 1.04, 1.45)}
FORWARD, BACK_ON, BACK_OFF = 300e-6, 40e-6, 10e-6


def plot_of():
    """Both copies, in which only M1 of each stage carries current, a known amount in each quarter.

    Quarter 1: FA below VI and the gate FB high, so M1 charges FA (forward).
    Quarter 2: FA above VI with FB still high, so M1 is on and reverts.
    Quarter 3: FA above VI with FB low, so M1 is off and leaks back.
    Quarter 4: no current.
    """
    time = np.arange(0, 800e-9 + 5e-12, 10e-12)
    quarter = np.floor((time * RATE) % 1 * 4)
    plot = {"time": time}
    for copy, levels in LEVELS.items():
        pump = f"xpump_{copy}"
        nodes = [f"v(vin_{copy})", f"v({pump}.v1)", f"v({pump}.v2)", f"v(vout_{copy})"]
        for name, level in zip(nodes, levels):
            plot[name] = np.full_like(time, level)
        plot[f"v(sp_{copy})"] = 0.45 * np.sin(2 * np.pi * RATE * time)
        plot[f"i(vpump_{copy})"] = np.full_like(time, -90e-6)
        plot[f"i(vin_{copy})"] = np.full_like(time, -10e-3)
        plot[f"v({pump}.xs3.ma)"] = np.full_like(time, levels[2] + 0.1)
        plot[f"v({pump}.xs3.mb)"] = np.full_like(time, levels[2] - 0.06)
        for stage in (1, 2, 3):
            low, high = levels[stage - 1], levels[stage]
            plot[f"v({pump}.xs{stage}.fa)"] = np.where(quarter == 0, low - 0.1, low + 0.1)
            plot[f"v({pump}.xs{stage}.fb)"] = np.where(quarter < 2, high + 0.1, low - 0.1)
            for device in (1, 2, 3, 4):
                base = f"@m.{pump}.xs{stage}.xm{device}.msky130_fd_pr__{pump_stages.MODELS[device]}"
                current = np.select([quarter == 0, quarter == 1, quarter == 2], [FORWARD, BACK_ON, BACK_OFF], 0.0)
                plot[f"i({base}[id])"] = current if device == 1 else np.zeros_like(time)
                plot[f"i({base}[ibd])"] = np.full_like(time, 2e-9 if device == 1 else 0.0)
                plot[f"i({base}[ibs])"] = np.zeros_like(time)
                plot[f"v({base}[vth])"] = np.full_like(time, 0.4 if device < 3 else -0.3)
    return plot


def close(value, expected, tolerance=0.03):
    return abs(value - expected) <= tolerance * abs(expected)


def test_gains_output_current_and_middle_node():
    print("checking stage gains, I_on and the middle-node current on held levels")
    figures = pump_stages.measure(plot_of())
    for copy, label in (("a", "low"), ("b", "high")):
        levels = LEVELS[copy]
        for stage in (1, 2, 3):
            assert abs(figures[f"{label}_gain{stage}_v"] - (levels[stage] - levels[stage - 1])) < 1e-9
    assert abs(figures["i_on_ua"] - 90) < 1e-6
    assert abs(figures["high_freq_mhz"] - RATE / 1e6) < 0.5
    assert close(figures["high_i_mid_ua"], 0.16 / 1.6)


def test_charge_is_split_into_forward_reversion_and_leakage():
    print("checking that reversion with the gate on and leakage with it off are told apart")
    figures = pump_stages.measure(plot_of())
    quarter = 0.25 / RATE
    for label in ("low", "high"):
        for stage in (1, 2, 3):
            assert close(figures[f"{label}_q_fwd{stage}_fc"], FORWARD * quarter * 1e15)
            assert close(figures[f"{label}_q_rev_on{stage}_fc"], BACK_ON * quarter * 1e15)
            assert close(figures[f"{label}_q_rev_off{stage}_fc"], BACK_OFF * quarter * 1e15)
            assert close(figures[f"{label}_i_rev_off{stage}_ua"], BACK_OFF / 4 * 1e6)
            assert close(figures[f"{label}_q_bulk{stage}_fc"], 2e-9 / RATE * 1e15)


def test_overdrive_is_weighted_by_the_forward_charge():
    print("checking the gate drive and threshold that the forward charge sees")
    figures = pump_stages.measure(plot_of())
    levels = LEVELS["b"]
    for stage in (1, 2, 3):
        # M1 carries forward with its gate FB at VO + 0.1 and its source FA at VI - 0.1
        assert close(figures[f"high_vgs_n{stage}_v"], levels[stage] - levels[stage - 1] + 0.2, 0.001)
        assert close(figures[f"high_vth_n{stage}_v"], 0.4, 0.001)
        # no PMOS carries forward charge here
        assert np.isnan(figures[f"high_vgs_p{stage}_v"])


def test_missing_device_current_fails():
    print("checking that a plot without a switch current is refused")
    plot = plot_of()
    del plot["i(@m.xpump_b.xs2.xm3.msky130_fd_pr__pfet_01v8_lvt[id])"]
    try:
        pump_stages.measure(plot)
    except pump_stages.MeasureError as error:
        assert "xs2.xm3" in str(error)
    else:
        raise AssertionError("a missing switch current was not noticed")


def test_short_run_fails():
    print("checking a run that ends before the window")
    plot = plot_of()
    inside = plot["time"] < 500e-9
    plot = {name: values[inside] for name, values in plot.items()}
    try:
        pump_stages.measure(plot)
    except pump_stages.MeasureError as error:
        assert "before the window" in str(error)
    else:
        raise AssertionError("a short run was measured")


def test_missing_file_fails(tmp_path, capsys):
    print("checking a missing raw file")
    assert pump_stages.main(str(tmp_path / "none.raw")) != 0
    assert "i_on_ua" not in capsys.readouterr().out
