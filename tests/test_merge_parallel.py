import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_parallel  # noqa: E402

CASES = ROOT / "tests" / "cases"


def merged_devices(lines):
    devices = {}
    for line in lines:
        if line.startswith("X") and "fet" in line:
            fields = line.split()
            values = dict(field.split("=") for field in fields[6:])
            devices[fields[0]] = (fields[1:6], {key: float(value) for key, value in values.items()})
    return devices


def test_parallel_copies_become_one_instance():
    lines = (CASES / "merge_extracted.spice").read_text().splitlines()
    devices = merged_devices(merge_parallel.merge(lines))
    # X0, X1 (drain and source swapped) and X2 are one 3-copy device; X3 differs in w, X4 in model
    assert sorted(devices) == ["X0", "X3", "X4"]
    nets, values = devices["X0"]
    assert values["m"] == 3
    assert values["w"] == 7.5 and values["l"] == 0.15
    # totals kept: drain area 3.0 + 0 (X1's source side) + 0, shared by three copies
    assert values["ad"] * 3 == pytest.approx(3.0)
    assert values["as"] * 3 == pytest.approx(1.5)
    assert values["pd"] * 3 == pytest.approx(20.0)
    assert "m" not in devices["X3"][1] and "m" not in devices["X4"][1]


def test_swapped_copy_keeps_its_areas_on_the_right_terminal():
    lines = [".subckt c A B G S",
             "X0 A G B S sky130_fd_pr__nfet_01v8 ad=4.0 pd=1 as=0 ps=1 w=1 l=0.15",
             "X1 B G A S sky130_fd_pr__nfet_01v8 ad=0 pd=1 as=2.0 ps=1 w=1 l=0.15",
             ".ends c"]
    (nets, values), = merged_devices(merge_parallel.merge(lines)).values()
    assert nets[0] == "A" and values["m"] == 2
    # X1's source is A: its 2.0 joins A's 4.0
    assert values["ad"] * 2 == pytest.approx(6.0)
    assert values["as"] == pytest.approx(0.0)


def test_other_lines_pass_through():
    lines = (CASES / "merge_extracted.spice").read_text().splitlines()
    merged = merge_parallel.merge(lines)
    assert "X5 D VSS sky130_fd_pr__res_high_po_0p35 l=8.4" in merged
    assert "Cw0 D G 1.5e-15" in merged
    assert merged[-1] == ".ends cell"


def test_garbled_transistor_fails():
    with pytest.raises(merge_parallel.NetlistError, match="w and l"):
        merge_parallel.merge((CASES / "merge_garbled.spice").read_text().splitlines())


def test_missing_input_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "layout" / "merge_parallel.py"), str(tmp_path / "none.spice"),
                          str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert run.returncode != 0
    assert not (tmp_path / "out.spice").exists()
