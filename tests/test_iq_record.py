# ----------------------------------------------------------------------------
# test_iq_record.py    Tests of the I/Q pair runs table
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "iq_record.py")


def corner_text(gain_i, gain_q, irr):
    return (f"rf_in_mv = 9.60\ncg_i_db = {gain_i}\ncg_q_db = {gain_q}\n"
            f"gain_imbalance_db = {gain_q - gain_i}\nphase_error_deg = 0.25\n"
            f"irr_db = {irr}\npower_mw = 7.05\n")


LO_IRR = {0.90: 33.0, 0.95: 39.0, 1.00: 70.0, 1.05: 39.5, 1.10: 34.0}


def make_lo(root, irr_by_ratio):
    bench = root / "lo" / "spec" / "iq_short"
    bench.mkdir(parents=True, exist_ok=True)
    for ratio, irr in irr_by_ratio.items():
        folder = bench / f"tt_lo_q_ratio_{ratio:.2f}"
        folder.mkdir()
        if irr is not None:
            (folder / "post.log").write_text(corner_text(15.3, 15.3 - (1 - ratio) * 3, irr))


def make_tree(root, corners, image_irr=-41.5, lo=LO_IRR):
    for corner, text in corners.items():
        folder = root / "corners" / "spec" / "iq" / corner
        folder.mkdir(parents=True)
        if text is not None:
            (folder / "post.log").write_text("note: words are passed over\n" + text)
    folder = root / "image" / "spec" / "iq_image" / "tt"
    folder.mkdir(parents=True)
    if image_irr is not None:
        (folder / "post.log").write_text(corner_text(15.3, 15.3, image_irr))
    if lo is not None:
        make_lo(root, lo)


def run(root):
    return subprocess.run([sys.executable, SCRIPT, str(root / "out.md"), str(root / "corners"),
                           str(root / "image"), str(root / "lo")], capture_output=True, text=True)


def test_record_rows_and_worst(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.31, 15.25, 42.5),
                         "ff_hot": corner_text(13.0, 12.95, 38.25)})
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| tt | not recorded | 9.60 | 15.31 | 15.25 | -0.060 | +0.250 | 42.50 | 7.05 | yes |" in text
    assert "lowest path gain is 12.95 dB at ff_hot" in text
    assert "lowest IRR 38.25 dB at ff_hot" in text
    assert "No figures were recorded at ss_cold, sf_cold, ff_hot_low." in " ".join(text.split())
    assert "the sign convention holds" in text


@pytest.mark.parametrize("first, second, corner", [(36.0, 44.0, "tt"), (44.0, 36.0, "ss_cold")])
def test_record_worst_irr_in_both_orders(tmp_path, first, second, corner):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, first),
                         "ss_cold": corner_text(17.0, 17.0, second)})
    assert run(tmp_path).returncode == 0
    assert f"lowest IRR 36.00 dB at {corner}" in (tmp_path / "out.md").read_text()


@pytest.mark.parametrize("first, second, worst", [(12.5, 16.0, "12.50 dB at tt"),
                                                  (16.0, 12.5, "12.40 dB at ff_hot")])
def test_record_worst_gain_in_both_orders(tmp_path, first, second, worst):
    # the I path is the lower at tt and the Q path at ff_hot
    make_tree(tmp_path, {"tt": corner_text(first, first + 0.1, 40.0),
                         "ff_hot": corner_text(second, second - 0.1, 40.0)})
    assert run(tmp_path).returncode == 0
    assert f"lowest path gain is {worst}" in (tmp_path / "out.md").read_text()


def test_record_marks_a_missed_row(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 33.0), "sf_cold": corner_text(11.5, 11.6, 40.0)})
    assert run(tmp_path).returncode == 0
    text = (tmp_path / "out.md").read_text()
    assert text.count("| no |") == 2


def test_record_keeps_a_failed_corner(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 40.0), "ff_hot": None})
    (tmp_path / "corners" / "spec" / "iq" / "ff_hot" / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small\n")
    assert run(tmp_path).returncode == 0
    assert "| ff_hot | failed: run.log: doAnalyses: TRAN:  Timestep too small |" in (
        tmp_path / "out.md").read_text()


def test_record_says_when_the_image_reads_positive(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 40.0)}, image_irr=39.0)
    assert run(tmp_path).returncode == 0
    assert "the sign convention does not hold" in (tmp_path / "out.md").read_text()


def test_record_fails_when_no_corner_has_figures(tmp_path):
    make_tree(tmp_path, {"tt": None, "ff_hot": "irr_db = 40.0\n"})
    assert run(tmp_path).returncode != 0


def test_record_fails_on_a_missing_folder(tmp_path):
    assert run(tmp_path).returncode != 0


# ============================================================================
# LO amplitude imbalance
# ============================================================================

def image_amplitude(irr):
    return 10 ** (-irr / 20)


def test_lo_imbalance_rows_and_matching(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 70.0)})
    assert run(tmp_path).returncode == 0
    text = " ".join((tmp_path / "out.md").read_text().split())
    assert "| 0.90 (270 mV) | not recorded | 9.60 | 15.30 | 15.00 | -0.300 |" in text
    # 35 dB lies between 0.90 (33 dB) and 0.95 (39 dB), and between 1.05 and 1.10
    target = image_amplitude(35.0)
    low = 0.90 + (target - image_amplitude(33.0)) / (image_amplitude(39.0) - image_amplitude(33.0)) * 0.05
    high = 1.05 + (target - image_amplitude(39.5)) / (image_amplitude(34.0) - image_amplitude(39.5)) * 0.05
    assert f"at a ratio of {low:.3f}, {(1 - low) * 100:.1f} % below" in text
    assert f"at a ratio of {high:.3f}, {(high - 1) * 100:.1f} % above" in text
    assert 0.90 < low < 0.95 and 1.05 < high < 1.10
    assert f"within {min(1 - low, high - 1) * 100:.1f} %, before any mismatch" in text


@pytest.mark.parametrize("irr, words", [
    ({0.90: 33.0, 0.95: 39.0, 1.00: 70.0, 1.05: 45.0, 1.10: 38.0},
     ["% below", "stays above 35 dB up to a ratio of 1.10"]),
    ({0.90: 38.0, 0.95: 45.0, 1.00: 70.0, 1.05: 39.5, 1.10: 34.0},
     ["stays above 35 dB down to a ratio of 0.90", "% above"])])
def test_lo_imbalance_side_that_holds(tmp_path, irr, words):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 70.0)}, lo=irr)
    assert run(tmp_path).returncode == 0
    text = " ".join((tmp_path / "out.md").read_text().split())
    for word in words:
        assert word in text


def test_lo_imbalance_without_a_crossing_gives_no_bound(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 70.0)},
              lo={0.90: 38.0, 0.95: 45.0, 1.00: 70.0, 1.05: 45.0, 1.10: 38.0})
    assert run(tmp_path).returncode == 0
    text = " ".join((tmp_path / "out.md").read_text().split())
    assert "must therefore match" not in text
    assert "stays above 35 dB down to a ratio of 0.90" in text


def test_lo_imbalance_keeps_a_failed_run(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 70.0)},
              lo={0.90: None, 0.95: 39.0, 1.00: 70.0, 1.05: 39.5, 1.10: 34.0})
    (tmp_path / "lo" / "spec" / "iq_short" / "tt_lo_q_ratio_0.90" / "run.log").write_text(
        "doAnalyses: TRAN:  Timestep too small\n")
    assert run(tmp_path).returncode == 0
    text = (tmp_path / "out.md").read_text()
    assert "| 0.90 (270 mV) | failed: run.log: doAnalyses: TRAN:  Timestep too small |" in text
    assert "stays above 35 dB down to a ratio of 0.95" in " ".join(text.split())


def test_lo_imbalance_without_runs_fails(tmp_path):
    make_tree(tmp_path, {"tt": corner_text(15.0, 15.0, 70.0)}, lo={})
    result = run(tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()
