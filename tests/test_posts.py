# ----------------------------------------------------------------------------
# test_posts.py    Known-answer tests of the bench post-processors
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import conv_post
import lo_sweep_post
import mixmeas
import node_probe_post
import wake_post
from waveforms import power_down

SCRIPTS = os.path.join(os.path.dirname(__file__), "..", "scripts")


def run_script(name, folder, vdd="1.2"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd)
    return subprocess.run([sys.executable, os.path.join(SCRIPTS, name)],
                          env=environment, capture_output=True, text=True)


# ============================================================================
# conv
# ============================================================================

TONES = {"flo": 2.400e9, "frf": 2.402e9, "arf": 0.011, "tstart": 0.1e-6, "tstop": 0.35e-6}
BAND_EDGE = {"flo": 2.478e9, "frf": 2.480e9, "arf": 0.011, "tstart": 0.1e-6, "tstop": 0.35e-6}


def write_tones(path, tones):
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in tones.items()))
    return str(path)


def write_table(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))
    return str(path)


def conv_signals(gain=10.0, i_vdd=-2.5e-3, tones=TONES, lo_leak=0.0):
    time = np.linspace(0, 1.1e-6, 200001)
    rf = (0.01 * np.sin(2 * math.pi * tones["frf"] * time)
          + lo_leak * np.cos(2 * math.pi * tones["flo"] * time))
    if_hz = tones["frf"] - tones["flo"]
    out = gain * 0.01 * np.sin(2 * math.pi * if_hz * time + 1.0)
    return [time, 0.37 + out / 2, 0.37 - out / 2, 0.5 + rf / 2, 0.5 - rf / 2,
            np.full_like(time, i_vdd), np.full_like(time, 2.1e-3)]


def test_conv_known_gain_power_and_noise():
    density = np.full(32, 50e-9)
    figures = conv_post.conv_figures(1.2, TONES, *conv_signals(), density)
    assert figures["rf_in_mv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["cg_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["power_mw"] == pytest.approx(3.0, rel=1e-6)
    assert figures["i_gm_ma"] == pytest.approx(2.1, rel=1e-6)
    assert figures["vn_nv"] == pytest.approx(5.0, rel=1e-3)


def test_conv_inverted_output_keeps_gain():
    signals = conv_signals()
    signals[1], signals[2] = signals[2], signals[1]
    figures = conv_post.conv_figures(1.2, TONES, *signals, np.full(32, 50e-9))
    assert figures["cg_db"] == pytest.approx(20.0, abs=0.01)


def test_conv_known_gain_through_a_tones_file(tmp_path):
    time, ifp, ifn, rfp, rfn, *_ = conv_signals(gain=10 ** (15 / 20))
    table = write_table(tmp_path / "conv.txt", time, ifp, ifn, rfp, rfn)
    tones = write_tones(tmp_path / "conv_tones.txt", TONES)
    assert conv_post.gain_db(table, tones) == pytest.approx(15.0, abs=0.01)


def test_conv_band_edge_tone_read_at_the_tones_of_its_run(tmp_path):
    # LO leakage on the RF pins over half a beat period, which a fit of the
    # RF alone would take in
    time, ifp, ifn, rfp, rfn, *_ = conv_signals(tones=BAND_EDGE, lo_leak=3e-3)
    table = write_table(tmp_path / "conv.txt", time, ifp, ifn, rfp, rfn)
    assert conv_post.gain_db(table, write_tones(tmp_path / "edge.txt", BAND_EDGE)) == \
        pytest.approx(20.0, abs=0.01)
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        conv_post.gain_db(table, write_tones(tmp_path / "centre.txt", TONES))


def test_conv_figures_fail_at_a_tone_that_was_not_driven():
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        conv_post.conv_figures(1.2, TONES, *conv_signals(tones=BAND_EDGE), np.full(32, 50e-9))


@pytest.mark.parametrize("text", [
    "",
    "flo = 2.4e9\nfrf = 2.402e9\narf = 0.011\ntstart = 1e-07\n",
    "flo = 2.4e9\nfrf = 2.4o2e9\narf = 0.011\ntstart = 1e-07\ntstop = 3.5e-07\n",
    "flo 2.4e9\nfrf 2.402e9\narf 0.011\ntstart 1e-07\ntstop 3.5e-07\n",
    "flo = 2.4e9\nfrf = 2.402e9\narf = -0.011\ntstart = 1e-07\ntstop = 3.5e-07\n",
    "flo = 2.4e9\nfrf = 2.402e9\narf = 0.011\ntstart = 3.5e-07\ntstop = 1e-07\n",
    "flo = 2.4e9\nfrf = 2.4e9\narf = 0.011\ntstart = 1e-07\ntstop = 3.5e-07\n",
])
def test_conv_garbled_tones_file_fails(tmp_path, text):
    path = tmp_path / "conv_tones.txt"
    path.write_text(text)
    with pytest.raises(mixmeas.MeasurementError):
        conv_post.read_tones(str(path))


def test_conv_missing_tones_file_fails(tmp_path):
    time, ifp, ifn, rfp, rfn, *_ = conv_signals()
    table = write_table(tmp_path / "conv.txt", time, ifp, ifn, rfp, rfn)
    with pytest.raises(mixmeas.MeasurementError, match="no such file"):
        conv_post.gain_db(table, str(tmp_path / "conv_tones.txt"))


def test_conv_table_short_of_the_window_in_its_tones_file_fails(tmp_path):
    time, ifp, ifn, rfp, rfn, *_ = conv_signals()
    table = write_table(tmp_path / "conv.txt", time, ifp, ifn, rfp, rfn)
    tones = write_tones(tmp_path / "conv_tones.txt", dict(TONES, tstop=1.2e-6))
    with pytest.raises(mixmeas.MeasurementError, match="before its window"):
        conv_post.gain_db(table, tones)


def write_conv_run(folder):
    write_table(folder / "conv_tran.txt", *[signal[::10] for signal in conv_signals()])
    with open(folder / "conv_noise.txt", "w") as handle:
        for state in range(32):
            handle.write(f"{state} {0.3 * math.cos(2 * math.pi * state / 32)} 5e-08\n")
    write_tones(folder / "conv_tones.txt", TONES)


def test_conv_script_end_to_end(tmp_path):
    write_conv_run(tmp_path)
    result = run_script("conv_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cg_db = 20.0" in result.stdout


def test_conv_script_fails_without_noise(tmp_path):
    write_conv_run(tmp_path)
    os.remove(tmp_path / "conv_noise.txt")
    result = run_script("conv_post.py", tmp_path)
    assert result.returncode != 0
    assert "cg_db" not in result.stdout


def test_conv_script_fails_without_tones(tmp_path):
    write_conv_run(tmp_path)
    os.remove(tmp_path / "conv_tones.txt")
    result = run_script("conv_post.py", tmp_path)
    assert result.returncode == 1
    assert "conv_tones.txt: no such file" in result.stderr
    assert "cg_db" not in result.stdout


# ============================================================================
# wake
# ============================================================================

def step(time, at, tau, final):
    return np.where(time < at, 0.0, final * (1 - np.exp(-(time - at) / tau)))


def wake_signals(cm_tau, gm_tau, kick=None, end=1.6e-6):
    time = np.linspace(0, 1.6e-6, 16001)
    cm = power_down(time, step(time, 0.1e-6, cm_tau, 0.37), kick)
    i_gm = power_down(time, step(time, 0.1e-6, gm_tau, 2e-3))
    cm_out = power_down(time, step(time, 0.1e-6, cm_tau, 0.45))
    keep = time <= end
    return time[keep], cm[keep], cm[keep], i_gm[keep], cm_out[keep]


def test_wake_known_settling():
    figures = wake_post.wake_figures(*wake_signals(20e-9, 10e-9))
    # 0.37 V to 10 mV is ln(37) time constants, 2 % is ln(50)
    assert figures["t_cm_us"] == pytest.approx(20e-3 * math.log(37), abs=2e-4)
    assert figures["t_gm_us"] == pytest.approx(10e-3 * math.log(50), abs=2e-4)
    assert figures["t_cm_out_us"] == pytest.approx(20e-3 * math.log(0.45 / 0.02), abs=2e-4)


@pytest.mark.parametrize("cm_tau, gm_tau", [(20e-9, 60e-9), (60e-9, 20e-9)])
def test_wake_takes_the_later_settling(cm_tau, gm_tau):
    figures = wake_post.wake_figures(*wake_signals(cm_tau, gm_tau))
    later = max(figures["t_cm_us"], figures["t_gm_us"])
    assert figures["t_wake_us"] == later
    assert later == pytest.approx(max(cm_tau * math.log(37), gm_tau * math.log(50)) * 1e6,
                                  abs=2e-4)


def test_wake_peak_and_dip():
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9)
    # overshoot to 0.6 V, then a dip to 0.25 V after the common mode has passed 0.3 V
    bump = 0.23 * np.exp(-((time - 0.3e-6) / 20e-9) ** 2)
    sag = 0.12 * np.exp(-((time - 0.5e-6) / 20e-9) ** 2)
    figures = wake_post.wake_figures(time, cm + bump - sag, cm + bump - sag, i_gm, cm_out)
    assert figures["cm_peak_v"] == pytest.approx(0.60, abs=2e-3)
    assert figures["cm_dip_v"] == pytest.approx(0.25, abs=2e-3)


def test_wake_dip_ignores_the_rise():
    # the common mode starts at zero, which is no dip
    figures = wake_post.wake_figures(*wake_signals(20e-9, 10e-9))
    assert figures["cm_peak_v"] == pytest.approx(0.37, abs=1e-3)
    assert figures["cm_dip_v"] > 0.3


def test_wake_fails_when_the_common_mode_stays_low():
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9)
    with pytest.raises(wake_post.mixmeas.MeasurementError):
        wake_post.wake_figures(time, cm / 2, cm / 2, i_gm, cm_out)


def test_wake_script_fails_on_missing_file(tmp_path):
    result = run_script("wake_post.py", tmp_path)
    assert result.returncode != 0
    assert "t_wake_us" not in result.stdout
    assert "cm_final_v" not in result.stdout


def test_wake_off_peak_reads_the_kick():
    figures = wake_post.wake_figures(*wake_signals(20e-9, 10e-9, kick=0.69))
    assert figures["cm_off_peak_v"] == pytest.approx(0.69, abs=1e-6)


def test_wake_off_peak_without_a_kick_is_the_level_at_the_fall():
    figures = wake_post.wake_figures(*wake_signals(20e-9, 10e-9))
    assert figures["cm_off_peak_v"] == pytest.approx(0.37, abs=2e-3)


def test_wake_keeps_the_two_edges_apart():
    # a wake-up peak of 0.60 V and a power-down kick of 0.45 V, each read on its own edge
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9, kick=0.45)
    cm = cm + 0.23 * np.exp(-((time - 0.3e-6) / 20e-9) ** 2)
    figures = wake_post.wake_figures(time, cm, cm, i_gm, cm_out)
    assert figures["cm_peak_v"] == pytest.approx(0.60, abs=2e-3)
    assert figures["cm_off_peak_v"] == pytest.approx(0.45, abs=1e-6)
    assert figures["cm_dip_v"] > 0.3


@pytest.mark.parametrize("end", [1.45e-6, 1.55e-6])
def test_wake_fails_when_the_run_ends_early(end):
    with pytest.raises(wake_post.mixmeas.MeasurementError, match="before 1.6 us"):
        wake_post.wake_figures(*wake_signals(20e-9, 10e-9, end=end))


def test_wake_fails_when_en_never_falls():
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9)
    held = step(time, 0.1e-6, 20e-9, 0.37)
    with pytest.raises(wake_post.mixmeas.MeasurementError, match="EN did not fall"):
        wake_post.wake_figures(time, held, held, i_gm, cm_out)


def drifting_wake(positive_offset=0.0):
    """Common mode that ramps from 0.36 to 0.38 V over the final window, so
    its mean there is 0.37 V and its level as EN falls is 0.38 V."""
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9)
    drift = np.interp(time, [1.3e-6, 1.5e-6], [-0.01, 0.01])
    cm = np.where(time <= 1.5e-6, cm + drift, cm)
    return time, cm + positive_offset, cm - positive_offset, i_gm, cm_out


def test_wake_final_common_mode_is_the_window_mean():
    figures = wake_post.wake_figures(*drifting_wake())
    assert figures["cm_final_v"] == pytest.approx(0.37, abs=2e-4)


def test_wake_final_common_mode_is_the_mean_of_both_pins():
    # 0.1 V of differential offset must leave the common mode at 0.37 V
    figures = wake_post.wake_figures(*drifting_wake(positive_offset=0.05))
    assert figures["cm_final_v"] == pytest.approx(0.37, abs=2e-4)


def test_wake_final_common_mode_follows_the_level():
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9)
    high = wake_post.wake_figures(time, cm * 1.2, cm * 1.2, i_gm, cm_out)
    assert high["cm_final_v"] == pytest.approx(0.444, abs=2e-4)


def test_wake_final_common_mode_fails_without_the_window():
    time, cm, _, i_gm, cm_out = wake_signals(20e-9, 10e-9)
    keep = (time < 1.3e-6) | (time > 1.5e-6)
    with pytest.raises(wake_post.mixmeas.MeasurementError, match="fewer than 3 samples"):
        wake_post.wake_figures(time[keep], cm[keep], cm[keep], i_gm[keep], cm_out[keep])


def write_wrdata(path, time, *signals):
    columns = []
    for signal in signals:
        columns += [time, signal]
    np.savetxt(path, np.column_stack(columns))


def test_wake_script_prints_the_off_peak(tmp_path):
    write_wrdata(tmp_path / "wake_tran.txt", *wake_signals(20e-9, 10e-9, kick=0.69))
    result = run_script("wake_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cm_off_peak_v = 0.6900" in result.stdout


def test_wake_script_prints_the_final_common_mode(tmp_path):
    write_wrdata(tmp_path / "wake_tran.txt", *drifting_wake())
    result = run_script("wake_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cm_final_v = 0.3700" in result.stdout


def test_wake_script_fails_on_missing_columns(tmp_path):
    time, ifp, ifn, i_gm, _ = drifting_wake()
    write_wrdata(tmp_path / "wake_tran.txt", time, ifp, ifn, i_gm)
    result = run_script("wake_post.py", tmp_path)
    assert result.returncode == 1
    assert "cm_final_v" not in result.stdout


@pytest.mark.parametrize("end", [1.45e-6, None])
def test_wake_script_fails_on_a_short_or_garbled_file(tmp_path, end):
    if end is None:
        with open(os.path.join(os.path.dirname(__file__), "cases", "garbled_tran.txt")) as source:
            (tmp_path / "wake_tran.txt").write_text(source.read())
    else:
        write_wrdata(tmp_path / "wake_tran.txt", *wake_signals(20e-9, 10e-9, end=end))
    result = run_script("wake_post.py", tmp_path)
    assert result.returncode == 1
    assert "cm_off_peak_v" not in result.stdout
    assert "cm_final_v" not in result.stdout


# ============================================================================
# node_probe
# ============================================================================

NODE_TONES = dict(TONES, tstop=0.6e-6)


def node_signals(gm=8e-3, conversion=0.5, tones=NODE_TONES):
    time = np.linspace(0, 0.6e-6, 240001)
    rf = 0.01 * np.sin(2 * math.pi * tones["frf"] * time)
    gm_current = gm * rf
    if_hz = tones["frf"] - tones["flo"]
    quad = conversion * 0.01 * gm * np.sin(2 * math.pi * if_hz * time + 0.4)
    return [time, 0.5 + rf / 2, 0.5 - rf / 2, 1e-3 + gm_current / 2, 1e-3 - gm_current / 2,
            1e-3 + quad / 2, 1e-3 - quad / 2]


def test_node_probe_known_losses_and_conversion():
    figures = node_probe_post.node_figures([0.32, 1.0, 0.24, 0.72], NODE_TONES, *node_signals())
    assert figures["node_loss_sp"] == pytest.approx(0.75)
    assert figures["node_loss_probe"] == pytest.approx(0.72)
    assert figures["node_sp_error_db"] == pytest.approx(20 * math.log10(0.75 / 0.72))
    assert figures["gm_rf_ms"] == pytest.approx(8.0, rel=1e-3)
    assert figures["quad_conversion"] == pytest.approx(0.5, rel=1e-3)


def test_node_probe_sp_below_probe_gives_a_negative_error():
    figures = node_probe_post.node_figures([0.32, 1.0, 0.20, 0.72], NODE_TONES, *node_signals())
    assert figures["node_sp_error_db"] == pytest.approx(20 * math.log10(0.625 / 0.72))


@pytest.mark.parametrize("text", ["", "0.3 1.0 0.2\n", "0.3 1.0 x 0.7\n", "0.3 1.0 0.2 -0.7\n"])
def test_node_probe_garbled_ac_fails(tmp_path, text):
    path = tmp_path / "node_probe_ac.txt"
    path.write_text(text)
    with pytest.raises(mixmeas.MeasurementError):
        node_probe_post.read_ac(str(path))


def test_node_probe_reads_the_tones_of_its_run():
    edge = dict(BAND_EDGE, tstop=0.6e-6)
    figures = node_probe_post.node_figures([0.32, 1.0, 0.24, 0.72], edge,
                                           *node_signals(tones=edge))
    assert figures["gm_rf_ms"] == pytest.approx(8.0, rel=1e-3)
    assert figures["quad_conversion"] == pytest.approx(0.5, rel=1e-3)
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        node_probe_post.node_figures([0.32, 1.0, 0.24, 0.72], NODE_TONES,
                                     *node_signals(tones=edge))


def test_node_probe_missing_files_fail(tmp_path):
    result = run_script("node_probe_post.py", tmp_path)
    assert result.returncode == 1
    assert "no such file" in result.stderr


# ============================================================================
# lo_sweep
# ============================================================================

def test_lo_sweep_gain_at_each_amplitude(tmp_path):
    time = np.linspace(0, 0.6e-6, 240001)
    rf = 0.01 * np.sin(2 * math.pi * 2.402e9 * time)
    for index, amplitude in enumerate(lo_sweep_post.AMPLITUDES_MV):
        gain = 2.0 + index
        out = gain * 0.01 * np.sin(2 * math.pi * 2e6 * time)
        columns = [0.37 + out / 2, 0.37 - out / 2, 0.5 + rf / 2, 0.5 - rf / 2]
        np.savetxt(tmp_path / f"lo_sweep_{amplitude / 1000:g}",
                   np.column_stack([value for column in columns for value in (time, column)]))
    write_tones(tmp_path / "lo_sweep_tones.txt", NODE_TONES)
    result = run_script("lo_sweep_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    assert "cg_lo_100mv_db = 6.0206" in result.stdout
    assert "cg_lo_500mv_db = 18.0618" in result.stdout


def test_lo_sweep_missing_amplitude_fails(tmp_path):
    write_tones(tmp_path / "lo_sweep_tones.txt", NODE_TONES)
    result = run_script("lo_sweep_post.py", tmp_path)
    assert result.returncode == 1
    assert "lo_sweep_0.1: no such file" in result.stderr


def test_lo_sweep_missing_tones_fails(tmp_path):
    result = run_script("lo_sweep_post.py", tmp_path)
    assert result.returncode == 1
    assert "lo_sweep_tones.txt: no such file" in result.stderr
    assert "cg_lo" not in result.stdout
