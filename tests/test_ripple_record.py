import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import ripple_record  # noqa: E402

RECORD = """corner f_mod_mhz transistor_dbc model_dbc diff_db
tt 5 -36.10 -35.20 0.90
tt 50 -40.00 -43.50 3.50
tt 20 -35.75 -35.60 0.15
"""


def test_record_rows_and_the_aim(tmp_path):
    path = tmp_path / "ripple_record.txt"
    path.write_text(RECORD)
    rows = ripple_record.read_record(path)
    assert rows[1] == ("tt", 50.0, -40.0, -43.5, 3.5)
    text = ripple_record.markdown("make ripple-record", rows)
    assert "| tt | 5 | -36.10 | -35.20 | 0.90 | yes |" in text
    assert "| tt | 50 | -40.00 | -43.50 | 3.50 | no |" in text
    assert "`make ripple-record`" in text


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(RuntimeError):
        ripple_record.read_record(tmp_path / "ripple_record.txt")
    path = tmp_path / "ripple_record.txt"
    path.write_text(RECORD.replace("-43.50", "n/a"))
    with pytest.raises(RuntimeError):
        ripple_record.read_record(path)
    path.write_text(RECORD.replace("corner f_mod_mhz", "corner mhz"))
    with pytest.raises(RuntimeError):
        ripple_record.read_record(path)


def test_a_run_without_its_record_fails(tmp_path):
    (tmp_path / "tt").mkdir()
    result = subprocess.run([sys.executable, os.path.join(ROOT, "model", "ripple_record.py"), "make ripple-record",
                             str(tmp_path / "tt")], capture_output=True, text=True)
    assert result.returncode != 0 and "0 ripple records" in result.stderr
