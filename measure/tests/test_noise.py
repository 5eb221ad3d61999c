"""Tests of the noise measurements"""

import numpy as np
import pytest

from measure import noise


def sweep(points_per_decade=20, start=1.0, stop=1e10):
    decades = np.log10(stop / start)
    return start * 10 ** np.linspace(0, decades, int(round(decades * points_per_decade)) + 1)


def test_band_rms_of_white_noise():
    print("integrating 10 nV/rtHz from 1 Hz to 1 MHz")
    frequency = sweep()
    density = np.full_like(frequency, 10e-9)
    assert noise.band_rms(frequency, density, 1.0, 1e6) == pytest.approx(10e-9 * np.sqrt(1e6 - 1), rel=1e-3)


def test_band_rms_between_sweep_points():
    print("integrating a white band whose edges fall between sweep points")
    frequency = sweep(points_per_decade=7)
    density = np.full_like(frequency, 3e-9)
    assert noise.band_rms(frequency, density, 2.5e3, 3.3e8) == pytest.approx(3e-9 * np.sqrt(3.3e8 - 2.5e3), rel=1e-3)


def test_band_rms_of_one_pole_is_kt_over_c():
    print("integrating the noise of 1 Mohm and 1 pF, which must give kT/C")
    kelvin = 300.0
    resistance, capacitance = 1e6, 1e-12
    frequency = sweep(start=1e-2, stop=1e12)
    corner = 1 / (2 * np.pi * resistance * capacitance)
    density = np.sqrt(4 * noise.BOLTZMANN * kelvin * resistance / (1 + (frequency / corner) ** 2))
    expected = np.sqrt(noise.BOLTZMANN * kelvin / capacitance)
    assert noise.band_rms(frequency, density, 1e-2, 1e12) == pytest.approx(expected, rel=5e-3)


def test_band_rms_rejects_bad_input():
    print("checking a band outside the sweep, a negative, a missing and a garbled density")
    frequency = sweep()
    density = np.full_like(frequency, 1e-9)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, density, 0.1, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, -density, 1.0, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(np.array([]), np.array([]), 1.0, 1e6)
    garbled = density.copy()
    garbled[40] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency, garbled, 1.0, 1e6)
    with pytest.raises(noise.NoiseError):
        noise.band_rms(frequency[::-1], density, 1.0, 1e6)


def test_noise_bandwidth_of_the_window():
    print("checking the noise bandwidth of a 1 ns window")
    assert noise.noise_bandwidth(1e-9) == pytest.approx(500e6)
    with pytest.raises(noise.NoiseError):
        noise.noise_bandwidth(0.0)


def test_crossing_time_on_ramps():
    print("finding crossings of a rising and a falling ramp")
    time = np.linspace(0, 10e-9, 101)
    rising = time / 10e-9 * 1.5
    assert noise.crossing_time(time, rising, 0.75, 0.0, falling=False) == pytest.approx(5e-9, abs=1e-15)
    falling = 1.5 - rising
    assert noise.crossing_time(time, falling, 0.3, 2e-9, falling=True) == pytest.approx(8e-9, abs=1e-15)


def test_crossing_time_fails_without_a_crossing():
    print("checking a waveform that never crosses, and a garbled one")
    time = np.linspace(0, 10e-9, 101)
    flat = np.full_like(time, 1.5)
    with pytest.raises(noise.NoiseError):
        noise.crossing_time(time, flat, 0.75, 0.0, falling=True)
    ramp = time / 10e-9
    with pytest.raises(noise.NoiseError):
        noise.crossing_time(time, ramp, 0.5, 6e-9, falling=False)
    ramp[3] = np.nan
    with pytest.raises(noise.NoiseError):
        noise.crossing_time(time, ramp, 0.5, 0.0, falling=False)


def test_parse_figures_reads_echoed_figures():
    print("parsing a synthetic log")
    text = "outp = 0.7\nfigure outp = 7.1e-01\n  figure isup = 2.5e-05\n"
    assert noise.parse_figures(text) == {"outp": 0.71, "isup": 2.5e-05}


def test_parse_figures_rejects_garbled_value():
    print("parsing a garbled figure")
    with pytest.raises(noise.NoiseError):
        noise.parse_figures("figure outp = 0.7.1\n")


def test_check_log_catches_failed_runs():
    print("checking logs of failed runs")
    with pytest.raises(noise.NoiseError):
        noise.check_log("Warning: singular matrix:  check node xcmp.outp\n")
    with pytest.raises(noise.NoiseError):
        noise.check_log("Error: no such vector onoise_spectrum\n")
    noise.check_log("Circuit: cmp frozen in evaluation\nNo. of Data Rows : 181\n")


def test_header_names_the_corner_files():
    print("checking the model lines of ss_cold")
    text = noise.header_text(noise.CORNERS["ss_cold"], kit=noise.Path("/kit"))
    assert "/kit/continuous/parameters_fet_ss.spice" in text
    assert "/kit/rescap/res_high__cap_high.spice" in text
    assert ".temp 0" in text


def test_cross_pmos_in_schematic_and_extracted_netlists():
    print("finding the regenerative PMOS pair in both netlist forms")
    schematic = ("XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2\n"
                 "XM7 OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2\n"
                 "XM8 OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1\n")
    assert noise.cross_pmos(schematic) == ["xm6", "xm7"]
    extracted = ("X51 outn outp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1\n"
                 "X111 VDD outn outp VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1\n"
                 "X88 outn outp xp VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5\n")
    assert noise.cross_pmos(extracted) == ["x51", "x111"]


def test_cross_pmos_fails_on_a_netlist_without_the_pair():
    print("checking a netlist that lacks one device of the pair")
    with pytest.raises(noise.NoiseError):
        noise.cross_pmos("XM6 OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2\n")
