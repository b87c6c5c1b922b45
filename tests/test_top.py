import math
import pathlib
import subprocess
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import top  # noqa: E402
from waves import WaveError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.8
PARAMS = {"ntarget": 41.0, "vdd": VDD, "tforce": 1.46e-6, "tcode": 50e-9}
# a band table from 2.62 GHz (code 0) down to 1.93 GHz (code 7), steps uneven
FREQS = [2.62e9, 2.50e9, 2.39e9, 2.28e9, 2.19e9, 2.10e9, 2.01e9, 1.93e9]


TRIAL_S = 400e-9


def trial_codes(chosen):
    """The three codes that a search ending on `chosen` tries, MSB first."""
    return [4, (chosen & 4) | 2, (chosen & 6) | 1]


def record(chosen=5, t_done=1.335e-6, freqs=FREQS, idd_a=5.2e-3, done_rises=True, step=10e-12,
           end=1.87e-6, pins=None, trial_shift=(0.0, 0.0, 0.0), trials=None):
    """A record as the deck writes it (names as wrdata gives them), with known figures: code 0 from EN,
    the search's three trials of 400 ns each ending at t_done (codes `trials`, by default those of a
    search ending on `chosen`), each trial's frequency off its band by `trial_shift` (Hz), `chosen` up
    to tforce, then the forced codes."""
    t = np.arange(0.0, end + step / 2, step)
    tforce, tcode = PARAMS["tforce"], PARAMS["tcode"]
    en = np.where(t >= 20e-9, VDD, 0.0)
    done = np.where((t >= t_done) & done_rises, VDD, 0.0)
    frc = np.where(t >= tforce, VDD, 0.0)
    code = np.where(t < tforce, chosen, np.clip(((t - tforce) // tcode).astype(int), 0, 7))
    shift = np.zeros_like(t)
    starts = [t_done - (3 - k) * TRIAL_S for k in range(3)]
    code = np.where(t < starts[0], 0, code)
    for k, trial in enumerate(trials if trials is not None else trial_codes(chosen)):
        inside = (t >= starts[k]) & (t < starts[k] + TRIAL_S) & (t < t_done)
        code = np.where(inside, trial, code)
        shift = np.where(inside, trial_shift[k], shift)
    if pins is not None:
        code = pins(t, code)
    f = np.array(freqs)[code] + shift
    phase = 2 * np.pi * np.concatenate(([0.0], np.cumsum(f[:-1] * np.diff(t))))
    vtank = 1.2 * np.sin(phase + 0.3)
    # the supply delivers idd_a (negative into the source's + terminal), with a 2.4 GHz ripple
    idd = -idd_a * (1 + 0.3 * np.sin(2 * np.pi * 2.4e9 * t))
    columns = {"time": t, "vtank": vtank, "idd": idd, "v(en)": en, "v(done)": done, "v(frc)": frc,
               "v(b2)": VDD * ((code >> 2) & 1), "v(b1)": VDD * ((code >> 1) & 1), "v(b0)": VDD * (code & 1)}
    return {name.lower(): value for name, value in columns.items()}


def write(folder, table, params=PARAMS):
    names = list(table)
    data = np.column_stack([table[name] for name in names])
    np.savetxt(folder / "top.txt", data, fmt="%.9e", header=" ".join(names), comments="")
    (folder / "top_params.txt").write_text(" ".join(f"{key} {params[key]:g}" for key in top.PARAM_KEYS) + "\n")


def run_script(folder):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "top.py"), str(folder)],
                          capture_output=True, text=True, timeout=120)


# ---- nearest code, both orders of unequal distances ----------------------------------------------

def test_nearest_code_picks_the_nearer_of_two_unequal_distances():
    # f_t = 2.05 GHz: code 5 (2.10) is 50 MHz away, code 6 (2.01) is 40 MHz away
    assert top.nearest_codes(FREQS, 2.05e9) == [6]
    # f_t = 2.06 GHz: code 5 is 40 MHz away, code 6 is 50 MHz away
    assert top.nearest_codes(FREQS, 2.06e9) == [5]
    # the same two distances with the table reversed (a swapped band order must not matter)
    assert top.nearest_codes(FREQS[::-1], 2.05e9) == [1]
    assert top.nearest_codes(FREQS[::-1], 2.06e9) == [2]


def test_error_counts_bands_in_both_directions():
    f_t = 41 * 50e6                                  # 2.05 GHz: nearest code 6
    assert top.cal_error(6, FREQS, f_t) == 0
    assert top.cal_error(5, FREQS, f_t) == 1
    assert top.cal_error(7, FREQS, f_t) == 1
    assert top.cal_error(4, FREQS, f_t) == 2
    assert top.cal_error(0, FREQS, f_t) == 6


# ---- whole reductions on synthetic records -----------------------------------------------------

@pytest.mark.parametrize("chosen, error", [(6, 0), (5, 1), (4, 2)])
def test_figures_of_a_known_record(chosen, error):
    result = top.reduce(record(chosen=chosen), PARAMS)
    assert result["chosen"] == chosen
    assert result["nearest"] == [6]
    assert result["cal_error_bands"] == error
    assert result["cal_time_us"] == pytest.approx(1.335 - 0.02, abs=2e-5)
    assert result["idd_ma"] == pytest.approx(5.2, rel=0.01)
    for measured, known in zip(result["freqs"], FREQS):
        assert measured == pytest.approx(known, rel=1e-3)


def test_target_49_picks_the_code_near_2p45_ghz():
    params = dict(PARAMS, ntarget=49.0)              # 2.45 GHz: code 1 is 50 MHz away, code 2 60 MHz
    result = top.reduce(record(chosen=2), params)
    assert result["nearest"] == [1]
    assert result["cal_error_bands"] == 1


def test_a_tank_at_twice_the_frequency_reads_twice():
    doubled = [2 * f for f in FREQS]
    result = top.reduce(record(freqs=doubled), PARAMS)
    for measured, known in zip(result["freqs"], doubled):
        assert measured == pytest.approx(known, rel=1e-3)
    # at twice the frequency no code is near 2.05 GHz but the lowest
    assert result["nearest"] == [7]


@pytest.mark.parametrize("shift, worst", [((3e6, -7e6, 2e6), 1), ((-7e6, 3e6, 2e6), 0), ((2e6, 3e6, 7.5e6), 2)])
def test_drift_is_the_largest_trial_offset_either_sign(shift, worst):
    result = top.reduce(record(chosen=5, trial_shift=shift), PARAMS)
    assert [code for code, _ in result["trials"]] == [4, 6, 5]
    assert result["drift_hz"] == pytest.approx(max(abs(s) for s in shift), abs=0.05e6)
    assert result["drift_code"] == [4, 6, 5][worst]


def test_drift_of_a_settled_search_is_near_zero():
    result = top.reduce(record(chosen=2), PARAMS)
    assert [code for code, _ in result["trials"]] == [4, 2, 3]
    assert result["drift_hz"] < 0.05e6


def test_a_search_of_two_trials_fails():
    # the third trial's code equals the second's, so the pins change twice
    with pytest.raises(WaveError, match="change code 2 times"):
        top.reduce(record(chosen=5, trials=[4, 6, 6]), PARAMS)


def test_a_trial_of_the_wrong_length_fails():
    def late_third(t, code):
        third = (t >= 1.335e-6 - TRIAL_S) & (t < 1.335e-6 - TRIAL_S + 30e-9)
        return np.where(third, 6, code)
    with pytest.raises(WaveError, match="reference periods"):
        top.reduce(record(chosen=5, pins=late_third), PARAMS)


def test_done_time_is_measured_not_assumed():
    early = top.reduce(record(t_done=1.30e-6), PARAMS)
    late = top.reduce(record(t_done=1.34e-6), PARAMS)
    assert early["cal_time_us"] == pytest.approx(1.28, abs=2e-5)
    assert late["cal_time_us"] == pytest.approx(1.32, abs=2e-5)


# ---- records that must fail --------------------------------------------------------------------

def test_done_never_rising_fails():
    with pytest.raises(WaveError, match="done never rose"):
        top.reduce(record(done_rises=False), PARAMS)


def test_done_rising_too_late_for_the_current_window_fails():
    with pytest.raises(WaveError, match="before forcing"):
        top.reduce(record(t_done=1.40e-6), PARAMS)


def test_a_supply_that_absorbs_current_fails():
    with pytest.raises(WaveError, match="not a supply current"):
        top.reduce(record(idd_a=-5.2e-3), PARAMS)


def test_pins_not_holding_the_forced_code_fail():
    def stuck_bit0(t, code):
        return np.where(t >= PARAMS["tforce"], code & ~1, code)
    with pytest.raises(WaveError, match="force_band sets 1"):
        top.reduce(record(pins=stuck_bit0), PARAMS)


def test_a_dead_tank_fails():
    table = record()
    table["vtank"] = 1e-3 * np.ones_like(table["vtank"])
    with pytest.raises(WaveError, match="oscillating"):
        top.reduce(table, PARAMS)


def test_a_record_cut_short_fails():
    with pytest.raises(WaveError, match="before the last forced code ends"):
        top.reduce(record(end=1.8e-6), PARAMS)


def test_script_prints_figures_from_a_written_record(tmp_path):
    write(tmp_path, record(chosen=5, step=20e-12))
    ran = run_script(tmp_path)
    assert ran.returncode == 0, ran.stderr
    figures = dict(line.split(" = ") for line in ran.stdout.splitlines() if " = " in line)
    assert set(figures) == {"cal_error_bands", "cal_time_us", "idd_ma", "drift_mhz"}
    assert float(figures["cal_error_bands"]) == 1
    assert float(figures["idd_ma"]) == pytest.approx(5.2, rel=0.01)


def test_script_fails_where_done_never_rises(tmp_path):
    write(tmp_path, record(done_rises=False, step=20e-12))
    ran = run_script(tmp_path)
    assert ran.returncode != 0
    assert "done never rose" in ran.stderr
    assert " = " not in ran.stdout


def test_script_fails_on_a_missing_record(tmp_path):
    (tmp_path / "top_params.txt").write_text("ntarget 41 vdd 1.8 tforce 1.46e-06 tcode 5e-08\n")
    ran = run_script(tmp_path)
    assert ran.returncode != 0
    assert "no such record" in ran.stderr


@pytest.mark.parametrize("case", ["top_garbled.txt", "top_ragged.txt"])
def test_script_fails_on_a_garbled_record(tmp_path, case):
    (tmp_path / "top.txt").write_text((CASES / case).read_text())
    (tmp_path / "top_params.txt").write_text("ntarget 41 vdd 1.8 tforce 1.46e-06 tcode 5e-08\n")
    ran = run_script(tmp_path)
    assert ran.returncode != 0
    assert "top.py:" in ran.stderr
    assert " = " not in ran.stdout


@pytest.mark.parametrize("text", ["", "ntarget 41 vdd 1.8\n", "ntarget forty-one vdd 1.8 tforce 1.5e-06 tcode 6e-08\n",
                                  "ntarget 41.5 vdd 1.8 tforce 1.5e-06 tcode 6e-08\n"])
def test_garbled_parameters_fail(tmp_path, text):
    (tmp_path / "top_params.txt").write_text(text)
    with pytest.raises(WaveError):
        top.read_params(tmp_path / "top_params.txt")
