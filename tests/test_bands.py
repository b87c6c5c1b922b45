import os
import shutil
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, HERE)
import waves  # noqa: E402
from synth import band_record  # noqa: E402
from waves import WaveError  # noqa: E402

SEG = 45e-9
BACK = 120e-9


def ladder(top_hz, step_hz, tuning):
    """{code: frequency}: code 0 at top_hz, each code step_hz lower, shifted down by tuning (Hz)."""
    return {c: top_hz - c * step_hz - tuning for c in range(8)}


def write_bands(folder, f_lo_vt, f_hi_vt, late=0.0, offset=0.0):
    # code 0 returns after code 7; for its first BACK - late seconds it sits `offset` Hz off
    for name, freqs in (("bands_vt0p3.txt", f_lo_vt), ("bands_vt1p5.txt", f_hi_vt)):
        schedule = [(0, 60e-9, freqs[0])] + [(c, SEG, freqs[c]) for c in range(1, 8)]
        schedule += [(0, BACK - late, freqs[0] + offset), (0, late, freqs[0])] if late else [(0, BACK, freqs[0])]
        band_record(os.path.join(folder, name), schedule)


def run(script, folder):
    return subprocess.run([sys.executable, os.path.join(ROOT, "benches", script), str(folder)],
                          capture_output=True, text=True)


def figures(stdout):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in stdout.splitlines()}


def test_known_bands(tmp_path):
    # bands 100 MHz apart, each 150 MHz wide: overlap (150 - 100) / 150 = 33.3 %
    write_bands(tmp_path, ladder(2.7e9, 100e6, 0), ladder(2.7e9, 100e6, 150e6))
    result = run("bands.py", tmp_path)
    assert result.returncode == 0, result.stderr
    fig = figures(result.stdout)
    assert fig["f_high_ghz"] == pytest.approx(2.7, abs=1e-3)
    assert fig["f_low_ghz"] == pytest.approx(2.7 - 0.7 - 0.15, abs=1e-3)
    assert fig["band3_lo_ghz"] == pytest.approx(2.25, abs=1e-3)
    assert fig["band3_hi_ghz"] == pytest.approx(2.4, abs=1e-3)
    assert fig["overlap_pct"] == pytest.approx(100 * 50 / 150, abs=0.5)
    # steps are ideal: settled within the first 8-cycle average
    assert fig["settle_ns"] < 5
    assert fig["settle_7to0_ns"] < 5


@pytest.mark.parametrize("offset", [5e6, -5e6])
def test_slow_return_to_code_0(tmp_path, offset):
    # code 0 after code 7 sits 5 MHz off for 40 ns, then on its final value: settles at 40 ns
    write_bands(tmp_path, ladder(2.7e9, 100e6, 0), ladder(2.7e9, 100e6, 150e6), late=80e-9, offset=offset)
    fig = figures(run("bands.py", tmp_path).stdout)
    assert fig["settle_7to0_ns"] == pytest.approx(40, abs=4)
    assert fig["settle_ns"] == pytest.approx(40, abs=4)
    assert fig["band0_hi_ghz"] == pytest.approx(2.7, abs=1e-3)


def test_swapped_bands_give_negative_overlap(tmp_path):
    # review R6: code 4 sits above code 3 (a bank bit that is too small)
    low = ladder(2.7e9, 100e6, 0)
    high = ladder(2.7e9, 100e6, 150e6)
    for table in (low, high):
        table[3], table[4] = table[4], table[3]
    write_bands(tmp_path, low, high)
    result = run("bands.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["overlap_pct"] < -30


@pytest.mark.parametrize("narrow", [1, 5])
def test_least_overlap_is_picked_wherever_it_is(tmp_path, narrow):
    # one band step of 130 MHz in place of 100 MHz: overlap there (150 - 130) / 150 = 13.3 %
    def table(tuning):
        freqs, f = {}, 2.7e9
        for c in range(8):
            freqs[c] = f - tuning
            f -= 130e6 if c == narrow - 1 else 100e6
        return freqs
    write_bands(tmp_path, table(0), table(150e6))
    fig = figures(run("bands.py", tmp_path).stdout)
    assert fig["overlap_pct"] == pytest.approx(100 * 20 / 150, abs=0.5)


def test_signed_overlap():
    assert waves.signed_overlap_pct((2.3e9, 2.5e9), (2.2e9, 2.4e9)) == pytest.approx(50)
    assert waves.signed_overlap_pct((2.3e9, 2.5e9), (2.0e9, 2.2e9)) == pytest.approx(-50)
    # reversed order: negative even where the spans overlap
    assert waves.signed_overlap_pct((2.2e9, 2.4e9), (2.3e9, 2.5e9)) == pytest.approx(-50)


def test_missing_record_fails(tmp_path):
    result = run("bands.py", tmp_path)
    assert result.returncode != 0
    assert "no such record" in result.stderr


def test_garbled_record_fails(tmp_path):
    shutil.copy(os.path.join(HERE, "cases", "record_garbled.txt"), tmp_path / "bands_vt0p3.txt")
    shutil.copy(os.path.join(HERE, "cases", "record_garbled.txt"), tmp_path / "bands_vt1p5.txt")
    result = run("bands.py", tmp_path)
    assert result.returncode != 0
    assert "bands:" in result.stderr


def test_missing_code_fails(tmp_path):
    schedule = [(0, 60e-9, 2.7e9)] + [(c, SEG, 2.7e9 - c * 1e8) for c in range(1, 7)] + [(0, BACK, 2.7e9)]
    band_record(tmp_path / "bands_vt0p3.txt", schedule)
    with pytest.raises(WaveError, match="codes"):
        waves.band_steps(tmp_path / "bands_vt0p3.txt", (0, 1, 2, 3, 4, 5, 6, 7, 0))


def test_overlap_mm_known_and_swapped(tmp_path):
    for name, tuning in (("overlap_vt0p3.txt", 0), ("overlap_vt1p5.txt", 150e6)):
        band_record(tmp_path / name, [(3, 60e-9, 2.4e9 - tuning), (4, 50e-9, 2.3e9 - tuning)])
    fig = figures(run("overlap_mm.py", tmp_path).stdout)
    assert fig["overlap_pct"] == pytest.approx(100 * 50 / 150, abs=0.5)
    for name, tuning in (("overlap_vt0p3.txt", 0), ("overlap_vt1p5.txt", 150e6)):
        band_record(tmp_path / name, [(3, 60e-9, 2.3e9 - tuning), (4, 50e-9, 2.4e9 - tuning)])
    assert figures(run("overlap_mm.py", tmp_path).stdout)["overlap_pct"] < 0
