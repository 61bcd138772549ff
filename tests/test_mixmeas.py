# ----------------------------------------------------------------------------
# test_mixmeas.py    Known-answer tests of the waveform measurements
# ----------------------------------------------------------------------------
import math
import os

import numpy as np
import pytest

import mixmeas

CASES = os.path.join(os.path.dirname(__file__), "cases")


def uneven_time(stop, count, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# ============================================================================
# Sine fit
# ============================================================================

def test_sine_amplitude_known_tone_among_lo_ripple():
    time = uneven_time(1e-6, 40000)
    signal = (0.1234 * np.sin(2 * math.pi * 2e6 * time + 0.7)
              + 0.05 * np.cos(2 * math.pi * 2.4e9 * time) + 0.37)
    assert mixmeas.sine_amplitude(time, signal, 2e6) == pytest.approx(0.1234, rel=1e-3)


def test_sine_amplitude_rejects_other_tone():
    time = uneven_time(1e-6, 40000)
    signal = 0.2 * np.sin(2 * math.pi * 4e6 * time)
    assert mixmeas.sine_amplitude(time, signal, 2e6) < 1e-3


def test_sine_amplitude_needs_samples():
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.sine_amplitude(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 1.0)


# ============================================================================
# Means, noise and settling
# ============================================================================

def test_time_mean_weights_by_step():
    time = np.array([0.0, 1.0, 3.0])
    signal = np.array([0.0, 1.0, 1.0])
    assert mixmeas.time_mean(time, signal) == pytest.approx(2.5 / 3)


def test_noise_estimate_divides_by_gain():
    density = np.array([30e-9, 40e-9])
    expected = math.sqrt((30e-9 ** 2 + 40e-9 ** 2) / 2) / 5
    assert mixmeas.noise_estimate(density, 5.0) == pytest.approx(expected)


def test_noise_estimate_refuses_zero_gain():
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.noise_estimate(np.array([1e-9]), 0.0)


def test_last_exit_after_ringing():
    time = np.linspace(0, 1e-6, 1001)
    signal = np.where(time < 0.3e-6, 0.0, 1.0)
    signal[500] = 1.02
    assert mixmeas.last_exit(time, signal, 1.0, 0.01) == pytest.approx(0.501e-6)


def test_last_exit_fails_when_never_settled():
    time = np.linspace(0, 1, 11)
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.last_exit(time, time, 0.0, 0.01)


# ============================================================================
# Files
# ============================================================================

def test_read_wrdata_missing_file():
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.read_wrdata(os.path.join(CASES, "absent.txt"), 2)


def test_read_wrdata_garbled():
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.read_wrdata(os.path.join(CASES, "garbled_tran.txt"), 2)


def test_read_wrdata_wrong_count(tmp_path):
    path = tmp_path / "tran.txt"
    np.savetxt(path, np.array([[0, 1, 0, 2], [1, 1, 1, 2]]))
    time, (first, second) = mixmeas.read_wrdata(str(path), 2)
    assert list(second) == [2, 2]
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.read_wrdata(str(path), 3)


@pytest.mark.parametrize("name", ["noise_missing_state.txt", "noise_no_value.txt", "absent.txt"])
def test_read_noise_states_refuses(name):
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.read_noise_states(os.path.join(CASES, name), 3)
