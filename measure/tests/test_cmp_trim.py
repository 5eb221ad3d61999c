"""Tests of the comparator trim measurement"""

import numpy as np
import pytest

from measure import cmp_trim


def figures_for(before_low, before_high):
    return {"before_low": before_low, "before_high": before_high}


def test_parse_figures_reads_only_echoed_figures():
    print("parsing a synthetic log")
    text = "level = 1.5\nfigure d0 = 1\n  figure after_low = -0.00125\nfigure t3 = 0\n"
    figures = cmp_trim.parse_figures(text)
    assert figures == {"d0": 1.0, "after_low": -0.00125, "t3": 0.0}


def test_parse_figures_rejects_garbled_value():
    print("parsing a garbled figure")
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.parse_figures("figure after_low = 1.2.3\n")


def test_bracket_offset_takes_midpoint_with_sign():
    print("checking bracket midpoints of both signs")
    assert cmp_trim.bracket_offset(figures_for(0.0030, 0.0032), "before", -0.08, 0.08) == pytest.approx(0.0031)
    assert cmp_trim.bracket_offset(figures_for(-0.0062, -0.0060), "before", -0.08, 0.08) == pytest.approx(-0.0061)


def test_bracket_offset_fails_at_the_window_edge():
    print("checking a bisection that ran into its limit")
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.bracket_offset(figures_for(0.0798, 0.08), "before", -0.08, 0.08)
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.bracket_offset(figures_for(-0.08, -0.0798), "before", -0.08, 0.08)


def test_bracket_offset_fails_when_missing_or_empty():
    print("checking missing and empty brackets")
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.bracket_offset({}, "before", -0.08, 0.08)
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.bracket_offset(figures_for(0.002, 0.001), "before", -0.08, 0.08)


def test_trim_code_sign_and_weights():
    print("checking the signed code")
    bits = {"t3": 1, "t2": 0, "t1": 1, "t0": 1}
    assert cmp_trim.trim_code({**bits, "d0": 1}) == 11
    assert cmp_trim.trim_code({**bits, "d0": 0}) == -11
    assert cmp_trim.trim_code({"t3": 0, "t2": 1, "t1": 0, "t0": 0, "d0": 1}) == 4


def test_trim_code_fails_without_bits():
    print("checking a search that printed no code")
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.trim_code({"d0": 1, "t3": 1})


def test_supply_current_mean_and_sign():
    print("checking the mean supply current of a pulse train")
    time = np.linspace(0, 2e-6, 200001)
    # 10 uA for 10% of each 250 ns period, drawn out of the source (negative branch current)
    phase = np.mod(time, 250e-9) / 250e-9
    drawn = np.where(phase < 0.1, 10e-6, 0.0)
    plot = {"time": time, "i(vsup)": -drawn}
    current = cmp_trim.supply_current(plot, 250e-9, 1.75e-6)
    assert current == pytest.approx(1e-6, rel=0.02)


def test_supply_current_fails_outside_the_run():
    print("checking a window beyond the run")
    time = np.linspace(0, 1e-6, 1001)
    plot = {"time": time, "i(vsup)": np.zeros_like(time)}
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.supply_current(plot, 0.5e-6, 2e-6)


def test_supply_current_fails_without_vector():
    print("checking a raw file without the supply current")
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(Exception):
        cmp_trim.supply_current({"time": time}, 0.1e-6, 0.9e-6)


def test_check_log_stops_on_simulator_errors():
    print("checking the log scan")
    cmp_trim.check_log("Doing analysis at TEMP = 27\nfigure d0 = 1\n")
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.check_log("Fatal error: detected during BSIM4v5.5.0 parameter checking\n")
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_deck_contains_both_supplies_and_the_search_order():
    print("checking the written deck")
    deck = cmp_trim.deck_text("header.spice", "cells.spice", 1.7)
    assert ".include header.spice" in deck and ".include cells.spice" in deck
    assert f"alterparam vsup = {cmp_trim.SEARCH_SUPPLY}" in deck and "alterparam vsup = 1.7" in deck
    positions = [deck.index(f"alterparam t{bit} = 1\n") for bit in (3, 2, 1, 0)]
    assert positions == sorted(positions)
    assert "set num_threads=1" in deck


def test_deck_includes_fixture_netlists_after_the_cells():
    print("checking that a fixture netlist follows the signed-off cells")
    deck = cmp_trim.deck_text("header.spice", "cells.spice", 1.7, ["/root/calsw.spice"])
    assert deck.index(".include cells.spice") < deck.index(".include /root/calsw.spice")
    assert cmp_trim.deck_text("header.spice", "cells.spice", 1.7).count(".include") == 2


def test_missing_fixture_fails(tmp_path, monkeypatch):
    print("checking that a missing fixture netlist stops the bench")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VREG", "1.5")
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.chdir(tmp_path)
    with pytest.raises(cmp_trim.BenchError):
        cmp_trim.main(["--fixture", "build/xschem/nothing.spice"])


def control_lines(deck):
    return [line.strip() for line in deck.splitlines()]


def test_deck_keeps_the_corner_temperature_by_default():
    print("checking that a plain deck sets no temperature")
    deck = cmp_trim.deck_text("header.spice", "cells.spice", 1.5)
    assert "option temp" not in deck
    assert "search at" in control_lines(deck)[0]


def test_deck_sets_each_phase_temperature_after_every_reset():
    print("checking the search at 0 C and the residual at 70 C")
    lines = control_lines(cmp_trim.deck_text("header.spice", "cells.spice", 1.7, search_temp=0, use_temp=70))
    resets = [index for index, line in enumerate(lines) if line == "reset"]
    assert resets
    assert all(lines[index + 1].startswith("option temp=") for index in resets)

    # the first decision, four bits, and the loops of the search and full-range bisections at 0 C
    assert lines.count("option temp=0") == 1 + 4 + 1 + 1
    # the loops of the untrimmed, trimmed and full-range bisections and the current run at 70 C
    assert lines.count("option temp=70") == 1 + 1 + 1 + 1
    assert "search at 0 C, residual at 70 C" in lines[0]


def test_phase_temperatures_leave_out_the_corner_temperature():
    print("checking which phases must set a temperature")
    assert cmp_trim.phase_temperatures(None, None, 27.0) == (None, None)
    assert cmp_trim.phase_temperatures(0.0, 70.0, 70.0) == (0.0, None)
    assert cmp_trim.phase_temperatures(0.0, 70.0, 27.0) == (0.0, 70.0)
