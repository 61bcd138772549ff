# ----------------------------------------------------------------------------
# test_review_record.py    Tests of the design review runs table
# ----------------------------------------------------------------------------
import os
import subprocess
import sys

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "review_record.py")

FIGURES = {
    "steer": "steer_p_pct = 99.5\nsteer_n_pct = 98.25\n",
    "noise_parts": "out_steered_gm_nv = 44.0\nout_steered_cmfb_nv = 0\n",
    "cmfb": "ugb_mhz = 12.5\npm_deg = 63.25\n",
    "wake": "t_cm_out_us = 0.19\nt_wake_us = 0.21\n",
    "conv": "i_gm_ma = 2.1\ncg_db = 17.5\nvn_nv = 7.75\npower_mw = 3.5\nrf_in_mv = 10.0\n",
    "dcop": "i_gm_ua = 1048.0\nv_na = 0.81\nota_tail_ua = 41.5\n",
    "lo_sweep": "cg_lo_100mv_db = 7.84\ncg_lo_300mv_db = 15.87\n",
    "node_probe": ("node_loss_sp = 0.7965\nnode_loss_probe = 0.7168\nnode_sp_error_db = 0.916\n"
                   "quad_conversion = 0.5063\n"),
}


def make_tree(root, skip=None):
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "table.md").write_text("| Row | Limit |\n|---|---|\n| gain | at least 12 |\n")
    for bench, text in FIGURES.items():
        folder = root / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        if bench != skip:
            (folder / "post.log").write_text("note: words are passed over\n" + text)


def run(*arguments):
    return subprocess.run([sys.executable, SCRIPT, *map(str, arguments)],
                          capture_output=True, text=True)


def test_record_lists_each_figure(tmp_path):
    make_tree(tmp_path / "runs")
    result = run(tmp_path / "out.md", tmp_path / "runs")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| steer_n_pct | 98.25 |" in text
    assert "| pm_deg | 63.25 |" in text
    assert "| out_steered_gm_nv | 44 |" in text
    assert "out_steered_cmfb_nv" not in text
    assert "| gain | at least 12 |" in text
    assert "| node_sp_error_db | 0.916 |" in text


def test_record_marks_a_device_printed_at_one_corner_only(tmp_path):
    make_tree(tmp_path / "runs")
    folder = tmp_path / "runs" / "spec" / "noise_parts" / "ff_hot"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("out_steered_gm_nv = 40.5\ndev_steered_xgm_xm1_nv = 28.5\n")
    result = run(tmp_path / "out.md", tmp_path / "runs")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| dev_steered_xgm_xm1_nv | not printed | 28.5 |" in text


def test_record_fails_on_a_listed_figure_missing(tmp_path):
    make_tree(tmp_path / "runs")
    (tmp_path / "runs" / "spec" / "cmfb" / "tt" / "post.log").write_text("ugb_mhz = 12.5\n")
    result = run(tmp_path / "out.md", tmp_path / "runs")
    assert result.returncode != 0


def test_record_fails_on_a_bench_with_no_figures(tmp_path):
    make_tree(tmp_path / "runs", skip="cmfb")
    result = run(tmp_path / "out.md", tmp_path / "runs")
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_record_fails_without_a_specification_table(tmp_path):
    make_tree(tmp_path / "runs")
    (tmp_path / "runs" / "spec" / "table.md").unlink()
    result = run(tmp_path / "out.md", tmp_path / "runs")
    assert result.returncode != 0


def test_record_fails_on_a_missing_folder(tmp_path):
    result = run(tmp_path / "out.md", tmp_path / "absent")
    assert result.returncode != 0


# ============================================================================
# Crossed corners
# ============================================================================

CROSSED = os.path.join(os.path.dirname(__file__), "..", "scripts", "crossed_record.py")


def crossed_run(root, table):
    (root / "spec").mkdir(parents=True)
    (root / "spec" / "table.md").write_text(table)


def crossed_bench(root, bench, corner, text):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "run.log").write_text(text)


def crossed(tmp_path, *folders_and_corners):
    return subprocess.run([sys.executable, CROSSED, str(tmp_path / "out.md"), *folders_and_corners],
                          capture_output=True, text=True)


def mixer_and_pair(tmp_path):
    root, pair = tmp_path / "extracted", tmp_path / "pair"
    crossed_run(root, "| Row | Limit |\n|---|---|\n| noise | missed 11.3 |\n")
    crossed_run(pair, "| Row | Limit |\n|---|---|\n| iq_wakeup | met 0.27 |\n")
    return root, pair


def corner_rows(text, heading):
    """Rows of the table under heading, keyed by corner."""
    section = text[text.index(heading):]
    section = section[:section.index("\n## ", 1)] if "\n## " in section[1:] else section
    return {line.split("|")[1].strip(): line for line in section.splitlines()
            if line.startswith("| ") and not line.startswith("| Corner")}


def test_crossed_record_gives_each_corner_and_the_table(tmp_path):
    root, pair = mixer_and_pair(tmp_path)
    crossed_bench(root, "conv", "ss_hot_low", "cg_db = 13.5\nvn_nv = 11.31\npower_mw = 3.1\n")
    crossed_bench(root, "conv", "fs_cold", "cg_db = 16.25\nvn_nv = 7.5\npower_mw = 3.4\n")
    crossed_bench(root, "wake", "fs_cold", "Error: timestep too small\n")
    crossed_bench(root, "wake", "ss_hot_low",
                  "t_wake_us = 0.348\ncm_peak_v = 0.415\ncm_off_peak_v = 0.407\ncm_final_v = 0.3861\n")
    crossed_bench(root, "model", "ss_hot_low", "iip3_dbm = 6.7\nslope_1mhz = 3.14\n")
    result = crossed(tmp_path, str(root), str(pair), "ss_hot_low,fs_cold,ff_cold_high")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    rows = corner_rows(text, "## 1.")
    assert "| 13.50 | 11.31 | 3.10 |" in rows["ss_hot_low"]
    assert "| 0.348 | 0.415 | 0.407 | 0.386 |" in rows["ss_hot_low"]
    assert rows["ss_hot_low"].rstrip().endswith("| 6.70 |")
    assert "| 16.25 | 7.50 | 3.40 |" in rows["fs_cold"]
    assert "failed: run.log: Error: timestep too small" in rows["fs_cold"]
    assert "failed: not run" in rows["ff_cold_high"]
    assert "| noise | missed 11.3 |" in text
    assert "| iq_wakeup | met 0.27 |" in text
    assert text.index("## 1.") < text.index("## 2.") < text.index("## 3.")


def test_crossed_record_names_the_netlist_of_a_run_that_printed(tmp_path):
    root, pair = mixer_and_pair(tmp_path)
    crossed_bench(root, "conv", "ss_hot_low", "Error: timestep too small\n")
    crossed_bench(root, "wake", "ss_hot_low", "cm_final_v = 0.3862\n")
    (root / "spec" / "wake" / "ss_hot_low" / "cells.spice").write_text(
        "* mixer_core, extracted by magic\n.subckt mixer_core\n.ends\n")
    result = crossed(tmp_path, str(root), str(pair), "ss_hot_low")
    assert result.returncode == 0, result.stderr
    row = corner_rows((tmp_path / "out.md").read_text(), "## 1.")["ss_hot_low"]
    assert row.startswith("| ss_hot_low | extracted | failed: run.log: Error: timestep too small")
    assert "| 0.386 |" in row


def test_crossed_record_does_not_read_the_old_model_bench(tmp_path):
    root, pair = mixer_and_pair(tmp_path)
    crossed_bench(root, "model_twotone", "ss_hot_low", "iip3_dbm = 6.7\n")
    result = crossed(tmp_path, str(root), str(pair), "ss_hot_low")
    assert result.returncode == 0, result.stderr
    row = corner_rows((tmp_path / "out.md").read_text(), "## 1.")["ss_hot_low"]
    assert "6.70" not in row
    assert row.rstrip().endswith("| failed: not run |")


def test_crossed_record_gives_the_pair_at_each_corner(tmp_path):
    root, pair = mixer_and_pair(tmp_path)
    crossed_bench(pair, "wake_iq", "ss_cold_bcs",
                  "t_wake_us = 0.2712\ncm_peak_v = 0.3391\ncm_dip_v = 0.3012\n"
                  "cm_off_peak_v = 0.3305\ncm_final_i_v = 0.3098\ncm_final_q_v = 0.3121\n")
    crossed_bench(pair, "wake_iq", "ff_hot_wcs",
                  "t_wake_us = 0.2551\ncm_peak_v = 0.5204\ncm_dip_v = 0.3031\n"
                  "cm_off_peak_v = 0.4612\ncm_final_i_v = 0.4353\n")
    crossed_bench(pair, "wake_iq", "fs_cold", "Error: no convergence in transient\n")
    result = crossed(tmp_path, str(root), str(pair), "ss_cold_bcs,ff_hot_wcs,fs_cold,ss_hot_low")
    assert result.returncode == 0, result.stderr
    rows = corner_rows((tmp_path / "out.md").read_text(), "## 2.")
    assert rows["ss_cold_bcs"].startswith("| ss_cold_bcs | not recorded |")
    assert "| 0.271 | 0.339 | 0.301 | 0.331 | 0.310 | 0.312 |" in rows["ss_cold_bcs"]
    assert "| 0.435 | failed: printed no cm_final_q_v |" in rows["ff_hot_wcs"]
    assert "failed: run.log: Error: no convergence in transient" in rows["fs_cold"]
    assert "failed: not run" in rows["ss_hot_low"]


def test_crossed_record_without_a_table_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    crossed_run(tmp_path / "pair", "| Row | Limit |\n|---|---|\n| iq_wakeup | met 0.27 |\n")
    result = crossed(tmp_path, str(tmp_path / "extracted"), str(tmp_path / "pair"), "ss_hot_low")
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_crossed_record_without_the_pair_table_fails(tmp_path):
    crossed_run(tmp_path / "extracted", "| Row | Limit |\n|---|---|\n| noise | met 9.0 |\n")
    (tmp_path / "pair" / "spec").mkdir(parents=True)
    result = crossed(tmp_path, str(tmp_path / "extracted"), str(tmp_path / "pair"), "ss_hot_low")
    assert result.returncode != 0
    assert "pair" in result.stderr
    assert not (tmp_path / "out.md").exists()


def test_crossed_record_without_its_corners_fails(tmp_path):
    root, pair = mixer_and_pair(tmp_path)
    result = crossed(tmp_path, str(root), str(pair))
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()
