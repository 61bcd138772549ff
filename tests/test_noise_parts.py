# ----------------------------------------------------------------------------
# test_noise_parts.py    Tests of the noise grouping by block
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

import mixmeas
import noise_parts_post

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "noise_parts_post.py")


def test_known_groups_ignore_generator_lines():
    total, totals = noise_parts_post.device_totals(os.path.join(CASES, "noise_parts_known.txt"))
    grouped = noise_parts_post.group_totals(totals)
    assert total == pytest.approx(50e-9)
    assert grouped["gm"] == pytest.approx(30e-9)
    assert grouped["fold_source"] == pytest.approx(40e-9)
    assert grouped["quad"] == 0.0


def run_in(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


def test_script_prints_groups(tmp_path):
    for state in ("steered", "balanced"):
        shutil.copy(os.path.join(CASES, "noise_parts_known.txt"), tmp_path / f"noise_{state}.txt")
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "out_steered_gm_nv = 30\n" in result.stdout
    assert "out_balanced_fold_source_nv = 40\n" in result.stdout
    assert "dev_steered_xgm_xm1_nv = 30\n" in result.stdout
    assert "dev_steered_xfold_xrl1" not in result.stdout


def test_short_names():
    assert noise_parts_post.short_name("n.xdut.xcore.xgm.xm1.nsg13_lv_nmos") == "xgm_xm1"
    assert noise_parts_post.short_name("n.xdut.xcore.xfold.xrl1.nr1") == "xfold_xrl1"
    assert noise_parts_post.short_name("rib") == "rib"


def test_script_refuses_a_total_that_does_not_add_up(tmp_path):
    for state in ("steered", "balanced"):
        shutil.copy(os.path.join(CASES, "noise_parts_wrong_total.txt"), tmp_path / f"noise_{state}.txt")
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "_nv" not in result.stdout


@pytest.mark.parametrize("name", ["garbled_tran.txt", "absent.txt"])
def test_device_totals_refuses(name):
    with pytest.raises(mixmeas.MeasurementError):
        noise_parts_post.device_totals(os.path.join(CASES, name))
