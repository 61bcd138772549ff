# ----------------------------------------------------------------------------
# test_pd_parts.py    Tests of the power-down current split by device
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

import mixmeas
import pd_parts_post

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "pd_parts_post.py")


def run_with(folder, case):
    shutil.copy(os.path.join(CASES, case), folder / "pd_parts.txt")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


def test_known_split_reads_the_window_only():
    total, devices = pd_parts_post.split(
        pd_parts_post.read_named_table(os.path.join(CASES, "pd_parts_known.txt")))
    assert total == pytest.approx(0.6e-6, rel=1e-9)
    assert devices["bias_xra"] == pytest.approx(0.3e-6, rel=1e-9)
    assert sum(devices.values()) == pytest.approx(total, rel=1e-9)


def test_script_prints_blocks_and_largest_devices(tmp_path):
    result = run_with(tmp_path, "pd_parts_known.txt")
    assert result.returncode == 0, result.stderr
    assert "i_pd_ua = 0.6\n" in result.stdout
    assert "parts_pct = 100\n" in result.stdout
    assert "block_bias_na = 300\n" in result.stdout
    assert "block_fold_na = 201\n" in result.stdout
    assert "dev_fold_xmf1_na = 200\n" in result.stdout
    assert "dev_fold_xmc1" not in result.stdout


@pytest.mark.parametrize("case", ["pd_parts_short.txt", "pd_parts_early_end.txt",
                                  "garbled_tran.txt"])
def test_script_refuses(tmp_path, case):
    result = run_with(tmp_path, case)
    assert result.returncode != 0
    assert "_na" not in result.stdout
    assert "i_pd_ua" not in result.stdout


def test_script_refuses_a_missing_table(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, SCRIPT], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "pd_parts.txt: no such file" in result.stderr


def test_split_needs_the_supply_column():
    columns = pd_parts_post.read_named_table(os.path.join(CASES, "pd_parts_known.txt"))
    del columns["total"]
    with pytest.raises(mixmeas.MeasurementError):
        pd_parts_post.split(columns)
