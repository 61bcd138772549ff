# ----------------------------------------------------------------------------
# test_noise_period.py    Tests of the noise split over the LO period
# ----------------------------------------------------------------------------
import math
import os
import shutil
import subprocess
import sys

import pytest

import mixmeas
import noise_parts_post
import noise_period_post

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "noise_period_post.py")

# states 0 and 16 steered (50 nV), states 1 to 15 balanced (15 nV); over the
# 32 states the steered ones count once each and the balanced ones twice
TOTAL_NV = math.sqrt((2 * 50 ** 2 + 30 * 15 ** 2) / 32)
GM_NV = math.sqrt(2 * 30 ** 2 / 32)
QUAD_NV = math.sqrt(30 * 12 ** 2 / 32)
FOLD_NV = math.sqrt((2 * 40 ** 2 + 30 * 9 ** 2) / 32)

# flicker: 18 of the gm's 30 nV when steered, 6 of the quad's 12 nV at balance
FLICKER_PCT = 100 * (2 * 18 ** 2 + 30 * 6 ** 2) / (2 * 50 ** 2 + 30 * 15 ** 2)


def case(state):
    name = "noise_period_steered.txt" if state in (0, 16) else "noise_period_balanced.txt"
    return os.path.join(CASES, name)


def lay_out(folder, states=range(17), replace=None):
    for state in states:
        source = replace if replace and state == 5 else case(state)
        shutil.copy(source, folder / f"noise_state_{state}.txt")


def run_in(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


def test_state_weights():
    assert [noise_period_post.solved_state(index) for index in (0, 1, 15, 16, 17, 31)] == \
        [0, 1, 15, 16, 15, 1]
    assert noise_period_post.period_mean(list(range(17))) == pytest.approx(
        sum(min(index, 32 - index) ** 2 for index in range(32)) / 32)


def test_known_period_split():
    runs = [noise_period_post.read_state(case(state)) for state in range(17)]
    total, blocks, each, flicker = noise_period_post.period_figures(runs)
    assert total * 1e9 == pytest.approx(TOTAL_NV, rel=1e-6)
    assert blocks["gm"] * 1e9 == pytest.approx(GM_NV, rel=1e-6)
    assert blocks["quad"] * 1e9 == pytest.approx(QUAD_NV, rel=1e-6)
    assert blocks["fold_source"] * 1e9 == pytest.approx(FOLD_NV, rel=1e-6)
    assert sum(value ** 2 for value in blocks.values()) == pytest.approx(total ** 2)
    assert each["n.xdut.xcore.xgm.xm1.nsg13_lv_nmos"] == blocks["gm"]
    assert (flicker["gm"] / blocks["gm"]) ** 2 == pytest.approx(0.36, rel=1e-6)
    assert (flicker["quad"] / blocks["quad"]) ** 2 == pytest.approx(0.25, rel=1e-6)
    assert flicker["fold_source"] == 0.0


def test_flicker_lines_of_one_device_add_in_power():
    flicker = noise_parts_post.device_flicker(case(0))
    assert flicker == {"n.xdut.xcore.xgm.xm1.nsg13_lv_nmos": pytest.approx(18e-9)}


def test_script_prints_split(tmp_path):
    lay_out(tmp_path)
    result = run_in(tmp_path)
    assert result.returncode == 0, result.stderr
    assert f"out_nv = {TOTAL_NV:.5g}\n" in result.stdout
    assert "out_gm_nv = 7.5\n" in result.stdout
    assert f"share_fold_source_pct = {100 * (FOLD_NV / TOTAL_NV) ** 2:.4g}\n" in result.stdout
    assert f"dev_xquad_xms1_nv = {QUAD_NV:.4g}\n" in result.stdout
    assert f"flicker_pct = {FLICKER_PCT:.4g}\n" in result.stdout
    assert "flicker_gm_pct = 36\n" in result.stdout
    assert "flicker_load_pct" not in result.stdout


@pytest.mark.parametrize("replace", ["noise_period_garbled.txt", "noise_parts_wrong_total.txt",
                                     "garbled_tran.txt"])
def test_script_refuses_a_bad_state(tmp_path, replace):
    lay_out(tmp_path, replace=os.path.join(CASES, replace))
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "_nv" not in result.stdout


def test_script_refuses_a_missing_state(tmp_path):
    lay_out(tmp_path, states=range(16))
    result = run_in(tmp_path)
    assert result.returncode != 0
    assert "noise_state_16.txt" in result.stderr
    assert "_nv" not in result.stdout


def test_period_needs_every_solved_state():
    with pytest.raises(mixmeas.MeasurementError):
        noise_period_post.period_mean([1.0] * 16)
