import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("cpu_table", ROOT / "doc" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu_table)

TICKS = cpu_table.TICKS


def fake_process(proc, pid, folder, user_ticks, system_ticks, start=1000, name="ngspice"):
    """A /proc entry: stat with utime and stime at fields 14 and 15 and starttime at 22."""
    base = proc / str(pid)
    base.mkdir(parents=True, exist_ok=True)
    fields = ["S", "1", "1", "1", "0", "-1", "0", "0", "0", "0", "0", str(user_ticks), str(system_ticks), "0", "0",
              "20", "0", "1", "0", str(start), "0"]
    (base / "stat").write_text(f"{pid} ({name} b) " + " ".join(fields) + "\n")
    if (base / "cwd").is_symlink():
        (base / "cwd").unlink()
    os.symlink(folder, base / "cwd")


@pytest.fixture
def tree(tmp_path):
    runs = tmp_path / "clone" / "build" / "signoff"
    for folder in ("athermaltune/spec/bands/tt", "athermaltune/spec/bands/ss_cold", "vco_core/spec/startup/tt",
                   "athermaltune/faults/rb_to_vdd/run/spec/startup/tt"):
        (runs / folder).mkdir(parents=True)
    return tmp_path, runs


def test_known_seconds_and_groups(tree):
    tmp_path, runs = tree
    proc = tmp_path / "proc"
    fake_process(proc, 11, runs / "athermaltune/spec/bands/tt", 3 * TICKS, 1 * TICKS)
    fake_process(proc, 12, runs / "athermaltune/spec/bands/ss_cold", 10 * TICKS, 0)
    fake_process(proc, 13, runs / "vco_core/spec/startup/tt", 7 * TICKS, 0)
    fake_process(proc, 14, runs / "athermaltune/faults/rb_to_vdd/run/spec/startup/tt", 5 * TICKS, 0)
    fake_process(proc, 15, tmp_path, 99 * TICKS, 0)
    seen = {}
    cpu_table.sample_once(proc, [str(tmp_path / "clone")], seen)
    assert sorted(seconds for seconds, _ in seen.values()) == [4.0, 5.0, 7.0, 10.0]
    text = cpu_table.table(list(seen.values()), str(runs))
    assert "| athermaltune | spec | bands | 14 |" in text
    assert "| vco_core | spec | startup | 7 |" in text
    assert "| athermaltune | faults | rb_to_vdd | 5 |" in text
    assert "| all sampled | | | 26 |" in text


def test_several_roots_and_fault_copies(tree):
    tmp_path, runs = tree
    proc = tmp_path / "proc"
    copy = tmp_path / "copy"
    copy.mkdir()
    fake_process(proc, 51, runs / "athermaltune/spec/bands/tt", 3 * TICKS, 0)
    fake_process(proc, 52, copy, 8 * TICKS, 0)
    fake_process(proc, 53, tmp_path, 99 * TICKS, 0)
    seen = {}
    cpu_table.sample_once(proc, [str(tmp_path / "clone"), str(copy)], seen)
    assert sorted(seconds for seconds, _ in seen.values()) == [3.0, 8.0]
    assert cpu_table.group("/var/tmp/signoff-x1/clone/build", str(runs)) == ("fault copies", "", "")


def test_last_reading_is_kept(tree):
    tmp_path, runs = tree
    proc = tmp_path / "proc"
    seen = {}
    fake_process(proc, 21, runs / "athermaltune/spec/bands/tt", 2 * TICKS, 0)
    cpu_table.sample_once(proc, str(tmp_path), seen)
    fake_process(proc, 21, runs / "athermaltune/spec/bands/tt", 6 * TICKS, 0)
    cpu_table.sample_once(proc, str(tmp_path), seen)
    assert [seconds for seconds, _ in seen.values()] == [6.0]
    # a new process under the same pid is another process
    fake_process(proc, 21, runs / "athermaltune/spec/bands/tt", 1 * TICKS, 0, start=5000)
    cpu_table.sample_once(proc, str(tmp_path), seen)
    assert sorted(seconds for seconds, _ in seen.values()) == [1.0, 6.0]


def test_garbled_stat_fails(tree):
    tmp_path, runs = tree
    proc = tmp_path / "proc"
    fake_process(proc, 31, runs, 1, 1)
    (proc / "31" / "stat").write_text("31 (ngspice) S 1 1\n")
    with pytest.raises(cpu_table.SampleError):
        cpu_table.sample_once(proc, str(tmp_path), {})
    fake_process(proc, 31, runs, 123, 456)
    (proc / "31" / "stat").write_text((proc / "31" / "stat").read_text().replace(" 123 456 ", " x y ", 1))
    with pytest.raises(cpu_table.SampleError):
        cpu_table.read_process(proc, 31)


def test_samples_file_missing_empty_or_garbled(tmp_path):
    assert cpu_table.main(["table", str(tmp_path / "none.txt"), "--root", str(tmp_path)]) == 1
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    assert cpu_table.main(["table", str(empty), "--root", str(tmp_path)]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12 1000 seconds /x\n")
    assert cpu_table.main(["table", str(garbled), "--root", str(tmp_path)]) == 1


def test_written_samples_read_back(tree):
    tmp_path, runs = tree
    proc = tmp_path / "proc"
    fake_process(proc, 41, runs / "athermaltune/spec/bands/tt", 4 * TICKS, 2 * TICKS)
    out = tmp_path / "samples.txt"
    cpu_table.sample(proc, str(tmp_path / "clone"), out, 0.01, watch=999)
    rows = cpu_table.read_samples(out)
    assert rows == [(6.0, str(runs / "athermaltune/spec/bands/tt"))]
