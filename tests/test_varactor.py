import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import varactor  # noqa: E402
from synth import write_table  # noqa: E402
from waves import WaveError  # noqa: E402


def capacitor_record(path, c, vtune, f=2.3e9, amp=1.0):
    """A linear capacitor c driven by amp sin(wt): i = c dv/dt."""
    t = np.arange(0, 4e-9, 1e-12)
    v = amp * np.sin(2 * np.pi * f * t)
    i = c * amp * 2 * np.pi * f * np.cos(2 * np.pi * f * t)
    write_table(path, ["time", "vd", "ip", "vtr"], [t, v, i, np.full_like(t, vtune)])


def test_c_avg_of_a_linear_capacitor():
    t = np.arange(0, 4e-9, 1e-12)
    v = np.sin(2 * np.pi * 2.3e9 * t)
    i = 100e-15 * 2 * np.pi * 2.3e9 * np.cos(2 * np.pi * 2.3e9 * t)
    assert varactor.c_avg(t, v, i) == pytest.approx(100e-15, rel=0.01)
    # a resistor's current (in phase with v) is no capacitance of the same size: scaled by 1/w, not 1
    assert varactor.c_avg(t, v, v / 1e3) == pytest.approx(1e-3 / (2 * np.pi * 2.3e9), rel=0.01)


def test_known_range_and_order(tmp_path):
    caps = {0.3: 70e-15, 0.6: 80e-15, 0.9: 140e-15, 1.2: 230e-15, 1.5: 270e-15}
    for k, (vt, c) in enumerate(caps.items()):
        capacitor_record(tmp_path / f"varactor_{k}.txt", c, vt)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "varactor.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    fig = {l.split("=")[0].strip(): float(l.split("=")[1]) for l in result.stdout.splitlines()}
    assert fig["dc_ff"] == pytest.approx(200, rel=0.01)
    assert fig["c_min_ff"] == pytest.approx(70, rel=0.01)
    assert fig["c_ff_vt0p9"] == pytest.approx(140, rel=0.01)


def test_missing_vtune_and_garbled_fail(tmp_path):
    capacitor_record(tmp_path / "varactor_0.txt", 70e-15, 0.3)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "varactor.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0 and "records at VTUNE" in result.stderr
    (tmp_path / "varactor_1.txt").write_text(open(os.path.join(HERE, "cases", "record_garbled.txt")).read())
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "varactor.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_still_drive_fails():
    t = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(WaveError):
        varactor.c_avg(t, np.zeros_like(t), np.zeros_like(t))
