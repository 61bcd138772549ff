# ----------------------------------------------------------------------------
# test_antenna.py    Tests of the antenna deck's report reader
# ----------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

import antenna_check

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "antenna_check.py")


def case(name):
    return os.path.join(CASES, name)


# ============================================================================
# Report reader
# ============================================================================

def test_clean_report_has_no_items():
    assert antenna_check.read_report(case("antenna_clean.lyrdb")) == []


def test_en_violation_reads_the_cumulative_ratio():
    items = antenna_check.read_report(case("antenna_en_violation.lyrdb"))
    assert [item["rule"] for item in items] == ["Ant.b"] * 3
    assert [item["level"] for item in items] == ["Metal5", "Metal5", "TopMetal1"]
    assert items[0]["ratio"] == pytest.approx(228.405466667)
    assert items[0]["centre"] == pytest.approx((2.79, 19.43))
    assert items[1]["centre"] == pytest.approx((2.79, 21.27))


def test_summary_names_rule_count_and_worst():
    items = antenna_check.read_report(case("antenna_en_violation.lyrdb"))
    for item in items:
        item["net"] = "en"
    lines = antenna_check.summary("mixer_core", items)
    assert lines[0] == "mixer_core: 3 violations"
    assert "Ant.b" in lines[1] and "3 items" in lines[1]
    assert "worst ratio 228.4 at Metal5" in lines[1] and lines[1].endswith("nets en")


@pytest.mark.parametrize("order", [1, -1])
def test_worst_is_the_largest_in_either_order(order):
    items = [{"rule": "Ant.b", "level": "Metal4", "ratio": 205.0},
             {"rule": "Ant.b", "level": "Metal5", "ratio": 410.0},
             {"rule": "Ant.h", "level": None, "ratio": None}][::order]
    worst = antenna_check.worst_by_rule(items)
    assert worst["Ant.b"] == (2, 410.0, "Metal5")
    assert worst["Ant.h"] == (1, None, None)


@pytest.mark.parametrize("name", ["antenna_garbled.lyrdb", "antenna_no_ratio.lyrdb", "antenna_absent.lyrdb"])
def test_unreadable_reports_fail(name):
    with pytest.raises(antenna_check.AntennaError):
        antenna_check.read_report(case(name))


def test_report_without_the_rules_fails(tmp_path):
    text = open(case("antenna_clean.lyrdb")).read().replace("<name>Ant.h</name>", "<name>other</name>")
    path = tmp_path / "partial.lyrdb"
    path.write_text(text)
    with pytest.raises(antenna_check.AntennaError, match="Ant.h"):
        antenna_check.read_report(str(path))


# ============================================================================
# Whole check, with a stand-in deck
# ============================================================================

def run_check(tmp_path, report, code, deck=True, gds=True):
    kit = tmp_path / "kit"
    layout = tmp_path / "layout"
    layout.mkdir()
    if deck:
        path = kit / antenna_check.DECK
        path.parent.mkdir(parents=True)
        shutil.copy(case("antenna_fake_deck.py"), path)
    if gds:
        (layout / "mixer_core.gds").write_bytes(b"")
    environment = dict(os.environ, PDK_ROOT=str(kit), ANTENNA_REPORT=report and case(report),
                       ANTENNA_EXIT=str(code))
    return subprocess.run([sys.executable, SCRIPT, "--layout", str(layout), "--out", str(tmp_path / "out"),
                           "--cells", "mixer_core", "--no-nets"],
                          env=environment, capture_output=True, text=True)


def test_clean_cell_passes(tmp_path):
    result = run_check(tmp_path, "antenna_clean.lyrdb", 0)
    assert result.returncode == 0, result.stderr
    assert "mixer_core: 0 violations" in result.stdout


def test_violation_fails(tmp_path):
    result = run_check(tmp_path, "antenna_en_violation.lyrdb", 1)
    assert result.returncode == 1
    assert "mixer_core: 3 violations" in result.stdout
    assert "antenna rules broken in mixer_core" in result.stderr


@pytest.mark.parametrize("report, code, words", [
    ("antenna_garbled.lyrdb", 1, "unreadable"),
    ("", 1, "wrote no report"),
    ("", 0, "wrote no report"),
    ("antenna_clean.lyrdb", 1, "lists no violation"),
    ("antenna_en_violation.lyrdb", 0, "exited 0"),
])
def test_broken_runs_fail(tmp_path, report, code, words):
    result = run_check(tmp_path, report, code)
    assert result.returncode == 2
    assert words in result.stderr


def test_missing_gds_fails(tmp_path):
    result = run_check(tmp_path, "antenna_clean.lyrdb", 0, gds=False)
    assert result.returncode == 2
    assert "no layout" in result.stderr


def test_missing_deck_fails(tmp_path):
    result = run_check(tmp_path, "antenna_clean.lyrdb", 0, deck=False)
    assert result.returncode == 2
    assert "antenna deck is missing" in result.stderr
