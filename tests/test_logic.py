import pathlib
import re
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import logic  # noqa: E402
from waves import WaveError  # noqa: E402

# KNOWN TEXT
PARAMS = """# a parameter file as the model reads it
corner tt
l_h 5e-9
c0_f 7.5e-13
vdd_ref_v 1.8
cbit0_f 7e-14
cbit1_f 1.4e-13
cbit2_f 2.8e-13
cs_f_per_v 6e-15
cr_f_per_v -2.5e-15
slow_corner_hz 3e6
amplitude_v 0.9
common_v 0.95
am_static_per_v 0.8
am_ripple_per_v 1.1
cv 0.3 2.5e-13
cv 0.9 1.8e-13
cv 1.5 1.1e-13
"""


def run_text(set_name="tt", targets=range(36, 59), fails=(), counts=None, beyond=()):
    """A vvp log of one set as the bench prints it."""
    lines = [f"BAND set={set_name} code={c} f_hz=2.0e+09 count=40.000" for c in range(8)]
    for target in targets:
        lines.append(f"RESULT set={set_name} target={target} code=3 nearest=3 f_hz=2.109910e+09")
    lines.extend(fails)
    lines.extend(beyond)
    values = {"checks": 140, "failures": len(fails), "unknown_outputs": 0, "beyond_one_band": len(beyond)}
    values.update(counts or {})
    lines.extend(f"{name} = {value}" for name, value in values.items())
    return "\n".join(lines) + "\n"


FAIL_LINE = "FAIL set=tt case=search target=44 code=2 N(2)=43.559 N(3)=42.198: the code does not reach the target"


def test_counts_read():
    run = logic.parse_run(run_text(fails=[FAIL_LINE], counts={"checks": 695, "unknown_outputs": 3}), "tt")
    assert run["counts"] == {"checks": 695, "failures": 1, "unknown_outputs": 3, "beyond_one_band": 0}
    assert run["fails"][0]["case"] == "search" and run["fails"][0]["target"] == 44
    assert run["results"][44]["code"] == 3 and run["results"][44]["f_hz"] == pytest.approx(2.10991e9)


@pytest.mark.parametrize("name", ["checks", "failures", "unknown_outputs", "beyond_one_band"])
def test_missing_count_line_fails(name):
    text = re.sub(rf"(?m)^{name} = \d+\n", "", run_text())
    with pytest.raises(WaveError, match=name):
        logic.parse_run(text, "tt")


@pytest.mark.parametrize("name", ["checks", "failures", "unknown_outputs"])
def test_doubled_count_line_fails(name):
    with pytest.raises(WaveError, match=name):
        logic.parse_run(run_text() + f"{name} = 0\n", "tt")


def test_failure_lines_must_match_the_count():
    with pytest.raises(WaveError, match="failure lines"):
        logic.parse_run(run_text(fails=[FAIL_LINE], counts={"failures": 2}), "tt")
    with pytest.raises(WaveError, match="failure lines"):
        logic.parse_run(run_text(fails=[FAIL_LINE], counts={"failures": 0}), "tt")


def test_garbled_or_missing_results_fail():
    with pytest.raises(WaveError, match="targets"):
        logic.parse_run(run_text(targets=range(36, 58)), "tt")
    with pytest.raises(WaveError, match="another set"):
        logic.parse_run(run_text(targets=list(range(36, 59)) + [40]), "tt")
    with pytest.raises(WaveError, match="garbled"):
        logic.parse_run(run_text().replace("target=50 code=3", "target=50 code=x"), "tt")
    with pytest.raises(WaveError, match="without its set"):
        logic.parse_run(run_text(fails=[FAIL_LINE.replace("set=tt", "set=ff_hot")]), "tt")


def test_timeout_fails():
    with pytest.raises(WaveError, match="timed out"):
        logic.parse_run(run_text() + "TIMEOUT set=tt: the bench did not finish\n", "tt")


def test_known_miss_is_listed_not_counted(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("# SET CASE TARGET REASON\ntt search 44 band steps under one count\n")
    misses = logic.read_known_misses(listed)
    other = FAIL_LINE.replace("target=44", "target=45")
    run = logic.parse_run(run_text(fails=[FAIL_LINE, other], counts={"unknown_outputs": 2}), "tt")
    failures, unknown, checks, _, _, passing, lines = logic.tally([run], misses)
    assert (failures, unknown, checks) == (1, 2, 140)
    assert any(line.startswith("MISS") and "target=44" in line for line in lines)
    assert other in lines and passing == []
    clean = logic.parse_run(run_text(), "tt")
    assert logic.tally([clean], misses)[5] == [("tt", "search", 44)]


def test_garbled_known_miss_fails(tmp_path):
    listed = tmp_path / "misses.txt"
    listed.write_text("tt search forty-four no reason\n")
    with pytest.raises(WaveError, match="expected"):
        logic.read_known_misses(listed)
    with pytest.raises(WaveError, match="no file"):
        logic.read_known_misses(tmp_path / "none.txt")


# SCALED SETS
def test_scaled_set_moves_every_capacitance_alone():
    values, cv = logic.read_params(PARAMS)
    for factor in (1.15, 0.85):
        text = logic.scale_params(PARAMS, factor, "model_params_tt.txt")
        scaled, scaled_cv = logic.read_params(text)
        for name in logic.CAPACITANCES:
            assert scaled[name] == pytest.approx(values[name] * factor, rel=1e-12), name
        for name in logic.OTHERS:
            assert scaled[name] == values[name], name
        assert [v for v, _ in scaled_cv] == [v for v, _ in cv]
        assert [c for _, c in scaled_cv] == pytest.approx([c * factor for _, c in cv], rel=1e-12)
        assert "corner tt" in text and text.startswith("# made by benches/logic.py")
    assert set(logic.CAPACITANCES) | set(logic.OTHERS) == set(values)


def test_parameter_file_missing_a_value_fails():
    with pytest.raises(WaveError, match="cbit1_f"):
        logic.scale_params(PARAMS.replace("cbit1_f 1.4e-13\n", ""), 1.15, "model_params_tt.txt")
    with pytest.raises(WaveError, match="twice"):
        logic.read_params(PARAMS + "c0_f 7e-13\n")
    with pytest.raises(WaveError, match="cv points"):
        logic.read_params(PARAMS.replace("cv 0.9 1.8e-13\ncv 1.5 1.1e-13\n", ""))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(WaveError, match="no parameter file"):
        logic.parameter_sets(tmp_path, ["tt"], True, tmp_path)


# END TO END
def _figures(out):
    figures = {}
    for name in ("checks", "failures", "unknown_outputs"):
        found = re.findall(rf"(?m)^{name} = (\d+)$", out)
        assert len(found) == 1, f"{len(found)} lines '{name} = N':\n{out[-3000:]}"
        figures[name] = int(found[0])
    return figures


def test_bench_on_clean_logic_and_on_inverted_compare(tmp_path):
    """The bench at the tt sets on the logic as it is and on a copy with the planted inverted compare; CI's
    signoff run takes every set."""
    for corner in logic.CORNERS:
        source = ROOT / "tests" / "cases" / f"model_params_{corner}.txt"
        assert source.is_file(), f"{source} is missing: the bench runs on the parameters the model bench printed"
    copy = tmp_path / "copy"
    for part in ("benches/logic.py", "benches/logic_tb.sv", "benches/waves.py", "rtl/athermaltune_cal.sv",
                 "model/athermaltune_model.sv", "tests/cases/logic_known_misses.txt",
                 "tests/cases/model_params_tt.txt"):
        (copy / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / part, copy / part)
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i",
                              str(ROOT / "tests" / "faults" / "logic_inverted_compare.patch")],
                             capture_output=True, text=True)
    assert patched.returncode == 0, f"the fault no longer applies\n{patched.stdout}{patched.stderr}"
    clean = subprocess.Popen([sys.executable, str(ROOT / "benches" / "logic.py"), "--corners", "tt",
                              "--out", str(tmp_path / "clean")],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=ROOT)
    fault = subprocess.Popen([sys.executable, str(copy / "benches" / "logic.py"), "--corners", "tt",
                              "--out", str(tmp_path / "fault")],
                             stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, cwd=copy)
    clean_out, fault_out = clean.communicate()[0], fault.communicate()[0]
    assert clean.returncode == 0, clean_out[-3000:]
    assert fault.returncode == 0, fault_out[-3000:]
    figures = _figures(clean_out)
    assert figures["failures"] == 0 and figures["unknown_outputs"] == 0, clean_out[-3000:]
    assert figures["checks"] > 900, "fewer checks than the bench was written to make"
    assert _figures(fault_out)["failures"] > 0, "the bench passed the logic with its compare inverted"
