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


# ============================================================================
# Tones and the RF at the pins
# ============================================================================

def test_read_tones_takes_the_names_asked_for(tmp_path):
    path = tmp_path / "tones.txt"
    path.write_text("flo = 2.478000000000e+09\nfrf = 2.480000000000e+09\narf = 1.1e-02\n")
    assert mixmeas.read_tones(str(path), ("frf", "flo")) == {"frf": 2.48e9, "flo": 2.478e9}


@pytest.mark.parametrize("text", ["frf = 2.48e9\n", "flo = 2.478e9\nfrf = x\n",
                                  "flo = 2.478e9 frf = 2.48e9\n", "flo = 0\nfrf = 2.48e9\n"])
def test_read_tones_refuses(tmp_path, text):
    path = tmp_path / "tones.txt"
    path.write_text(text)
    with pytest.raises(mixmeas.MeasurementError):
        mixmeas.read_tones(str(path), ("flo", "frf"))


def test_read_tones_missing_file():
    with pytest.raises(mixmeas.MeasurementError, match="no such file"):
        mixmeas.read_tones(os.path.join(CASES, "absent.txt"), ("flo",))


def test_rf_at_pins_beside_lo_leakage_over_half_a_beat():
    time = uneven_time(0.25e-6, 60000) + 0.1e-6
    rf = (0.0099 * np.sin(2 * math.pi * 2.480e9 * time + 0.2)
          + 0.004 * np.cos(2 * math.pi * 2.478e9 * time))
    assert mixmeas.rf_at_pins(time, rf, 2.480e9, 2.478e9, 0.011) == pytest.approx(0.0099, rel=1e-3)
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        mixmeas.rf_at_pins(time, rf, 2.402e9, 2.400e9, 0.011)


def test_rf_at_pins_with_the_image_product_over_half_a_beat():
    time = uneven_time(0.25e-6, 60000) + 0.1e-6
    rf = (0.0104 * np.sin(2 * math.pi * 2.402e9 * time)
          + 1e-5 * np.cos(2 * math.pi * 2.398e9 * time + 0.5))
    assert mixmeas.rf_at_pins(time, rf, 2.402e9, 2.4e9, 0.011) == pytest.approx(0.0104, rel=1e-6)
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        mixmeas.rf_at_pins(time, rf, 2.480e9, 2.478e9, 0.011)


@pytest.mark.parametrize("amplitude, driven, fails", [(6e-3, 11e-3, False), (5e-3, 11e-3, True),
                                                      (11e-3, 23e-3, True), (11e-3, 21e-3, False)])
def test_pin_level_against_the_drive(amplitude, driven, fails):
    if fails:
        with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
            mixmeas.check_pin_level(amplitude, 2.402e9, driven)
    else:
        assert mixmeas.check_pin_level(amplitude, 2.402e9, driven) == amplitude
