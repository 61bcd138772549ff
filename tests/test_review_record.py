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


def test_crossed_record_gives_each_corner_and_the_table(tmp_path):
    root = tmp_path / "extracted"
    crossed_run(root, "| Row | Limit |\n|---|---|\n| noise | missed 11.3 |\n")
    crossed_bench(root, "conv", "ss_hot_low", "cg_db = 13.5\nvn_nv = 11.31\npower_mw = 3.1\n")
    crossed_bench(root, "conv", "fs_cold", "cg_db = 16.25\nvn_nv = 7.5\npower_mw = 3.4\n")
    crossed_bench(root, "wake", "fs_cold", "Error: timestep too small\n")
    result = crossed(tmp_path, str(root), "ss_hot_low,fs_cold,ff_cold_high")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    rows = {line.split("|")[1].strip(): line for line in text.splitlines()
            if line.startswith("| ss_hot_low") or line.startswith("| fs_cold")
            or line.startswith("| ff_cold_high")}
    assert "| 13.50 | 11.31 | 3.10 |" in rows["ss_hot_low"]
    assert "| 16.25 | 7.50 | 3.40 |" in rows["fs_cold"]
    assert "failed: run.log: Error: timestep too small" in rows["fs_cold"]
    assert "failed: not run" in rows["ff_cold_high"]
    assert "| noise | missed 11.3 |" in text
    assert text.index("## 1.") < text.index("## 2.")


def test_crossed_record_without_a_table_fails(tmp_path):
    (tmp_path / "extracted").mkdir()
    result = crossed(tmp_path, str(tmp_path / "extracted"), "ss_hot_low")
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_crossed_record_without_its_corners_fails(tmp_path):
    crossed_run(tmp_path / "extracted", "| Row | Limit |\n|---|---|\n| noise | met 9.0 |\n")
    result = crossed(tmp_path, str(tmp_path / "extracted"))
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()
