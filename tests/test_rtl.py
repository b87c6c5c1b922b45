import pathlib
import re
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "athermaltune_cal.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_athermaltune_cal.sv"


def _tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on the PATH: the logic's check can't run, and that is a failure")
    return path


def run_bench(rtl, folder):
    """Compile and run the bench on one copy of the logic; return (failures, unknown_outputs, log)."""
    vvp_file = folder / "tb.vvp"
    compiled = subprocess.run([_tool("iverilog"), "-g2012", "-s", "tb_athermaltune_cal", "-o", str(vvp_file),
                               str(rtl), str(BENCH)], capture_output=True, text=True, timeout=120)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed ({compiled.returncode}):\n{compiled.stdout}{compiled.stderr}")
    ran = subprocess.run([_tool("vvp"), "-n", str(vvp_file)], capture_output=True, text=True, timeout=300,
                         cwd=folder)
    log = ran.stdout + ran.stderr
    if ran.returncode != 0:
        pytest.fail(f"vvp exited with {ran.returncode}:\n{log[-3000:]}")
    counts = {}
    for name in ("failures", "unknown_outputs"):
        found = re.findall(rf"(?m)^{name} = (\d+)\s*$", ran.stdout)
        if len(found) != 1:
            pytest.fail(f"the bench printed {len(found)} lines '{name} = N', where one is needed:\n{log[-3000:]}")
        counts[name] = int(found[0])
    return counts["failures"], counts["unknown_outputs"], log


def test_logic_passes_its_bench(tmp_path):
    failures, unknown, log = run_bench(RTL, tmp_path)
    assert "TIMEOUT" not in log, log[-3000:]
    assert failures == 0, log[-3000:]
    assert unknown == 0, log[-3000:]
    checks = re.search(r"(?m)^checks = (\d+)", log)
    assert checks and int(checks[1]) > 500, "the bench made fewer checks than it was written to make"


@pytest.mark.parametrize("fault", ["logic_strict_compare", "logic_inverted_compare", "logic_force_search"])
def test_bench_catches_a_planted_fault(tmp_path, fault):
    """Each deliberate test bug in tests/faults/ is applied to a copy of the logic; the bench must fail."""
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    shutil.copy(RTL, copy / "rtl" / RTL.name)
    patched = subprocess.run([_tool("patch"), "-p1", "-d", str(copy), "-i",
                              str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, f"the fault no longer applies: update it\n{patched.stdout}{patched.stderr}"
    failures, _, _ = run_bench(copy / "rtl" / RTL.name, tmp_path)
    assert failures > 0, f"the bench passed the logic with {fault}"
