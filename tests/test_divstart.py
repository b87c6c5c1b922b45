import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import divstart  # noqa: E402
import waves  # noqa: E402

VDD = 1.8
DT = 5e-12
T_EN50 = 5.05e-9
NAMES = "time v(vdd) v(en) v(x1.tankp) v(x1.tankn) v(d16)"


def div_edges(first, periods):
    """Rising edges of DIV16: the first at `first`, then one after each period in `periods`."""
    return np.concatenate(([first], first + np.cumsum(periods)))


def record(path, f_tank, rises, stop=110e-9, tank_amp=0.3, high_after_last=None):
    """Write one record. DIV16 is high for the first half of each interval between listed rises."""
    t = np.arange(0, stop, DT)
    en = VDD * np.clip((t - 5e-9) / 100e-12, 0, 1)
    grow = np.clip((t - T_EN50) / 3e-9, 0, 1)
    noise = 1e-3 * np.random.default_rng(1).standard_normal(len(t))
    swing = tank_amp * grow * np.sin(2 * np.pi * f_tank * (t - T_EN50))
    tankp, tankn = 0.7 + swing + noise, 0.7 - swing - noise
    d16 = np.zeros_like(t)
    rises = list(rises)
    for start, stop_ in zip(rises[:-1], rises[1:]):
        d16[(t >= start) & (t < (start + stop_) / 2)] = VDD
    if rises:
        last = rises[-1]
        half = (rises[-1] - rises[-2]) / 2 if len(rises) > 1 else 1e-9
        d16[(t >= last) & (t < last + half)] = VDD
    if high_after_last is not None:
        d16[:] = high_after_last
    table = np.column_stack([t, np.full_like(t, VDD), en, tankp, tankn, d16])
    np.savetxt(path, table, header=NAMES, comments="", fmt="%.6e")
    return path


def measure(path):
    return divstart.startup_time(waves.read_table(path))


F = 2.5e9
P16 = 16 / F          # 6.4 ns


def test_known_answer(tmp_path):
    # DIV16 starts at 12 ns with the right period: the first full period ends at 18.4 ns
    path = record(tmp_path / "a.txt", F, div_edges(12e-9, [P16] * 14))
    assert measure(path) == pytest.approx(12e-9 + P16 - T_EN50, abs=20e-12)


def test_known_answer_low_band(tmp_path):
    f = 1.9e9
    path = record(tmp_path / "a.txt", f, div_edges(20e-9, [16 / f] * 10))
    assert measure(path) == pytest.approx(20e-9 + 16 / f - T_EN50, abs=20e-12)


@pytest.mark.parametrize("ratio", [8, 32])
def test_factor_of_two_in_period_fails(tmp_path, ratio):
    path = record(tmp_path / "a.txt", F, div_edges(12e-9, [ratio / F] * int(90e-9 * F / ratio)))
    with pytest.raises(waves.WaveError, match="none of DIV16"):
        measure(path)


@pytest.mark.parametrize("factor, good", [(1.07, False), (0.93, False), (1.03, True), (0.97, True)])
def test_period_tolerance(tmp_path, factor, good):
    path = record(tmp_path / "a.txt", F, div_edges(12e-9, [P16 * factor] * 13))
    if good:
        assert measure(path) == pytest.approx(12e-9 + P16 * factor - T_EN50, abs=20e-12)
    else:
        with pytest.raises(waves.WaveError):
            measure(path)


def test_wrong_periods_first_then_correct(tmp_path):
    # three divide-by-8 periods, then a correct run: the answer is the end of the first correct one
    edges = div_edges(12e-9, [8 / F] * 3 + [P16] * 12)
    path = record(tmp_path / "a.txt", F, edges)
    assert measure(path) == pytest.approx(edges[4] - T_EN50, abs=20e-12)


def test_a_lost_count_after_a_correct_period_moves_the_answer(tmp_path):
    edges = div_edges(12e-9, [P16] * 3 + [P16 * 1.5] + [P16] * 8)
    path = record(tmp_path / "a.txt", F, edges)
    assert measure(path) == pytest.approx(edges[5] - T_EN50, abs=20e-12)


def test_too_few_settled_periods_fails(tmp_path):
    edges = div_edges(12e-9, [8 / F] * 30 + [P16] * 2)
    path = record(tmp_path / "a.txt", F, edges, stop=edges[-1] + 1e-9)
    with pytest.raises(waves.WaveError, match="fewer than"):
        measure(path)


@pytest.mark.parametrize("level", [0.0, VDD])
def test_div16_never_toggles_fails(tmp_path, level):
    path = record(tmp_path / "a.txt", F, [], high_after_last=level)
    with pytest.raises(waves.WaveError, match="never gives a full period"):
        measure(path)


def test_dead_tank_fails(tmp_path):
    # DIV16 toggles at a plausible rate, but the tank holds only the noise: no tank period, no figure
    path = record(tmp_path / "a.txt", F, div_edges(12e-9, [P16] * 14), tank_amp=0.0)
    with pytest.raises(waves.WaveError, match="none of DIV16"):
        measure(path)


def test_enable_falling_instead_of_rising_fails(tmp_path):
    path = record(tmp_path / "a.txt", F, div_edges(12e-9, [P16] * 14))
    table = np.loadtxt(path, skiprows=1)
    table[:, 2] = VDD - table[:, 2]
    np.savetxt(path, table, header=NAMES, comments="", fmt="%.6e")
    with pytest.raises(waves.WaveError, match="no enable edge"):
        measure(path)


def test_edges_before_enable_are_not_counted(tmp_path):
    # a period that ends before EN can't be the answer
    edges = np.concatenate(([0.5e-9, 0.5e-9 + P16 / 8], div_edges(12e-9, [P16] * 14)))
    path = record(tmp_path / "a.txt", F, edges)
    assert measure(path) == pytest.approx(12e-9 + P16 - T_EN50, abs=20e-12)


def run_script(*paths):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "divstart.py"), *map(str, paths)],
                          capture_output=True, text=True, cwd=ROOT)


def figure(stdout):
    lines = [line for line in stdout.splitlines() if line.startswith("t_ns = ")]
    assert len(lines) == 1, stdout
    return float(lines[0].split("=")[1])


def test_worst_of_two_codes_in_both_orders(tmp_path):
    fast = record(tmp_path / "fast.txt", F, div_edges(12e-9, [P16] * 14))
    slow = record(tmp_path / "slow.txt", 2.0e9, div_edges(30e-9, [8e-9] * 9))
    want = (30e-9 + 8e-9 - T_EN50) * 1e9
    for pair in ((fast, slow), (slow, fast)):
        done = run_script(*pair)
        assert done.returncode == 0, done.stderr
        assert figure(done.stdout) == pytest.approx(want, abs=0.02)


def test_one_bad_code_gives_no_figure(tmp_path):
    good = record(tmp_path / "good.txt", F, div_edges(12e-9, [P16] * 14))
    bad = record(tmp_path / "bad.txt", F, [], high_after_last=0.0)
    for pair in ((good, bad), (bad, good)):
        done = run_script(*pair)
        assert done.returncode != 0
        assert "t_ns" not in done.stdout
        assert "never gives a full period" in done.stderr


def test_missing_record_fails(tmp_path):
    done = run_script(tmp_path / "nothing.txt")
    assert done.returncode != 0
    assert "no such record" in done.stderr
    assert "t_ns" not in done.stdout


@pytest.mark.parametrize("name, message", [("divstart_garbled.txt", "not a number"),
                                           ("divstart_ragged.txt", "fields where the header names")])
def test_garbled_record_fails(name, message):
    done = run_script(CASES / name)
    assert done.returncode != 0
    assert message in done.stderr
    assert "t_ns" not in done.stdout


def test_no_records_and_no_signoff_dir_fails():
    env_free = subprocess.run([sys.executable, str(ROOT / "benches" / "divstart.py")], capture_output=True,
                              text=True, cwd=ROOT, env={"PATH": "/usr/bin:/bin"})
    assert env_free.returncode != 0
    assert "SIGNOFF_DIR" in env_free.stderr


def test_record_without_div16_vector_fails(tmp_path):
    path = record(tmp_path / "a.txt", F, div_edges(12e-9, [P16] * 14))
    text = path.read_text().replace("v(d16)", "v(q4)", 1)
    path.write_text(text)
    with pytest.raises(waves.WaveError, match="no vector v\\(d16\\)"):
        measure(path)
