import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest
from test_swing import rest_record  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "startup.py"
CASES = ROOT / "tests" / "cases"

NAMES = ["time", "v(en)", "v(vdd)", "v(b2)", "v(tankp)", "v(tankn)", "v(vbp)", "v(vb)", "itail"]
T_EN, T_END, STEP, F = 5e-9, 120e-9, 5e-12, 2.4e9


def record(path, tau, amp=1.2, side_ratio=1.0, dead=False, slow_end=False, vbp_step=0.08, vb_step=-0.03,
           rest=1.5e-3):
    """A startup record: EN at 5 ns; differential amplitude `amp` (V peak) split between the nodes as
    side_ratio : 1; `dead` keeps only 1 mV of noise; `slow_end` keeps the envelope rising 10% over the
    last 20 ns; VBP and VB jump by `vbp_step` and `vb_step` at EN and relax with 65 ns, with a 10 mV
    overshoot of the other sign at 110 ns; the tail carries `rest` from EN on."""
    t = np.arange(0, T_END + STEP / 2, STEP)
    x = np.clip(t - T_EN, 0, None)
    if dead:
        diff = 1e-3 * np.random.default_rng(1).standard_normal(len(t))
    else:
        env = amp / (1 + 999 * np.exp(-x / tau)) * (t >= T_EN)
        if slow_end:
            env = env * (0.8 + 0.2 * (t / T_END) ** 4)
        diff = env * np.sin(2 * np.pi * F * t)
    p = side_ratio / (1 + side_ratio)
    after = (t >= T_EN) * np.exp(-x / 65e-9)
    bump = np.exp(-((t - 110e-9) / 3e-9) ** 2)
    vbp = 0.82 + vbp_step * after - 0.01 * np.sign(vbp_step) * bump
    vb = 0.41 + vb_step * after - 0.01 * np.sign(vb_step) * bump
    cols = {
        "time": t,
        "v(en)": np.where(t >= T_EN, 1.8, 0.0),
        "v(vdd)": np.full_like(t, 1.8),
        "v(b2)": np.zeros_like(t),
        "v(tankp)": 0.8 + p * diff,
        "v(tankn)": 0.8 - (1 - p) * diff,
        "v(vbp)": vbp,
        "v(vb)": vb,
        "itail": np.where(t >= T_EN, rest, 0.0),
    }
    np.savetxt(path, np.column_stack([cols[n] for n in NAMES]), fmt="%.9e", header=" ".join(NAMES),
               comments=" ")
    # the rest record that the deck writes before the EN edge (EN high from the DC point)
    rest_record(pathlib.Path(path).parent / "startup_rest.txt", rest=rest)

def run(folder):
    done = subprocess.run([sys.executable, str(SCRIPT), str(folder)], capture_output=True, text=True)
    figures = {}
    for line in done.stdout.splitlines():
        if "=" in line and not line.startswith("#"):
            name, value = line.split("=")
            figures[name.strip()] = float(value)
    return done.returncode, figures, done.stderr


def closed_form_ns(tau):
    # A logistic envelope A / (1 + 999 exp(-t / tau)) reaches 0.9 A at tau ln(9 x 999).
    return tau * math.log(9 * 999) * 1e9


def test_known_t90_and_side_figures(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    record(tmp_path / "startup_code7.txt", 1e-9, vbp_step=0.05, vb_step=-0.02, rest=1.2e-3)
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert closed_form_ns(1e-9) <= fig["t90_ns"] <= closed_form_ns(1e-9) + 0.5 / F * 1e9 + 0.01
    assert fig["rest_ma"] == pytest.approx(1.2, rel=0.01)         # the rest record, written last
    assert fig["vbp_excursion_mv"] == pytest.approx(80, rel=0.002)
    assert fig["vb_excursion_mv"] == pytest.approx(30, rel=0.002)


@pytest.mark.parametrize("net", ["vbp", "vb"])
@pytest.mark.parametrize("larger", ["startup_code0.txt", "startup_code7.txt"])
def test_excursion_is_the_larger_code_and_either_sign(tmp_path, net, larger):
    # the larger excursion is a fall on one code, a smaller rise on the other
    for name in ("startup_code0.txt", "startup_code7.txt"):
        step = -0.12 if name == larger else 0.05
        record(tmp_path / name, 1e-9, **{f"{net}_step": step})
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig[f"{net}_excursion_mv"] == pytest.approx(120, rel=0.002)
    code7 = "code 7" if larger.endswith("7.txt") else "code 0"
    out = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True).stdout
    assert f"largest {net.upper()} excursion: a fall, {code7}" in out


def test_small_excursion_reads_the_overshoot(tmp_path):
    # a 5 mV step, down to 1.0 mV by 110 ns, where the 10 mV overshoot of the other sign is the larger change
    for name in ("startup_code0.txt", "startup_code7.txt"):
        record(tmp_path / name, 1e-9, vbp_step=0.005)
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert fig["vbp_excursion_mv"] == pytest.approx(10 - 5 * math.exp(-105 / 65), rel=0.002)


def test_missing_vb_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    record(tmp_path / "startup_code7.txt", 1e-9)
    path = tmp_path / "startup_code7.txt"
    lines = path.read_text().splitlines()
    lines[0] = lines[0].replace("v(vb) ", "v(vx) ")
    path.write_text("\n".join(lines) + "\n")
    code, fig, err = run(tmp_path)
    assert code != 0 and "vb_excursion_mv" not in fig
    assert "no vector v(vb)" in err


@pytest.mark.parametrize("slow", ["startup_code0.txt", "startup_code7.txt"])
def test_worst_code_in_both_orders(tmp_path, slow):
    for name in ("startup_code0.txt", "startup_code7.txt"):
        record(tmp_path / name, 2e-9 if name == slow else 1e-9)
    code, fig, err = run(tmp_path)
    assert code == 0, err
    assert closed_form_ns(2e-9) <= fig["t90_ns"] <= closed_form_ns(2e-9) + 0.5 / F * 1e9 + 0.01


def test_dead_core_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    record(tmp_path / "startup_code7.txt", 1e-9, dead=True)
    code, fig, err = run(tmp_path)
    assert code != 0 and "t90_ns" not in fig
    assert "code 7" in err


def test_small_side_fails(tmp_path):
    # 0.9 V peak differential, but TANKN swings only 0.3 V of it
    record(tmp_path / "startup_code0.txt", 1e-9, amp=0.9, side_ratio=2.0)
    record(tmp_path / "startup_code7.txt", 1e-9)
    code, fig, err = run(tmp_path)
    assert code != 0 and "t90_ns" not in fig
    assert "TANKN" in err


def test_unsettled_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9, slow_end=True)
    record(tmp_path / "startup_code7.txt", 1e-9)
    code, fig, err = run(tmp_path)
    assert code != 0 and "t90_ns" not in fig
    assert "not settled" in err


def test_missing_record_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
    assert "no such record" in err


def test_garbled_record_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    (tmp_path / "startup_code7.txt").write_text((CASES / "startup_garbled.txt").read_text())
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
    assert "fields where the header names" in err


def test_rest_window_lost_to_early_growth_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    record(tmp_path / "startup_code7.txt", 1e-9)
    rest_record(tmp_path / "startup_rest.txt", grow_at=0.4e-9)
    code, fig, err = run(tmp_path)
    assert code != 0 and "no rest window" in err and "t90_ns" not in fig


def test_missing_rest_record_fails(tmp_path):
    record(tmp_path / "startup_code0.txt", 1e-9)
    record(tmp_path / "startup_code7.txt", 1e-9)
    (tmp_path / "startup_rest.txt").unlink()
    code, fig, err = run(tmp_path)
    assert code != 0 and not fig
