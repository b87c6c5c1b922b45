import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent


def test_rb_to_vdd_leaves_no_startup_figure(tmp_path):
    for tool in ("signoff", "patch", "ngspice"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on the PATH: this check can't run, and that is a failure")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT, copy, ignore=shutil.ignore_patterns(".git", "build", "__pycache__"))
    patched = subprocess.run(["patch", "-p1", "-d", str(copy), "-i",
                              str(ROOT / "tests" / "faults" / "rb_to_vdd.patch")],
                             capture_output=True, text=True, timeout=60)
    assert patched.returncode == 0, f"the fault no longer applies: {patched.stdout}{patched.stderr}"
    ran = subprocess.run(["signoff", "sim", "signoff/athermaltune.toml", "startup", "--corner", "tt",
                          "--out", "build/fault_rb"], cwd=copy, capture_output=True, text=True,
                         timeout=1200)
    post = copy / "build" / "fault_rb" / "spec" / "startup" / "tt" / "post.log"
    assert post.is_file(), f"the startup bench left no post log:\n{ran.stdout}{ran.stderr}"
    log = post.read_text()
    assert "no t90_ns figure" in log, log
    # a dead core: no oscillation at all, or a swing under the 0.4 V a side that the row needs
    assert "no oscillation" in log or "under the 0.4 V" in log, log
    assert "t90_ns =" not in log, log
