import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import model  # noqa: E402
from synth import band_record, write_table  # noqa: E402
from waves import WaveError  # noqa: E402

CASES = os.path.join(HERE, "cases")


def fm_tone(t, f0, deviation, f_mod, phase=0.0):
    """sin of the phase of f0 + deviation cos(2 pi f_mod t + phase)."""
    w = 2 * np.pi * f_mod
    return np.sin(2 * np.pi * f0 * t + 2 * np.pi * deviation / w * (np.sin(w * t + phase) - np.sin(phase)))


def bessel(n, x):
    """J_n(x) by its integral, for the sideband's known level."""
    tau = (np.arange(20000) + 0.5) * np.pi / 20000
    return float(np.mean(np.cos(n * tau - x * np.sin(tau))))


# EQ. 6

def test_c_avg_of_a_known_differential_capacitor():
    # 200 fF across TANKP-TANKN, each side driven with half the differential swing in antiphase
    t = np.arange(0, 4.1e-9, 1e-12)
    w = 2 * np.pi * 2.4e9
    tankp, tankn = 0.8 + 0.85 * np.sin(w * t), 0.8 - 0.85 * np.sin(w * t)
    i = 200e-15 * 2 * 0.85 * w * np.cos(w * t)
    assert model.c_avg(t, tankp - tankn, i) == pytest.approx(200e-15, rel=0.005)
    # one side's voltage in place of the differential one reads twice the capacitance
    assert model.c_avg(t, tankp, i) == pytest.approx(400e-15, rel=0.005)


def test_c_avg_takes_whole_cycles_only():
    # a record that stops a third of a cycle late still reads its capacitor
    f = 2.4e9
    t = np.arange(0, 10.33 / f, 1e-12)
    v = np.sin(2 * np.pi * f * t)
    i = 100e-15 * 2 * np.pi * f * np.cos(2 * np.pi * f * t)
    assert model.c_avg(t, v, i) == pytest.approx(100e-15, rel=0.005)


def test_c_avg_of_a_still_drive_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(WaveError):
        model.c_avg(t, np.zeros_like(t), np.zeros_like(t))


# TANK FREQUENCY AND CAPACITANCE

def test_frequency_and_capacitance_of_a_synthetic_tank(tmp_path):
    record = band_record(tmp_path / "tank.txt", [(0, 100e-9, 2.7e9)], prefix="x1")
    table = model.read_table(record)
    t = table["time"]
    vd = table["v(x1.tankp)"] - table["v(x1.tankn)"]
    f = model.frequency(t, vd, 0.0, 80e-9, 99e-9)
    assert f == pytest.approx(2.7e9, rel=1e-4)
    c = model.tank_capacitance(f, 5e-9)
    assert c == pytest.approx(1 / (5e-9 * (2 * np.pi * 2.7e9) ** 2), rel=2e-4)
    assert model.amplitude(t, vd, 80e-9, 99e-9) == pytest.approx(0.5, rel=0.01)


def test_capacitance_per_volt_has_the_sign_of_the_tank():
    # a frequency that falls with the supply is a capacitance that grows with it, and the other way round
    l_h, f = 5e-9, 2.4e9
    for k_hz in (-120e6, 50e6, complex(-60e6, 30e6)):
        expected = (model.tank_capacitance(f + 1e-3 * k_hz.real, l_h) - model.tank_capacitance(f, l_h)) / 1e-3
        assert model.capacitance_per_volt(k_hz, f, l_h).real == pytest.approx(expected, rel=2e-3)
    assert model.capacitance_per_volt(complex(-60e6, 30e6), f, l_h).imag < 0


def test_hold_frequencies_of_a_stepped_tank(tmp_path):
    schedule = [(0, 60e-9, 2.9e9)] + [(c, 40e-9, 2.9e9 - 0.12e9 * c) for c in range(1, 8)]
    table = model.read_table(band_record(tmp_path / "steps.txt", schedule))
    bits = [table[f"v(b{k})"] for k in range(3)]
    vd = table["v(x1.tankp)"] - table["v(x1.tankn)"]
    freqs = model.hold_frequencies(table["time"], vd, bits, range(8), 15e-9)
    assert freqs[0] == pytest.approx(2.9e9, rel=1e-4)
    assert freqs[7] == pytest.approx(2.06e9, rel=1e-4)
    with pytest.raises(WaveError):
        model.hold_frequencies(table["time"], vd, bits, (0, 2, 1, 3, 4, 5, 6, 7), 15e-9)


def test_tank_inductance_from_its_subcircuit(tmp_path):
    assert model.tank_inductance(os.path.join(ROOT, "ip", "tank_inductor.spice")) > 0
    path = tmp_path / "ind.spice"
    path.write_text(".subckt tank_inductor TANKP TANKN\nL1 TANKP mid 4.2n\nR1 mid TANKN 7\n.ends\n")
    assert model.tank_inductance(path) == pytest.approx(4.2e-9)
    path.write_text(".subckt tank_inductor TANKP TANKN\nR1 TANKP TANKN 7\n.ends\n")
    with pytest.raises(WaveError):
        model.tank_inductance(path)


# 20 MHZ FM FIT

@pytest.mark.parametrize("deviation, phase", [(1.5e6, 0.6), (-1.5e6, 0.6), (0.4e6, -2.0)])
def test_fm_fit_known_deviation_and_phase(deviation, phase):
    # the supply's ripple at phase 0, the frequency's at `phase`: K = deviation / 10 mV at that angle
    f_mod = 20e6
    t = np.arange(0, 300e-9, 5e-12)
    vd = fm_tone(t, 2.4e9, deviation, f_mod, phase)
    vdd = 1.8 + 0.01 * np.cos(2 * np.pi * f_mod * t) + 2e-3 * t / 300e-9
    dev, supply, mean_hz = model.fm_response(t, vd, vdd, f_mod, 100e-9, 300e-9)
    assert supply == pytest.approx(0.01, rel=1e-3)
    expected = deviation * np.exp(1j * phase)
    assert abs(dev - expected) < 0.01 * abs(deviation)
    assert mean_hz == pytest.approx(2.4e9, rel=1e-4)


def test_fm_fit_sign_follows_the_supply():
    # the same frequency against a supply ripple of opposite sign gives the opposite K
    f_mod = 20e6
    t = np.arange(0, 300e-9, 5e-12)
    vd = fm_tone(t, 2.4e9, 1e6, f_mod)
    up = model.fm_response(t, vd, 1.8 + 0.01 * np.cos(2 * np.pi * f_mod * t), f_mod, 100e-9, 300e-9)
    down = model.fm_response(t, vd, 1.8 - 0.01 * np.cos(2 * np.pi * f_mod * t), f_mod, 100e-9, 300e-9)
    assert (up[0] / up[1]).real == pytest.approx(1e8, rel=0.01)
    assert (down[0] / down[1]).real == pytest.approx(-1e8, rel=0.01)


# SIDEBANDS

@pytest.mark.parametrize("beta", [0.02, 0.1, 0.4])
def test_sideband_of_a_known_fm_tone(beta):
    f_mod = 20e6
    t = np.arange(0, 2e-6, 20e-12)
    v = fm_tone(t, 2.4137e9, beta * f_mod, f_mod, 0.3)
    carrier, lower, upper, _, _ = model.sidebands_dbc(t, v, f_mod)
    expected = 20 * math.log10(bessel(1, beta) / bessel(0, beta))
    assert carrier == pytest.approx(2.4137e9, rel=1e-4)
    assert lower == pytest.approx(expected, abs=0.5)
    assert upper == pytest.approx(expected, abs=0.5)


def test_sideband_picks_each_side_apart():
    # AM and FM together make the sidebands unequal: the two sides are reported separately
    f_mod = 20e6
    t = np.arange(0, 2e-6, 20e-12)
    carrier_phase = 2 * np.pi * 2.4e9 * t
    v = np.sin(carrier_phase) + 0.05 * np.sin(carrier_phase + 2 * np.pi * f_mod * t)
    _, lower, upper, _, _ = model.sidebands_dbc(t, v, f_mod)
    assert upper == pytest.approx(20 * math.log10(0.05), abs=0.3)
    assert lower < -80


def test_spectrum_needs_a_fixed_step():
    t = np.sort(np.random.default_rng(1).uniform(0, 1e-6, 5000))
    with pytest.raises(WaveError):
        model.sidebands_dbc(t, np.sin(2 * np.pi * 2.4e9 * t), 20e6)


# OVERLAP

def ladder(top, step, span):
    return {c: (top - c * step - span, top - c * step) for c in range(8)}


def test_overlap_of_an_ordered_table():
    # bands 300 MHz wide, 100 MHz apart: two thirds shared; one step of 250 MHz sets the least, 50 MHz
    bands = ladder(2.8e9, 100e6, 300e6)
    assert model.overlap_pct(bands) == pytest.approx(200 / 3, rel=1e-9)
    bands[5] = (bands[5][0] - 150e6, bands[5][1] - 150e6)
    bands[6] = (bands[6][0] - 150e6, bands[6][1] - 150e6)
    bands[7] = (bands[7][0] - 150e6, bands[7][1] - 150e6)
    assert model.overlap_pct(bands) == pytest.approx(50 / 3, rel=1e-9)


def test_overlap_negative_when_swapped():
    bands = ladder(2.8e9, 100e6, 300e6)
    bands[3], bands[4] = bands[4], bands[3]
    assert model.overlap_pct(bands) == pytest.approx(-200 / 3, rel=1e-9)
    gap = ladder(2.8e9, 400e6, 300e6)
    assert model.overlap_pct(gap) == pytest.approx(-100 / 3, rel=1e-9)


def test_overlap_needs_every_code():
    bands = ladder(2.8e9, 100e6, 300e6)
    del bands[7]
    with pytest.raises(WaveError):
        model.overlap_pct(bands)


# EDGE ERROR

def test_edge_error_picks_the_worst_in_both_orders():
    transistors = {(c, v): 2e9 + 0.1e9 * c for c in range(8) for v in (0.3, 1.5)}
    model_points = dict(transistors)
    model_points[(2, 0.3)] *= 1.012
    model_points[(6, 1.5)] *= 0.985
    assert model.edge_err_pct(model_points, transistors) == (pytest.approx(1.5), (6, 1.5))
    model_points[(2, 0.3)] = transistors[(2, 0.3)] * 0.982
    model_points[(6, 1.5)] = transistors[(6, 1.5)] * 1.004
    assert model.edge_err_pct(model_points, transistors) == (pytest.approx(1.8), (2, 0.3))


def test_edge_error_needs_the_same_points():
    transistors = {(c, v): 2e9 for c in range(8) for v in (0.3, 1.5)}
    short = dict(transistors)
    del short[(7, 1.5)]
    with pytest.raises(WaveError):
        model.edge_err_pct(short, transistors)


# SUPPLY TERMS

def test_supply_terms_recover_a_known_corner():
    cs, cr, fc, f_mod = -5e-15, -80e-15, 3e6, 20e6
    h = 1 / (1 + 1j * f_mod / fc)
    solved = model.supply_terms(cs, cs * h + cr * (1 - h), f_mod)
    assert solved[0] == pytest.approx(cr, rel=1e-9)
    assert solved[1] == pytest.approx(fc, rel=1e-9)
    # a phase of the wrong sign for a low-pass gives no corner
    k = cs * h + cr * (1 - h)
    assert model.supply_terms(cs, k.conjugate(), f_mod) is None


# RECORDS

def test_missing_and_garbled_records_fail(tmp_path):
    with pytest.raises(WaveError):
        model.full_record(tmp_path / "model_bank.txt", 44e-9)
    shutil.copy(os.path.join(CASES, "record_garbled.txt"), tmp_path / "model_edges_vt0p3.txt")
    with pytest.raises(WaveError):
        model.edge_results(tmp_path)
    shutil.copy(os.path.join(CASES, "record_garbled.txt"), tmp_path / "model_table.txt")
    with pytest.raises(WaveError):
        model.read_points(tmp_path / "model_table.txt")


def test_short_record_fails(tmp_path):
    t = np.arange(0, 30e-9, 1e-12)
    write_table(tmp_path / "model_bank.txt", ["time", "vd0", "ip0"], [t, np.sin(1e9 * t), np.cos(1e9 * t)])
    with pytest.raises(WaveError):
        model.full_record(tmp_path / "model_bank.txt", 44e-9)


def test_template_with_an_unfilled_value_fails():
    with pytest.raises(WaveError):
        model.fill("model_core.sp", {"HEADER": "h", "NETLIST": "n", "ROOT": ROOT, "STOP": "1n"})


# MODEL IN ICARUS

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus (iverilog, vvp) is not on the PATH")


@needs_icarus
def test_model_runs_a_known_frequency(tmp_path):
    # DIV16's frequency at codes 0 to 7, VTUNE 0.6 and 0.9 V, against 1/(2 pi sqrt(L C)) from the file
    params = os.path.join(CASES, "model_params_known.txt")
    points = model.read_points(model.icarus(tmp_path, params, "edges", "edges.txt", "+vt_lo=0.6", "+vt_hi=0.9"))
    l_h, c0, bits = 5e-9, 600e-15, (70e-15, 140e-15, 290e-15)
    for code in range(8):
        for vtune, cv in ((0.6, 100e-15), (0.9, 150e-15)):
            c = c0 + sum(bits[k] for k in range(3) if code >> k & 1) + cv
            expected = 1 / (2 * math.pi * math.sqrt(l_h * c))
            assert points[(code, vtune)] == pytest.approx(expected, rel=1e-3)
    table = model.read_points(model.icarus(tmp_path, params, "table", "table.txt", "+vt_step=0.3"))
    assert table[(5, 0.9)] == pytest.approx(1 / (2 * math.pi * math.sqrt(5e-9 * (600 + 70 + 290 + 150) * 1e-15)),
                                            rel=1e-9)


@needs_icarus
def test_model_refuses_a_file_lacking_a_name(tmp_path):
    params = os.path.join(CASES, "model_params_lacking.txt")
    with pytest.raises(WaveError):
        model.icarus(tmp_path, params, "table", "table.txt")
    binary = tmp_path / "model_tb.vvp"
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_params={params}", "+mode=table",
                             f"+out={tmp_path / 'table.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0 and "lacks parameters" in result.stdout


# WIRING OF THE EXTRACTED CORE

def test_core_wiring_of_a_known_netlist():
    varactor, bank = model.core_wiring(os.path.join(CASES, "model_core_wiring.txt"))
    assert varactor[("gp", "gnd")] == pytest.approx(56e-15)
    assert varactor[("gn", "gnd")] == pytest.approx(56e-15)
    assert varactor[("gp", "tankp")] == pytest.approx(7e-15)
    assert varactor[("gn", "gp")] == pytest.approx(5e-15)
    assert [bank[bit][1] for bit in range(3)] == [1, 2, 4]
    assert bank[1][0][("sn", "gnd")] == pytest.approx(12e-15)
    # bit 2 shares one 3 fF load to TANKP among its four units
    assert bank[2][0][("sp", "tankp")] == pytest.approx(0.75e-15)
    lines = model.load_lines("xv0", {"gp": "gp", "gn": "gn"}, ("tp0", "tn0"), varactor)
    assert sorted(line.split()[1:3] for line in lines) == [["xv0.gn", "0"], ["xv0.gn", "xv0.gp"], ["xv0.gp", "0"],
                                                            ["xv0.gp", "tp0"]]


def test_core_wiring_refuses_a_gate_off_the_tank(tmp_path):
    text = open(os.path.join(CASES, "model_core_wiring.txt")).read()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace("X4 TANKP gate_a sky130_fd_pr__cap_mim_m3_1 l=28 w=28\n", ""))
    with pytest.raises(WaveError):
        model.core_wiring(path)
    path.write_text(text.replace(".subckt vco_core", ".subckt vco_other"))
    with pytest.raises(WaveError):
        model.core_wiring(path)


def test_bank_units_of_the_schematic():
    assert {bit: len(names) for bit, names in model.bank_units(os.path.join(ROOT, "ip", "cap_bank.spice")).items()} \
        == {0: 1, 1: 2, 2: 4}


def test_supply_term_keeps_the_spur_size():
    # a response larger than the static term and lagging has no exact corner
    assert model.supply_terms(52e-15, complex(76e-15, -47e-15), 20e6) is None
    cs, k20, f_mod = 20e-15, complex(-40e-15, 25e-15), 20e6
    cr = model.magnitude_supply_term(cs, k20, f_mod, 1e6)
    h = 1 / (1 + 1j * f_mod / 1e6)
    assert abs(cs * h + cr * (1 - h)) == pytest.approx(abs(k20), rel=1e-9)
    assert cr < 0


def test_relaxation_corner_of_a_known_node():
    # rest at 0.33 V until 2 ns, kicked 0.13 V up, back with tau 400 ns, under a carrier's ripple
    tau = 400e-9
    t = np.arange(0, 100.001e-9, 5e-12)
    v = np.where(t < 2e-9, 0.33, 0.33 + 0.13 * np.exp(-t / tau)) + 2e-3 * np.sin(2 * np.pi * 2.4e9 * t)
    assert model.relaxation_corner_hz(t, v, 2e-9, 50e-9, 100e-9) == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)
    # the same node kicked down
    v = np.where(t < 2e-9, 0.33, 0.33 - 0.13 * np.exp(-t / tau))
    assert model.relaxation_corner_hz(t, v, 2e-9, 50e-9, 100e-9) == pytest.approx(1 / (2 * math.pi * tau), rel=0.02)
    # a node that drifts away from its rest level has no corner
    v = np.where(t < 2e-9, 0.33, 0.4 + 0.5 * t / 100e-9)
    with pytest.raises(WaveError):
        model.relaxation_corner_hz(t, v, 2e-9, 50e-9, 100e-9)


# AMPLITUDE MODULATION

def am_fm_tone(t, f0, deviation, f_mod, modulation, phase=0.0):
    """fm_tone with its amplitude 1 + Re{modulation exp(j 2 pi f_mod t)}."""
    envelope = 1 + (modulation * np.exp(2j * np.pi * f_mod * t)).real
    return envelope * fm_tone(t, f0, deviation, f_mod, phase)


@pytest.mark.parametrize("modulation", [0.02 * np.exp(0.7j), -0.005 + 0.001j])
def test_am_fit_known_modulation(modulation):
    f_mod = 20e6
    t = np.arange(0, 300e-9, 5e-12)
    vd = 0.9 * am_fm_tone(t, 2.4e9, 1e6, f_mod, modulation)
    vdd = 1.8 + 0.01 * np.cos(2 * np.pi * f_mod * t)
    am, supply, mean = model.am_response(t, vd, vdd, f_mod, 100e-9, 300e-9)
    assert mean == pytest.approx(0.9, rel=1e-3)
    assert abs(am - modulation) < 0.03 * abs(modulation)
    # a supply of opposite sign gives the opposite AM per volt
    _, down, _ = model.am_response(t, vd, 1.8 - 0.01 * np.cos(2 * np.pi * f_mod * t), f_mod, 100e-9, 300e-9)
    assert (am / down) == pytest.approx(-am / supply, rel=1e-3)


def test_cycle_amplitudes_follow_the_envelope():
    t = np.arange(0, 100e-9, 5e-12)
    v = (0.5 + 0.1 * t / 100e-9) * np.sin(2 * np.pi * 2.4e9 * t)
    times, amplitudes = model.cycle_amplitudes(t, v)
    assert amplitudes == pytest.approx(0.5 + 0.1 * times / 100e-9, abs=2e-3)
    with pytest.raises(WaveError):
        model.cycle_amplitudes(t, np.full_like(t, 0.3))


# TRANSISTOR SPECTRUM

def ngspice_times(stop, step=5e-12, seed=3):
    """Time points as a variable-step simulator writes them: at most step apart, unevenly."""
    gaps = np.random.default_rng(seed).uniform(0.3, 1.0, int(stop / step * 2)) * step
    t = np.concatenate(([0.0], np.cumsum(gaps)))
    return np.append(t[t < stop], stop)


@pytest.mark.parametrize("sign", [1, -1])
def test_transistor_spur_is_the_worse_sideband(sign):
    # FM of beta 0.04 with AM of 0.01 in phase on one side: the sidebands are beta/2 +- m/2 either way round
    f_mod = 20e6
    t = ngspice_times(400e-9)
    beta, m = 0.04, 0.01
    vd = am_fm_tone(t, 2.4137e9, beta * f_mod, f_mod, sign * m, 0.0)
    spur, carrier, _, _ = model.ripple_spur_dbc(t, vd, f_mod, 100e-9, 400e-9, 5e-12)
    assert carrier == pytest.approx(2.4137e9, rel=1e-4)
    assert spur == pytest.approx(20 * math.log10((beta + m) / 2), abs=0.3)
    # FM alone reads lower by the AM's share
    fm_only, _, _, _ = model.ripple_spur_dbc(t, fm_tone(t, 2.4137e9, beta * f_mod, f_mod), f_mod, 100e-9, 400e-9, 5e-12)
    assert fm_only == pytest.approx(20 * math.log10(beta / 2), abs=0.3)


def test_transistor_spectrum_needs_six_periods():
    t = ngspice_times(400e-9)
    vd = fm_tone(t, 2.4e9, 0.8e6, 20e6)
    with pytest.raises(WaveError):
        model.ripple_spur_dbc(t, vd, 20e6, 200e-9, 400e-9, 5e-12)
    with pytest.raises(WaveError):
        model.ripple_spur_dbc(t, vd, 20e6, 100e-9, 500e-9, 5e-12)


# SUPPLY POINTS AND TERMS

def test_supply_points_stay_in_the_range():
    assert model.supply_points(1.8) == (1.77, 1.83)
    assert model.supply_points(1.62) == (1.62, 1.65)
    assert model.supply_points(1.98) == (1.95, 1.98)
    with pytest.raises(WaveError):
        model.supply_points(2.2)


def test_magnitude_term_fits_the_amplitude_alike():
    # a static AM of 0.97 per volt and 1.13 per volt at 20 MHz, lagging 8 degrees, as the tank at ss_cold
    am_static, a20, f_mod, fc = 0.97, 1.13 * np.exp(-0.14j), 20e6, 75e6
    ar = model.magnitude_supply_term(am_static, a20, f_mod, fc)
    h = 1 / (1 + 1j * f_mod / fc)
    assert abs(am_static * h + ar * (1 - h)) == pytest.approx(1.13, rel=1e-9)
    assert ar > am_static


# BAND TABLE AGAINST TESTS/CASES

def test_params_diff_of_a_known_shift():
    committed = model.read_params_file(os.path.join(CASES, "model_params_known.txt"))
    own = dict(committed)
    # C0 up by 1 % of the smallest tank moves the highest edge most: f ~ C^-1/2
    c_small = committed["c0_f"] + float(np.min(committed["cv"][1]))
    own["c0_f"] = committed["c0_f"] + 0.01 * c_small
    diff, at = model.params_diff_pct(own, committed)
    assert diff == pytest.approx(100 * (1 - 1.01 ** -0.5), rel=1e-3)
    assert at[0] == 0
    # the same shift the other way round, on the committed side
    diff_back, _ = model.params_diff_pct(committed, own)
    assert diff_back == pytest.approx(100 * (1.01 ** 0.5 - 1), rel=1e-3)


def test_params_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(WaveError):
        model.read_params_file(tmp_path / "model_params_nowhere.txt")
    with pytest.raises(WaveError):
        model.read_params_file(os.path.join(CASES, "model_params_lacking.txt"))
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(open(os.path.join(CASES, "model_params_known.txt")).read().replace("c0_f 600e-15", "c0_f six"))
    with pytest.raises(WaveError):
        model.read_params_file(garbled)


def test_supply_records_missing_or_garbled_fail(tmp_path):
    with pytest.raises(WaveError):
        model.static_result(tmp_path, "model_static_lo")
    shutil.copy(os.path.join(CASES, "record_garbled.txt"), tmp_path / "model_ripple.txt")
    with pytest.raises(WaveError):
        model.ripple_result(tmp_path, "model_ripple")


# MODEL'S RIPPLE MODE

def model_ripple(tmp_path, params, ripple_v=0.05):
    """(frequency phasor per volt in Hz/V, relative AM phasor per volt, mean Hz) of the model's output."""
    record = model.icarus(tmp_path, params, "ripple", "ripple.txt", "+code=0", "+vtune=0.9", "+settle_ns=200",
                          "+record_ns=300", "+sample_ps=10", "+ripple_hz=2e7", f"+ripple_v={ripple_v}")
    table = model.read_table(record)
    t, vd, vdd = table["time"], table["vdiff"], table["vdd"]
    deviation, supply, hz = model.fm_response(t, vd, vdd, 20e6, t[0], t[-1])
    am, _, _ = model.am_response(t, vd, vdd, 20e6, t[0], t[-1])
    return deviation / supply, am / supply, hz


@needs_icarus
def test_model_ripple_mode_known_answer(tmp_path):
    # fc equal to the ripple: H = 1 / (1 + j), so the static and the ripple terms both show, at 45 degrees apart
    params = os.path.join(CASES, "model_params_ripple.txt")
    k_hz, am, hz = model_ripple(tmp_path, params)
    h = 1 / (1 + 1j)
    cs, cr, am_static, am_ripple = -40e-15, -120e-15, 0.5, -1.5
    c = 1 / (5e-9 * (2 * math.pi * hz) ** 2)
    expected_k = -hz / (2 * c) * (cs * h + cr * (1 - h))
    assert abs(k_hz - expected_k) < 0.05 * abs(expected_k)
    expected_am = am_static * h + am_ripple * (1 - h)
    assert abs(am - expected_am) < 0.05 * abs(expected_am)
    # each sign flipped moves the answer far outside that tolerance
    for flipped in (-cs * h + cr * (1 - h), cs * h - cr * (1 - h)):
        assert abs(-hz / (2 * c) * flipped - expected_k) > 0.5 * abs(expected_k)
    for flipped in (-am_static * h + am_ripple * (1 - h), am_static * h - am_ripple * (1 - h)):
        assert abs(flipped - expected_am) > 0.5 * abs(expected_am)


@needs_icarus
def test_band_edges_match_the_model_in_icarus(tmp_path):
    # model_bands builds its band table with static_hz: it must equal the Verilog model's own table
    path = os.path.join(CASES, "model_params_known.txt")
    table = model.read_points(model.icarus(tmp_path, path, "table", "table.txt", "+vt_lo=0.3", "+vt_hi=1.5",
                                           "+vt_step=1.2"))
    edges = model.band_edges(model.read_params_file(path))
    assert sorted(edges) == sorted(table)
    for key, hz in edges.items():
        assert hz == pytest.approx(table[key], rel=1e-7)
