# ----------------------------------------------------------------------------
# test_iq_post.py    Known-answer tests of the I/Q pair post-processor
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import iq_post
import mixmeas

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")

FULL = {"flo": 2.400e9, "frf": 2.402e9, "arf": 11e-3, "tstart": 0.1e-6, "tstop": 0.35e-6}
SHORT = {"flo": 2.400e9, "frf": 2.420e9, "arf": 11e-3, "tstart": 20e-9, "tstop": 70e-9}


def expected_irr(gain_db, phase_deg):
    ratio = 10 ** (gain_db / 20)
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * ratio * cosine + ratio ** 2)
                           / (1 - 2 * ratio * cosine + ratio ** 2))


def pair_signals(tones, gain_db=0.0, phase_deg=0.0, offset=(0.0, 0.0), drift=0.0,
                 swapped=False):
    """Waveforms of a linear pair: I follows cos, Q follows sin with the Q
    LO ahead, so the wanted tone lands at +IF."""
    time = np.arange(0, tones["tstop"] + 5e-12, 5e-12)
    if_hz = tones["frf"] - tones["flo"]
    amplitude = 10 * 0.9 * tones["arf"]
    phase = 2 * math.pi * if_hz * time
    path_i = amplitude * np.cos(phase) + offset[0] + drift * time
    path_q = (10 ** (gain_db / 20) * amplitude
              * np.sin(phase + math.radians(phase_deg)) + offset[1] - drift * time)
    if swapped:
        path_q = -path_q
    rf = 0.9 * tones["arf"] * np.sin(2 * math.pi * tones["frf"] * time)
    rf += 2e-3 * np.sin(2 * math.pi * tones["flo"] * time)
    return [time, 0.37 + path_i / 2, 0.37 - path_i / 2, 0.37 + path_q / 2,
            0.37 - path_q / 2, 0.5 + rf / 2, 0.5 - rf / 2, np.full_like(time, -5e-3)]


# ============================================================================
# Figures
# ============================================================================

@pytest.mark.parametrize("tones", [FULL, SHORT])
@pytest.mark.parametrize("gain_db, phase_deg", [(0.5, 2.0), (-0.3, -1.0)])
def test_known_imbalance(tones, gain_db, phase_deg):
    figures = iq_post.iq_figures(1.2, tones, *pair_signals(tones, gain_db, phase_deg))
    assert figures["cg_i_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["cg_q_db"] == pytest.approx(20.0 + gain_db, abs=0.01)
    assert figures["gain_imbalance_db"] == pytest.approx(gain_db, abs=1e-3)
    assert figures["phase_error_deg"] == pytest.approx(phase_deg, abs=1e-3)
    assert figures["irr_db"] == pytest.approx(expected_irr(gain_db, phase_deg), abs=0.05)
    assert figures["power_mw"] == pytest.approx(6.0, rel=1e-6)


def test_swapped_q_gives_negative_rejection():
    figures = iq_post.iq_figures(1.2, FULL, *pair_signals(FULL, 0.5, 2.0, swapped=True))
    assert figures["irr_db"] == pytest.approx(-expected_irr(0.5, 2.0), abs=0.05)


@pytest.mark.parametrize("tones", [FULL, SHORT])
def test_offset_and_drift_are_not_image(tones):
    clean = iq_post.iq_figures(1.2, tones, *pair_signals(tones, 0.2, 0.5))
    shifted = iq_post.iq_figures(1.2, tones, *pair_signals(
        tones, 0.2, 0.5, offset=(10e-3, -10e-3), drift=2e4))
    assert shifted["irr_db"] == pytest.approx(clean["irr_db"], abs=0.01)


def test_window_past_the_run_fails():
    signals = pair_signals(FULL)
    tones = dict(FULL, tstop=0.5e-6)
    with pytest.raises(mixmeas.MeasurementError):
        iq_post.iq_figures(1.2, tones, *signals)


# ============================================================================
# Script
# ============================================================================

def write_run(folder, tones, signals, tones_text=None):
    columns = []
    for signal in signals[1:]:
        columns += [signals[0], signal]
    np.savetxt(folder / "iq_tran.txt", np.column_stack(columns)[::4])
    if tones_text is None:
        tones_text = "".join(f"{name} = {value:.12e}\n" for name, value in tones.items())
    (folder / "iq_tones.txt").write_text(tones_text)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, "iq_post.py")],
                          env=environment, capture_output=True, text=True)


def test_script_end_to_end(tmp_path):
    write_run(tmp_path, SHORT, pair_signals(SHORT, 0.5, 2.0))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["irr_db"]) == pytest.approx(expected_irr(0.5, 2.0), abs=0.05)


@pytest.mark.parametrize("tones_text", ["", "flo = 2.4e9\nfrf = 2.42e9\n",
                                        "flo = 2.4e9 frf = 2.42e9\n"])
def test_script_fails_on_missing_or_garbled_tones(tmp_path, tones_text):
    write_run(tmp_path, SHORT, pair_signals(SHORT), tones_text)
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "irr_db" not in result.stdout


def test_script_fails_without_waveforms(tmp_path):
    write_run(tmp_path, SHORT, pair_signals(SHORT))
    (tmp_path / "iq_tran.txt").unlink()
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "irr_db" not in result.stdout
