# ----------------------------------------------------------------------------
# test_iq.py    Known-answer tests of the I/Q pair's readers
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import iq_post
import mixmeas
import wake_post
from waveforms import power_down

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")
CASES = os.path.join(os.path.dirname(__file__), "cases")

IF_HZ = 2e6
TONES = {"flo": 2.400e9, "frf": 2.402e9, "arf": 0.011, "tstart": 0.1e-6, "tstop": 0.35e-6}
RF_PEAK = 0.01
OUT_PEAK = 0.06


def irr_from_balance(gain_ratio, phase_error_deg):
    """Image rejection of a pair with Q/I gain ratio g and quadrature error
    phi: 10 log10((1 + 2 g cos phi + g^2) / (1 - 2 g cos phi + g^2))."""
    cosine = 2 * gain_ratio * math.cos(math.radians(phase_error_deg))
    return 10 * math.log10((1 + cosine + gain_ratio ** 2) / (1 - cosine + gain_ratio ** 2))


def pair_signals(z, rf_hz=2.402e9, lo_leak=0.0, stop=0.35e-6):
    """Waveforms of the pair for a complex IF z(time) = I + jQ."""
    time = np.linspace(0, stop, int(stop / 5e-12) + 1)
    rf = RF_PEAK * np.cos(2 * math.pi * rf_hz * time + 0.2)
    rf = rf + lo_leak * np.cos(2 * math.pi * 2.400e9 * time)
    out = z(time)
    return [time, 0.35 + out.real / 2, 0.35 - out.real / 2, 0.35 + out.imag / 2,
            0.35 - out.imag / 2, 0.5 + rf / 2, 0.5 - rf / 2, np.full_like(time, -5e-3)]


def balanced(gain_ratio=1.0, phase_error_deg=0.0, offset=0.0, drift=0.0, if_hz=IF_HZ):
    """I = A cos(w t), Q = g A sin(w t + phi), with an offset and a drift."""
    def z(time):
        phase = 2 * math.pi * if_hz * time + 0.7
        in_phase = OUT_PEAK * np.cos(phase)
        quadrature = gain_ratio * OUT_PEAK * np.sin(phase + math.radians(phase_error_deg))
        return in_phase + offset + drift * time + 1j * (quadrature + offset - drift * time)
    return z


def sidebands(upper, lower):
    def z(time):
        phase = 2 * math.pi * IF_HZ * time
        return upper * np.exp(1j * (phase + 0.3)) + lower * np.exp(-1j * (phase - 1.1))
    return z


def figures(z, tones=TONES, **options):
    return iq_post.iq_figures(1.2, tones, *pair_signals(z, **options))


# ============================================================================
# Gain, balance and image rejection
# ============================================================================

def test_known_gain_and_power():
    result = figures(balanced())
    assert result["rf_in_mv"] == pytest.approx(10.0, rel=1e-4)
    assert result["cg_i_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)
    assert result["cg_q_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)
    assert result["power_mw"] == pytest.approx(6.0, rel=1e-6)
    assert result["irr_db"] > 80


@pytest.mark.parametrize("gain_db, phase_deg", [(0.5, 0.0), (0.0, 3.6), (-0.3, -2.0), (0.2, 1.1)])
def test_known_imbalance_gives_the_formula(gain_db, phase_deg):
    ratio = 10 ** (gain_db / 20)
    result = figures(balanced(ratio, phase_deg))
    assert result["gain_imbalance_db"] == pytest.approx(gain_db, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(phase_deg, abs=1e-3)
    assert result["irr_db"] == pytest.approx(irr_from_balance(ratio, phase_deg), abs=0.01)


def test_half_a_degree_is_far_from_one_degree():
    half, whole = figures(balanced(1.0, 0.5)), figures(balanced(1.0, 1.0))
    assert half["irr_db"] - whole["irr_db"] == pytest.approx(6.02, abs=0.05)


@pytest.mark.parametrize("upper, lower", [(0.06, 0.002), (0.002, 0.06), (0.05, 0.01), (0.01, 0.05)])
def test_sidebands_in_both_orders(upper, lower):
    result = figures(sidebands(upper, lower))
    assert result["irr_db"] == pytest.approx(20 * math.log10(upper / lower), abs=1e-3)


def test_swapped_q_is_negative():
    right = figures(balanced(1.05, 1.0))
    swapped_signals = pair_signals(balanced(1.05, 1.0))
    swapped_signals[3], swapped_signals[4] = swapped_signals[4], swapped_signals[3]
    swapped = iq_post.iq_figures(1.2, TONES, *swapped_signals)
    assert right["irr_db"] > 30
    assert swapped["irr_db"] == pytest.approx(-right["irr_db"], abs=1e-6)


def test_i_and_q_exchanged_is_negative():
    signals = pair_signals(balanced(1.0, 1.0))
    exchanged = [signals[0], signals[3], signals[4], signals[1], signals[2]] + signals[5:]
    assert iq_post.iq_figures(1.2, TONES, *exchanged)["irr_db"] < -30


def test_image_tone_reads_negative():
    tones = dict(TONES, frf=2.398e9)
    result = figures(sidebands(0.001, 0.06), tones=tones, rf_hz=2.398e9)
    assert result["irr_db"] == pytest.approx(-35.56, abs=0.01)


def test_offset_leaves_the_image_rejection():
    clean = figures(balanced(1.02, 0.8))
    offset = figures(balanced(1.02, 0.8, offset=0.010))
    assert offset["irr_db"] == pytest.approx(clean["irr_db"], abs=1e-3)
    assert offset["cg_i_db"] == pytest.approx(clean["cg_i_db"], abs=1e-4)


def test_short_plan_with_offset_and_drift():
    tones = {"flo": 2.400e9, "frf": 2.420e9, "arf": 0.011, "tstart": 20e-9, "tstop": 70e-9}
    ratio = 10 ** (-0.3 / 20)
    result = figures(balanced(ratio, -1.0, offset=0.010, drift=2e4, if_hz=20e6), tones=tones,
                     rf_hz=2.420e9, stop=70e-9)
    assert result["gain_imbalance_db"] == pytest.approx(-0.3, abs=1e-4)
    assert result["phase_error_deg"] == pytest.approx(-1.0, abs=1e-3)
    assert result["irr_db"] == pytest.approx(irr_from_balance(ratio, -1.0), abs=0.01)


def test_lo_leak_on_the_rf_pins_is_fitted_apart():
    result = figures(balanced(), lo_leak=0.003)
    assert result["rf_in_mv"] == pytest.approx(10.0, rel=1e-4)


# ============================================================================
# Frequencies from the bench
# ============================================================================

def test_other_channel_read_from_its_tones():
    tones = dict(TONES, flo=2.478e9, frf=2.480e9)
    result = figures(balanced(), tones=tones, rf_hz=2.480e9)
    assert result["cg_i_db"] == pytest.approx(20 * math.log10(6.0), abs=1e-3)


def test_rf_far_below_the_drive_fails():
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        figures(balanced(), rf_hz=2.480e9)


def test_window_past_the_run_fails():
    with pytest.raises(mixmeas.MeasurementError, match="before its window"):
        figures(balanced(), tones=dict(TONES, tstop=0.6e-6))


# ============================================================================
# Script
# ============================================================================

def run_script(folder, *arguments, script="iq_post.py"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, script), *arguments],
                          env=environment, capture_output=True, text=True)


def write_run(folder, z, tones=TONES):
    signals = pair_signals(z)
    columns = []
    for signal in signals[1:]:
        columns += [signals[0], signal]
    np.savetxt(folder / "iq_tran.txt", np.column_stack(columns)[::5])
    (folder / "iq_tones.txt").write_text(
        "".join(f"{name} = {value:.12e}\n" for name, value in tones.items()))


def test_script_end_to_end(tmp_path):
    write_run(tmp_path, balanced(1.0, 2.0))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(printed["irr_db"]) == pytest.approx(irr_from_balance(1.0, 2.0), abs=0.01)
    assert float(printed["power_mw"]) == pytest.approx(6.0, rel=1e-4)


def test_script_fails_without_tones(tmp_path):
    write_run(tmp_path, balanced())
    os.remove(tmp_path / "iq_tones.txt")
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "irr_db" not in result.stdout


def test_script_fails_on_tones_short_of_a_name(tmp_path):
    write_run(tmp_path, balanced())
    (tmp_path / "iq_tones.txt").write_text("flo = 2.4e9\nfrf = 2.402e9\narf = 0.011\n")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_garbled_tones(tmp_path):
    write_run(tmp_path, balanced())
    (tmp_path / "iq_tones.txt").write_text("flo = 2.4e9\nfrf 2.402e9\n")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_missing_waveform(tmp_path):
    write_run(tmp_path, balanced())
    os.remove(tmp_path / "iq_tran.txt")
    assert run_script(tmp_path).returncode != 0


def test_script_fails_on_garbled_waveform(tmp_path):
    write_run(tmp_path, balanced())
    with open(os.path.join(CASES, "garbled_tran.txt")) as source:
        (tmp_path / "iq_tran.txt").write_text(source.read())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "irr_db" not in result.stdout


# ============================================================================
# Wake-up of the pair
# ============================================================================

def step(time, at, tau, final):
    return np.where(time < at, 0.0, final * (1 - np.exp(-(time - at) / tau)))


def pair_wake(i_tau, q_tau, gm_tau=10e-9, i_kick=None, q_kick=None, end=1.6e-6):
    time = np.linspace(0, 1.6e-6, 16001)
    cm_i = power_down(time, step(time, 0.1e-6, i_tau, 0.37), i_kick)
    cm_q = power_down(time, step(time, 0.1e-6, q_tau, 0.36), q_kick)
    i_gm = power_down(time, step(time, 0.1e-6, gm_tau, 4e-3))
    keep = time <= end
    return time[keep], cm_i[keep], cm_i[keep], cm_q[keep], cm_q[keep], i_gm[keep]


@pytest.mark.parametrize("i_tau, q_tau", [(20e-9, 60e-9), (60e-9, 20e-9)])
def test_pair_wake_takes_the_later_path(i_tau, q_tau):
    result = wake_post.pair_figures(*pair_wake(i_tau, q_tau))
    later = max(i_tau * math.log(37), q_tau * math.log(36)) * 1e6
    assert result["t_wake_us"] == pytest.approx(later, abs=2e-4)
    assert result["t_cm_i_us"] == pytest.approx(i_tau * math.log(37) * 1e6, abs=2e-4)


def test_pair_wake_takes_the_gm_current_when_later():
    result = wake_post.pair_figures(*pair_wake(20e-9, 20e-9, gm_tau=80e-9))
    assert result["t_wake_us"] == pytest.approx(80e-3 * math.log(50), abs=2e-4)


def test_pair_peak_from_either_path():
    time, cm_i, _, cm_q, _, i_gm = pair_wake(20e-9, 20e-9)
    bump = 0.2 * np.exp(-((time - 0.3e-6) / 20e-9) ** 2)
    for first, second in ((cm_i + bump, cm_q), (cm_i, cm_q + bump)):
        result = wake_post.pair_figures(time, first, first, second, second, i_gm)
        assert result["cm_peak_v"] == pytest.approx(max(first.max(), second.max()), abs=1e-6)
        assert result["cm_peak_v"] > 0.55


def test_pair_wake_script_fails_on_missing_file(tmp_path):
    result = run_script(tmp_path, "pair", script="wake_post.py")
    assert result.returncode != 0
    assert "t_wake_us" not in result.stdout
    assert "cm_final" not in result.stdout


@pytest.mark.parametrize("i_kick, q_kick", [(0.69, 0.60), (0.60, 0.69)])
def test_pair_off_peak_takes_the_higher_path(i_kick, q_kick):
    result = wake_post.pair_figures(*pair_wake(20e-9, 20e-9, i_kick=i_kick, q_kick=q_kick))
    assert result["cm_off_peak_i_v"] == pytest.approx(i_kick, abs=1e-6)
    assert result["cm_off_peak_q_v"] == pytest.approx(q_kick, abs=1e-6)
    assert result["cm_off_peak_v"] == pytest.approx(0.69, abs=1e-6)
    assert result["cm_peak_v"] == pytest.approx(0.37, abs=1e-3)


def test_pair_off_peak_fails_when_the_run_ends_before_the_fall():
    with pytest.raises(mixmeas.MeasurementError, match="before 1.6 us"):
        wake_post.pair_figures(*pair_wake(20e-9, 20e-9, end=1.45e-6))


def test_pair_off_peak_fails_when_one_path_stays_up():
    time, cm_i, _, cm_q, _, i_gm = pair_wake(20e-9, 20e-9)
    held = step(time, 0.1e-6, 20e-9, 0.36)
    with pytest.raises(mixmeas.MeasurementError, match="EN did not fall"):
        wake_post.pair_figures(time, cm_i, cm_i, held, held, i_gm)


def window_drift(time, cm):
    """A ramp of 20 mV across the final window, centred on the level there."""
    drift = np.interp(time, [1.3e-6, 1.5e-6], [-0.01, 0.01])
    return np.where(time <= 1.5e-6, cm + drift, cm)


def test_pair_final_common_mode_of_each_path():
    time, cm_i, _, cm_q, _, i_gm = pair_wake(20e-9, 20e-9)
    cm_i, cm_q = window_drift(time, cm_i), window_drift(time, cm_q)
    result = wake_post.pair_figures(time, cm_i + 0.05, cm_i - 0.05, cm_q, cm_q, i_gm)
    assert result["cm_final_i_v"] == pytest.approx(0.37, abs=2e-4)
    assert result["cm_final_q_v"] == pytest.approx(0.36, abs=2e-4)


@pytest.mark.parametrize("i_level, q_level", [(0.44, 0.31), (0.31, 0.44)])
def test_pair_final_common_mode_keeps_the_paths_apart(i_level, q_level):
    time, cm_i, _, cm_q, _, i_gm = pair_wake(20e-9, 20e-9)
    cm_i = cm_i * i_level / 0.37
    cm_q = cm_q * q_level / 0.36
    result = wake_post.pair_figures(time, cm_i, cm_i, cm_q, cm_q, i_gm)
    assert result["cm_final_i_v"] == pytest.approx(i_level, abs=2e-4)
    assert result["cm_final_q_v"] == pytest.approx(q_level, abs=2e-4)
    assert result["cm_final_low_v"] == pytest.approx(0.31, abs=2e-4)
    assert result["cm_final_high_v"] == pytest.approx(0.44, abs=2e-4)


def test_pair_final_common_mode_fails_without_the_window():
    time, cm_i, _, cm_q, _, i_gm = pair_wake(20e-9, 20e-9)
    keep = (time < 1.3e-6) | (time > 1.5e-6)
    with pytest.raises(mixmeas.MeasurementError, match="fewer than 3 samples"):
        wake_post.pair_figures(time[keep], cm_i[keep], cm_i[keep], cm_q[keep], cm_q[keep],
                               i_gm[keep])


def test_pair_wake_script_prints_each_path(tmp_path):
    time, *signals = pair_wake(20e-9, 20e-9, i_kick=0.48, q_kick=0.52)
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(tmp_path / "wake_iq_tran.txt", np.column_stack(columns))
    result = run_script(tmp_path, "pair", script="wake_post.py")
    assert result.returncode == 0, result.stderr
    for line in ("cm_off_peak_i_v = 0.4800", "cm_off_peak_q_v = 0.5200", "cm_off_peak_v = 0.5200",
                 "cm_final_i_v = 0.3700", "cm_final_q_v = 0.3600",
                 "cm_final_low_v = 0.3600", "cm_final_high_v = 0.3700"):
        assert line in result.stdout


def test_pair_wake_script_fails_on_missing_columns(tmp_path):
    time, *signals = pair_wake(20e-9, 20e-9)
    columns = []
    for signal in signals[:4]:
        columns += [time, signal]
    np.savetxt(tmp_path / "wake_iq_tran.txt", np.column_stack(columns))
    result = run_script(tmp_path, "pair", script="wake_post.py")
    assert result.returncode == 1
    assert "cm_final" not in result.stdout


def test_pair_wake_script_fails_on_garbled_file(tmp_path):
    with open(os.path.join(CASES, "garbled_tran.txt")) as source:
        (tmp_path / "wake_iq_tran.txt").write_text(source.read())
    result = run_script(tmp_path, "pair", script="wake_post.py")
    assert result.returncode == 1
    assert "cm_off_peak_v" not in result.stdout
    assert "cm_final" not in result.stdout
