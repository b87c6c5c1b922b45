import math
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import pnoise  # noqa: E402
import pushing  # noqa: E402
from synth import stepped_tank, write_table  # noqa: E402
from waves import WaveError  # noqa: E402


def run(script, folder, env=None):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), str(folder)],
                          capture_output=True, text=True, env=env)


def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines()}


def pushing_record(path, f_lo, f_hi, v_lo=1.71, v_hi=1.89):
    sched = lambda f: [(0, 60e-9, f[0]), (4, 45e-9, f[4]), (7, 45e-9, f[7])]  # noqa: E731
    t, p1, n1, b = stepped_tank(sched(f_lo))
    _, p2, n2, c = stepped_tank(sched(f_hi))
    names = ["time", "v(x1.tankp)", "v(x1.tankn)", "v(b0)", "v(b1)", "v(b2)",
             "v(x2.tankp)", "v(x2.tankn)", "v(c0)", "v(c1)", "v(c2)", "v(vlo)", "v(vhi)"]
    cols = [t, p1, n1, *b, p2, n2, *c, np.full_like(t, v_lo), np.full_like(t, v_hi)]
    write_table(path, names, cols)


@pytest.mark.parametrize("sign", [1, -1])
def test_pushing_known_answer_worst_code(tmp_path, sign):
    # 18 MHz over 0.18 V at code 4 (100 MHz/V), 9 MHz at codes 0 and 7; either sign gives a magnitude
    f_lo = {0: 2.7e9, 4: 2.3e9, 7: 2.0e9}
    f_hi = {0: 2.7e9 + sign * 9e6, 4: 2.3e9 + sign * 18e6, 7: 2.0e9 + sign * 9e6}
    pushing_record(tmp_path / "pushing.txt", f_lo, f_hi)
    result = run("pushing.py", tmp_path)
    assert result.returncode == 0, result.stderr
    fig = figures(result.stdout)
    assert fig["mhz_per_v"] == pytest.approx(100, rel=0.03)
    assert fig["code0_mhz_per_v"] == pytest.approx(50, rel=0.05)


def test_pushing_worst_in_both_orders():
    f_lo = {0: 2.7e9, 4: 2.3e9, 7: 2.0e9}
    first = pushing.pushing_mhz_per_v(f_lo, {0: 2.72e9, 4: 2.301e9, 7: 2.0e9}, 1.71, 1.89)
    last = pushing.pushing_mhz_per_v(f_lo, {0: 2.7e9, 4: 2.301e9, 7: 2.02e9}, 1.71, 1.89)
    assert max(first.values()) == pytest.approx(111.1, rel=1e-3)
    assert max(last.values()) == pytest.approx(111.1, rel=1e-3)


def test_pushing_rejects_a_missing_step():
    with pytest.raises(WaveError):
        pushing.pushing_mhz_per_v({0: 1.0}, {0: 1.0}, 1.8, 1.8)


def test_pushing_missing_and_garbled(tmp_path):
    assert run("pushing.py", tmp_path).returncode != 0
    (tmp_path / "pushing.txt").write_text(open(os.path.join(HERE, "cases", "record_garbled.txt")).read())
    result = run("pushing.py", tmp_path)
    assert result.returncode != 0 and "pushing:" in result.stderr


def test_leeson_known_answer():
    # f0 2.4 GHz, 1 V differential peak, Rp 500 ohm (Q 6.63), F = 2 at 300 K: -122.66 dBc/Hz at 1 MHz
    in2 = 2 * 4 * pnoise.K_BOLTZMANN * 300 / 500
    assert pnoise.leeson_dbc(2.4e9, 1.0, 500, in2, 300) == pytest.approx(-122.66, abs=0.05)
    # twice the amplitude is 6 dB better
    assert pnoise.leeson_dbc(2.4e9, 2.0, 500, in2, 300) == pytest.approx(-128.68, abs=0.05)


def pnoise_records(folder, f0=2.4e9, amplitude=1.0, rp=500.0, factor=2.0, temp_c=26.85, g_sign=1):
    t = np.arange(0, 100e-9, 2e-12)
    vd = amplitude * np.sin(2 * np.pi * f0 * t)
    write_table(folder / "pnoise_tran.txt", ["time", "v(x1.tankp)", "v(x1.tankn)"],
                [t, 0.6 + vd / 2, 0.6 - vd / 2])
    freq = np.linspace(2.0e9, 3.0e9, 41)
    # Iac drives its current out of TANKP: the recorded voltage is -Z
    y = g_sign / rp + 1j * (2 * np.pi * freq * 1e-12 - 1 / (2 * np.pi * freq * 5e-9))
    z = -1 / y
    write_table(folder / "pnoise_ac.txt", ["frequency", "zr", "zi"], [freq, z.real, z.imag])
    in_density = np.full_like(freq, math.sqrt(factor * 4 * pnoise.K_BOLTZMANN * (temp_c + 273.15) / rp))
    write_table(folder / "pnoise_noise.txt", ["frequency", "inoise_spectrum"], [freq, in_density])


def test_pnoise_end_to_end(tmp_path):
    pnoise_records(tmp_path)
    env = dict(os.environ, SIGNOFF_TEMP="26.85")
    result = run("pnoise.py", tmp_path, env)
    assert result.returncode == 0, result.stderr
    fig = figures(result.stdout)
    assert fig["rp_ohm"] == pytest.approx(500, rel=1e-3)
    assert fig["noise_factor"] == pytest.approx(2.0, rel=1e-3)
    assert fig["l_1mhz_dbc"] == pytest.approx(-122.66, abs=0.1)


def test_pnoise_negative_loss_and_missing_temperature_fail(tmp_path):
    pnoise_records(tmp_path, g_sign=-1)
    env = dict(os.environ, SIGNOFF_TEMP="27")
    result = run("pnoise.py", tmp_path, env)
    assert result.returncode != 0 and "not positive" in result.stderr
    env.pop("SIGNOFF_TEMP")
    assert run("pnoise.py", tmp_path, env).returncode != 0


def test_pnoise_missing_records_fail(tmp_path):
    env = dict(os.environ, SIGNOFF_TEMP="27")
    result = run("pnoise.py", tmp_path, env)
    assert result.returncode != 0 and "no such record" in result.stderr
