"""Short tests of benches/swing.py on synthetic records with known answers."""
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "swing.py"
CASES = ROOT / "tests" / "cases"

NAMES = ["time", "v(op)", "v(on)", "v(en)", "v(vdd)", "v(vt)", "v(b2)", "v(x1.tankp)", "v(x1.tankn)",
         "v(x1.xcore.ns)", "v(x1.xcore.ps)", "v(x1.xcore.xvar.gp)", "v(x1.xcore.xbank.xu20.sp)",
         "v(x1.xcore.xbank.xu20.sn)", "itail"]
T_EN, T_BAND, T_END, STEP = 2e-9, 75e-9, 150e-9, 10e-12


def record(path, a0, a7, f0=2.5e9, f7=2.0e9, vt=0.3, rest=1.8e-3, run0=1.2e-3, run7=1.0e-3,
           ramp=0.0, drop=None):
    """A swing record: OUTP/OUTN = 0.75 V +- a sin (so 4a differential peak-to-peak), tank 0.6 V peak a
    side from 2 ns after EN, code 0 at f0 until BAND's edge, code 7 at f7 after; the tail at `rest` before
    the oscillation and run0/run7 after; `ramp` grows code 7's output swing by that share over the last
    20 ns (an unsettled swing); `drop` leaves out a column."""
    t = np.arange(0, T_END + STEP / 2, STEP)
    code7 = t >= T_BAND
    phase = np.cumsum(np.where(code7, f7, f0)) * STEP * 2 * np.pi
    s = np.sin(phase)
    on = t >= T_EN + 2e-9
    a = np.where(code7, a7, a0) * on
    if ramp:
        a = a * np.where(t > T_END - 20e-9, 1 + ramp * (t - (T_END - 20e-9)) / 20e-9, 1.0)
    tank = 0.6 * s * on
    cols = {
        "time": t,
        "v(op)": 0.75 + a * s,
        "v(on)": 0.75 - a * s,
        "v(en)": np.where(t >= T_EN, 1.8, 0.0),
        "v(vdd)": np.full_like(t, 1.8),
        "v(vt)": np.full_like(t, vt),
        "v(b2)": np.where(code7, 1.8, 0.0),
        "v(x1.tankp)": 0.8 + tank,
        "v(x1.tankn)": 0.8 - tank,
        "v(x1.xcore.ns)": np.full_like(t, 0.05),
        "v(x1.xcore.ps)": np.full_like(t, 1.6),
        "v(x1.xcore.xvar.gp)": 0.5 * s,
        "v(x1.xcore.xbank.xu20.sp)": 0.8 + 0.3 * s,
        "v(x1.xcore.xbank.xu20.sn)": 0.8 - 0.3 * s,
        "itail": np.where(t < T_EN + 2e-9, np.where(t >= T_EN, rest, 0.0), np.where(code7, run7, run0)),
    }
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
    return done.returncode, figures, done.stderr


def rest_record(path, rest=1.8e-3, grow_at=None, en=1.8):
    """The rest record: 1.5 ns with EN held at `en`, the tail at `rest`, the tank a 1 mV noise-like
    swing that jumps to 0.6 V a side at `grow_at` (an oscillation grown too early)."""
    t = np.arange(0, 1.5e-9 + STEP / 2, STEP)
    tank = 1e-3 * np.sin(2 * np.pi * 2.5e9 * t)
    if grow_at is not None:
        tank = np.where(t >= grow_at, 0.6 * np.sign(np.sin(2 * np.pi * 2.5e9 * t) + 1e-9), tank)
    cols = [t, np.full_like(t, en), 0.8 + tank, 0.8 - tank, np.full_like(t, rest)]
    names = ["time", "v(en)", "v(x1.tankp)", "v(x1.tankn)", "itail"]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e", header=" ".join(names), comments=" ")


def write(folder, lo, hi, **rest):
    record(folder / "swing_vt03.txt", *lo)
    record(folder / "swing_vt15.txt", *hi, vt=1.5)
    rest_record(folder / "swing_rest.txt", **rest)


def test_known_swing_and_currents(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15))
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["vpp_mv"] == pytest.approx(600, rel=0.01)          # 4 x 0.15 V, code 7 at 1.5 V
    assert fig["tail_run_ma"] == pytest.approx(1.2, rel=0.01)
    assert fig["tail_rest_ma"] == pytest.approx(1.8, rel=0.01)
    assert fig["var_vgs_v"] == pytest.approx(2.0, rel=0.01)       # 1.5 V + 0.5 V
    assert fig["var_vgb_v"] == pytest.approx(2.3, rel=0.01)       # 1.8 V + 0.5 V
    assert fig["bank_sw_vds_v"] == pytest.approx(0.6, rel=0.01)
    assert fig["pair_n_vgd_v"] == pytest.approx(1.2, rel=0.01)


def test_worst_case_in_both_orders(tmp_path):
    write(tmp_path, (0.30, 0.12), (0.25, 0.20))
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["vpp_mv"] == pytest.approx(480, rel=0.01)          # now the 0.3 V end is the worst
    write(tmp_path, (0.11, 0.20), (0.25, 0.20))
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["vpp_mv"] == pytest.approx(440, rel=0.01)          # and now code 0


def test_unsettled_swing_fails(tmp_path):
    record(tmp_path / "swing_vt03.txt", 0.3, 0.2, ramp=0.3)
    record(tmp_path / "swing_vt15.txt", 0.3, 0.2, vt=1.5)
    code, fig, err = run(tmp_path)
    assert code != 0 and "vpp_mv" not in fig
    assert "not settled" in err


def test_band_that_does_not_step_fails(tmp_path):
    record(tmp_path / "swing_vt03.txt", 0.3, 0.2, f0=2.0e9, f7=2.5e9)     # code 7 above code 0
    record(tmp_path / "swing_vt15.txt", 0.3, 0.2, vt=1.5)
    code, fig, err = run(tmp_path)
    assert code != 0 and "vpp_mv" not in fig
    assert "BAND did not step" in err


def test_missing_record_fails(tmp_path):
    record(tmp_path / "swing_vt03.txt", 0.3, 0.2)
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
    assert "no such record" in err


def test_missing_column_fails(tmp_path):
    write(tmp_path, (0.3, 0.2), (0.3, 0.2))
    record(tmp_path / "swing_vt15.txt", 0.3, 0.2, vt=1.5, drop="itail")
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
    assert "no vector itail" in err


def test_garbled_record_fails(tmp_path):
    record(tmp_path / "swing_vt03.txt", 0.3, 0.2)
    (tmp_path / "swing_vt15.txt").write_text((CASES / "swing_garbled.txt").read_text())
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
    assert "not a number" in err


def test_no_folder_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and "=" not in done.stdout


def test_rest_current_known_and_factor_two(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15), rest=0.9e-3)
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["tail_rest_ma"] == pytest.approx(0.9, rel=0.01)


def test_rest_window_lost_to_early_growth_fails(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15), grow_at=0.4e-9)
    code, fig, err = run(tmp_path)
    assert code != 0 and "no rest window" in err and not fig


def test_rest_record_with_en_low_fails(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15), en=0.0)
    code, fig, err = run(tmp_path)
    assert code != 0 and "EN is not held high" in err


def test_missing_rest_record_fails(tmp_path):
    write(tmp_path, (0.30, 0.20), (0.25, 0.15))
    (tmp_path / "swing_rest.txt").unlink()
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
