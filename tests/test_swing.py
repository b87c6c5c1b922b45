import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "swing.py"
CASES = ROOT / "tests" / "cases"

NAMES = ["time", "v(op)", "v(on)", "v(en)", "v(vdd)", "v(vddc)", "v(vt)", "v(b2)", "v(b0)", "v(vbp)",
         "v(tankp)", "v(tankn)", "v(ps)", "v(tg)", "v(tgd)", "v(vrb)", "v(var_gp)", "v(var_gn)",
         "v(u20_sp)", "v(u20_sn)", "v(u00_sp)", "v(u00_sn)", "v(buf_gp)", "v(buf_gn)", "v(buf_vdf)",
         "v(div_in)", "v(div_x1)", "v(div_nf)", "itail"]
EN_UP, EN_DOWN, T_BAND, T_END, STEP = (2e-9, 110e-9), (72e-9, 180e-9), 90e-9, 200e-9, 20e-12


def record(path, a0, a7, f0=2.5e9, f7=2.0e9, vt=0.3, run0=1.2e-3, run7=1.0e-3, balance=(1.0, 1.0),
           ramp=0.0, drop=None, spikes=(), en_edges=2):
    """A swing record: EN high over 2-72 ns (code 0) and 110-180 ns (code 7, BAND steps at 90 ns);
    OUTP/OUTN = 0.75 V +- a sin (4a differential peak-to-peak) and the tank 0.8 V +- 0.6 V (TANKN's
    amplitude times balance[code]) from 2 ns after each EN rise until EN falls. Steady device voltages
    stay at or under 1.8 V: the largest is the VRB pull-up's gate to source (VDD) while EN is low.
    `ramp` grows code 7's output swing by that share over its last 20 ns (an unsettled swing); `drop`
    leaves out a column; `spikes` adds (column, time, volts) as a 0.1 ns triangle; `en_edges` = 1 keeps
    only the first enable."""
    t = np.arange(0, T_END + STEP / 2, STEP)
    code7 = t >= T_BAND
    phase = np.cumsum(np.where(code7, f7, f0)) * STEP * 2 * np.pi
    s = np.sin(phase)
    enables = list(zip(EN_UP, EN_DOWN))[:en_edges]
    en = np.zeros_like(t, dtype=bool)
    on = np.zeros_like(t, dtype=bool)
    for up, down in enables:
        en |= (t >= up) & (t < down)
        on |= (t >= up + 2e-9) & (t < down)
    a = np.where(code7, a7, a0) * on
    if ramp:
        t0 = EN_DOWN[1] - 20.5e-9
        a = a * np.where(t > t0, 1 + ramp * (t - t0) / 20e-9, 1.0)
    tank = 0.6 * s * on
    tank_n = tank * np.where(code7, balance[1], balance[0])
    b = np.where(code7, 1.8, 0.0)
    bank = np.where(code7, 0.05, 0.3)       # an off switch rides the swing about 0.8 V, an on one sits low
    cols = {
        "time": t,
        "v(op)": 0.75 + a * s,
        "v(on)": 0.75 - a * s,
        "v(en)": np.where(en, 1.8, 0.0),
        "v(vdd)": np.full_like(t, 1.8),
        "v(vddc)": np.full_like(t, 1.8),
        "v(vt)": np.full_like(t, vt),
        "v(b2)": b,
        "v(b0)": b,
        "v(vbp)": np.full_like(t, 0.8),
        "v(tankp)": 0.8 + tank,
        "v(tankn)": 0.8 - tank_n,
        "v(ps)": np.full_like(t, 1.6),
        "v(tg)": 1.0 + 0.2 * s * on,
        "v(tgd)": 1.0 - 0.2 * s * on,
        "v(vrb)": np.where(en, 0.8, 1.8),
        "v(var_gp)": 0.2 * s * on,
        "v(var_gn)": -0.2 * s * on,
        "v(u20_sp)": np.where(code7, 0.1, 0.8) + bank * s * on,
        "v(u20_sn)": np.where(code7, 0.1, 0.8) - bank * s * on,
        "v(u00_sp)": np.where(code7, 0.1, 0.8) + bank * s * on,
        "v(u00_sn)": np.where(code7, 0.1, 0.8) - bank * s * on,
        "v(buf_gp)": 1.3 + 0.5 * s * on,
        "v(buf_gn)": 1.3 - 0.5 * s * on,
        "v(buf_vdf)": np.where(en, 1.75, 1.0),
        "v(div_in)": 0.9 + 0.5 * s * on,
        "v(div_x1)": 0.9 - 0.8 * s * on,
        "v(div_nf)": np.full_like(t, 0.02),
        "itail": np.where(on, np.where(code7, run7, run0), 0.0),
    }
    for name, when, volts in spikes:
        cols[name] = cols[name] + volts * np.clip(1 - np.abs(t - when) / 0.1e-9, 0, None)
    names = [n for n in NAMES if n != drop]
    data = np.column_stack([cols[n] for n in names])
    np.savetxt(path, data, fmt="%.9e", header=" ".join(names), comments=" ")


def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr, done.stdout


def rest_record(path, rest=1.8e-3, grow_at=None, en=1.8):
    """The rest record: 1.5 ns with EN held at `en`, the tail at `rest`, the tank a 1 mV noise-like
    swing that jumps to 0.6 V a side at `grow_at` (an oscillation grown too early)."""
    t = np.arange(0, 1.5e-9 + 5e-12 / 2, 5e-12)
    tank = 1e-3 * np.sin(2 * np.pi * 2.5e9 * t)
    if grow_at is not None:
        tank = np.where(t >= grow_at, 0.6 * np.sign(np.sin(2 * np.pi * 2.5e9 * t) + 1e-9), tank)
    cols = [t, np.full_like(t, en), 0.8 + tank, 0.8 - tank, np.full_like(t, rest)]
    names = ["time", "v(en)", "v(tankp)", "v(tankn)", "itail"]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e", header=" ".join(names), comments=" ")


def write(folder, lo, hi, lo_kw=None, hi_kw=None, **rest):
    record(folder / "swing_vt03.txt", *lo, **(lo_kw or {}))
    record(folder / "swing_vt15.txt", *hi, vt=1.5, **(hi_kw or {}))
    rest_record(folder / "swing_rest.txt", **rest)


def test_known_swing_currents_and_device_voltage(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15))
    code, fig, err, out = run(tmp_path)
    assert code == 0, err
    assert fig["vpp_mv"] == pytest.approx(600, rel=0.01)          # 4 x 0.15 V, code 7 at 1.5 V
    assert fig["tail_run_ma"] == pytest.approx(1.2, rel=0.01)
    assert fig["tail_rest_ma"] == pytest.approx(1.8, rel=0.01)
    assert fig["dev_max_v"] == pytest.approx(1.8, abs=0.002)      # VDD across the pull-up while EN is low
    assert "XMRP (VRB pull-up) gate to source" in out
    assert fig["tank_balance"] == pytest.approx(1.0, abs=0.002)
    assert "# xcore.xvar.XMVP (varactor, TANKP) gate to channel: 1.70" in out   # 1.5 V + 0.2 V


def test_worst_swing_in_both_orders(tmp_path):
    write(tmp_path, (0.30, 0.12), (0.25, 0.20))
    code, fig, err, _ = run(tmp_path)
    assert code == 0, err
    assert fig["vpp_mv"] == pytest.approx(480, rel=0.01)          # now the 0.3 V end is the worst
    write(tmp_path, (0.11, 0.20), (0.25, 0.20))
    code, fig, err, _ = run(tmp_path)
    assert code == 0, err
    assert fig["vpp_mv"] == pytest.approx(440, rel=0.01)          # and now code 0


@pytest.mark.parametrize("var_v, bank_v", [(0.5, 0.3), (0.7, 0.3)])
def test_worst_device_in_both_orders(tmp_path, var_v, bank_v):
    # a varactor gate pushed down after EN falls at code 0 (VTUNE 1.5 V), and a bit-0 switch's source
    # pushed below 0.1 V after EN falls at code 7 with its gate at VDD (VTUNE 0.3 V)
    write(tmp_path, (0.3, 0.2), (0.3, 0.2),
          lo_kw={"spikes": [("v(u00_sn)", 185e-9, -0.1 - bank_v)]},
          hi_kw={"spikes": [("v(var_gp)", 75e-9, -var_v)]})
    code, fig, err, out = run(tmp_path)
    assert code == 0, err
    if 1.5 + var_v > 1.8 + bank_v:
        assert fig["dev_max_v"] == pytest.approx(1.5 + var_v, abs=0.002)
        assert "worst device voltage: xcore.xvar.XMVP (varactor, TANKP) gate to channel" in out
        assert "vt15, EN falling at code 0" in out and "at 75.00 ns" in out
    else:
        assert fig["dev_max_v"] == pytest.approx(1.8 + bank_v, abs=0.002)
        assert "worst device voltage: xcore.xbank.xu00.XMS (bit 0 switch) gate to source" in out
        assert "vt03, EN falling at code 7" in out and "at 185.00 ns" in out


@pytest.mark.parametrize("above, below", [(2.05, 1.95), (1.95, 2.05)])
def test_device_voltage_counts_both_signs(tmp_path, above, below):
    # the TANKN varactor's gate driven above VTUNE (0.3 V) while EN is low, and below VTUNE (1.5 V)
    write(tmp_path, (0.3, 0.2), (0.3, 0.2), lo_kw={"spikes": [("v(var_gn)", 100e-9, 0.3 + above)]},
          hi_kw={"spikes": [("v(var_gn)", 190e-9, -(below - 1.5))]})
    code, fig, err, out = run(tmp_path)
    assert code == 0, err
    assert fig["dev_max_v"] == pytest.approx(max(above, below), abs=0.002)
    where = "vt03, EN falling at code 0" if above > below else "vt15, EN falling at code 7"
    assert f"XMVN (varactor, TANKN) gate to channel, v(var_gn) - v(vt), {where}" in out


@pytest.mark.parametrize("lo, hi, expected", [((0.90, 1.05), (1.0, 1.0), 0.90),
                                              ((0.95, 1.0), (1.0, 1.08), 1.08)])
def test_tank_balance_furthest_from_one(tmp_path, lo, hi, expected):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2), lo_kw={"balance": lo}, hi_kw={"balance": hi})
    code, fig, err, _ = run(tmp_path)
    assert code == 0, err
    assert fig["tank_balance"] == pytest.approx(expected, abs=0.005)


def test_unsettled_swing_fails(tmp_path):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2), lo_kw={"ramp": 0.3})
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and "vpp_mv" not in fig
    assert "not settled" in err


def test_band_that_does_not_step_fails(tmp_path):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2), lo_kw={"f0": 2.0e9, "f7": 2.5e9})     # code 7 above code 0
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and "vpp_mv" not in fig
    assert "BAND did not step" in err


def test_missing_second_enable_fails(tmp_path):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2), hi_kw={"en_edges": 1})
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and not fig
    assert "rise edges of EN" in err


def test_missing_record_fails(tmp_path):
    record(tmp_path / "swing_vt03.txt", 0.3, 0.2)
    rest_record(tmp_path / "swing_rest.txt")
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and not fig
    assert "no such record" in err


@pytest.mark.parametrize("column", ["itail", "v(var_gn)", "v(u00_sn)", "v(div_nf)"])
def test_missing_column_fails(tmp_path, column):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2), hi_kw={"drop": column})
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and not fig
    assert f"no vector {column}" in err


def test_garbled_record_fails(tmp_path):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2))
    (tmp_path / "swing_vt15.txt").write_text((CASES / "swing_garbled.txt").read_text())
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and not fig
    assert "not a number" in err


def test_no_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "=" not in done.stdout


def test_rest_current_known_and_factor_two(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15), rest=0.9e-3)
    code, fig, err, _ = run(tmp_path)
    assert code == 0, err
    assert fig["tail_rest_ma"] == pytest.approx(0.9, rel=0.01)


def test_rest_window_lost_to_early_growth_fails(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15), grow_at=0.4e-9)
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and "no rest window" in err and not fig


def test_rest_record_with_en_low_fails(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15), en=0.0)
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and "EN is not held high" in err


def test_missing_rest_record_fails(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15))
    (tmp_path / "swing_rest.txt").unlink()
    code, fig, err, _ = run(tmp_path)
    assert code != 0 and not fig
