# ----------------------------------------------------------------------------
# test_model.py    Known-answer tests of the model fits and the model bench
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import conv_post
import mixmeas
import model_bench
import model_fit
import twotone

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "model_bench.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")


# ============================================================================
# Transconductor
# ============================================================================

def test_transconductor_known_cubic():
    offset = np.arange(-0.35, 0.3501, 0.002)
    current = 8e-3 * offset + 16e-3 * offset ** 2 - 4e-3 * offset ** 3 + 0.5 * offset ** 5
    gm1, gm2, gm3, residual = model_fit.transconductor(offset, current, 0.02)
    assert gm1 == pytest.approx(8e-3, rel=1e-6)
    assert gm2 == pytest.approx(16e-3, rel=1e-6)
    assert gm3 == pytest.approx(-4e-3, rel=1e-3)
    assert residual < 1e-12


def test_live_span_keeps_the_current_within_the_cascode_bias():
    offset = np.arange(-0.35, 0.3501, 0.0005)
    assert model_fit.live_span(offset, 8e-3 * offset, 200e-6) == pytest.approx(0.02)
    assert model_fit.live_span(offset, 1e-3 * offset, 200e-6) == model_fit.GM_SPAN


def test_transconductor_falling_current_fails():
    offset = np.arange(-0.1, 0.1001, 0.002)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.transconductor(offset, -8e-3 * offset, 0.1)


def test_transconductor_too_few_points_fails():
    offset = np.array([-0.02, 0.0, 0.02])
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.transconductor(offset, 8e-3 * offset, 0.04)


# ============================================================================
# Commutation
# ============================================================================

def test_fundamental_of_a_square_wave():
    assert model_fit.fundamental(np.sign, 0.3) == pytest.approx(4 / math.pi, rel=1e-3)


def test_lo_swing_of_known_pins():
    # pins of 5 kOhm and 0.4 pF against 100 ohm at 2.4 GHz
    pin = 5e3 / (1 + 2j * math.pi * 2.4e9 * 5e3 * 0.4e-12)
    expected = 0.3 * abs(2 * pin / (2 * pin + 100))
    assert model_fit.lo_swing(5e3, 0.4e-12) == pytest.approx(expected, rel=1e-9)
    assert model_fit.lo_swing(5e3, 0.0) == pytest.approx(0.3 * 1e4 / (1e4 + 100), rel=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_steering_keeps_the_peak_and_the_fundamental(sign):
    # a ramp that saturates at 0.1 V, sampled every 20 mV as the bias deck does
    v_lo = np.linspace(-0.36, 0.36, 37)
    gain = -sign * 12.0 * np.clip(v_lo / 0.1, -1, 1)
    width, peak = model_fit.steering(v_lo, gain, 0.28)
    assert peak == pytest.approx(12.0)

    # fundamental of the ramp over the swing, integrated on its own
    theta = np.linspace(0, 2 * math.pi, 200001)
    ramp = np.clip(0.28 * np.sin(theta) / 0.1, -1, 1)
    expected = 2 * np.trapezoid(ramp * np.sin(theta), theta) / (2 * math.pi)
    assert model_fit.fundamental(lambda v: np.tanh(v / width), 0.28) == pytest.approx(expected, rel=2e-3)
    assert 0.05 < width < 0.1


def test_steering_of_a_tanh_sampled_at_its_peak():
    v_lo = np.linspace(-0.36, 0.36, 73)
    width, peak = model_fit.steering(v_lo, 12.0 * np.tanh(v_lo / 0.03), 0.28)
    assert width == pytest.approx(0.03, rel=2e-2)
    assert peak == pytest.approx(12.0, rel=1e-6)


def test_bias_deck_solves_each_steering_state_once():
    deck = model_fit.bias_deck("header.spice", "netlist.spice")
    assert "dc vlo -0.36 0.36 0.02" in deck
    loop = deck[deck.index("while k < 37"):deck.index(".endc")]
    assert loop.count("ac lin 1 2meg 2meg") == 1
    assert "op\n" not in loop
    assert "vlo dc = $&vk" in loop and "let vk = -0.36 + 0.02 * k" in loop


def test_steering_sweep_narrower_than_the_lo_fails():
    v_lo = np.linspace(-0.2, 0.2, 49)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.steering(v_lo, 12.0 * np.tanh(v_lo / 0.12), 0.28)


# ============================================================================
# Fold and load
# ============================================================================

def test_cascode_current_solves_its_equation():
    drive = np.array([-100e-6, 0.0, 50e-6, 200e-6, 600e-6])
    current = model_fit.cascode_current(drive, 200e-6, 20e-6)
    assert np.allclose(current + 20e-6 * np.log(current / 200e-6), drive, atol=1e-12)
    assert current[0] < 2e-6
    assert current[3] == pytest.approx(200e-6)
    assert current[4] < 600e-6


def test_fold_recovers_its_parameters():
    i_cascode, small_signal, shunt = 200e-6, 0.92, 18e-6
    share = small_signal * (i_cascode + shunt) / i_cascode
    switch = np.linspace(-500e-6, 500e-6, 401)
    inner = model_fit.cascode_current(i_cascode - share * switch, i_cascode, shunt)
    output = model_fit.knee(inner, 500e-6, 25e-6)
    stage = model_fit.fold(switch, output, i_cascode, small_signal)
    assert stage["i_shunt"] == pytest.approx(shunt, rel=1e-3)
    assert stage["i_knee"] == pytest.approx(500e-6, rel=1e-3)
    assert stage["fold_gain"] == pytest.approx(share, rel=1e-3)


def test_fold_pole_of_a_single_pole():
    frequency = np.logspace(6, 9.7, 38)
    ratio = 0.8 / np.sqrt(1 + (frequency / 1e9) ** 2)
    assert model_fit.fold_pole(frequency, ratio) == pytest.approx(1e9, rel=1e-6)


def test_fold_pole_without_roll_off_fails():
    frequency = np.logspace(6, 9.7, 38)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.fold_pole(frequency, np.full_like(frequency, 0.8))


def test_output_network_of_known_loads():
    r_load, r_sense, c_out = 1.75e3, 30e3, 0.1e-12
    frequency = np.logspace(6, 9, 61)
    r_side = 1 / (1 / r_load + 1 / r_sense)
    z = 2 / (1 / r_side + 2j * math.pi * frequency * (c_out + 1e-12))
    network = model_fit.output_network(frequency, z.real, z.imag, r_load)
    assert network["r_load"] == pytest.approx(r_load)
    assert network["r_sense"] == pytest.approx(r_sense, rel=1e-3)
    assert network["c_out"] == pytest.approx(c_out, rel=1e-2)


def test_output_network_with_common_mode_below_side_fails():
    frequency = np.logspace(6, 9, 61)
    z = np.full(frequency.shape, 3300.0)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.output_network(frequency, z, 0 * z, 1000.0)


def test_fold_points_put_the_switch_current_on_the_steered_side():
    offset = np.linspace(-0.35, 0.35, 351)
    current = 8e-3 * offset
    diff = np.linspace(-0.7, 0.7, 281)
    switch, output = model_fit.fold_points(offset, current, diff, np.full(281, 0.4),
                                           np.full(281, 0.3), 1.0, 2e3, 30e3)
    assert np.allclose(switch[:281], 8e-3 * diff / 2)
    assert np.allclose(switch[281:], -8e-3 * diff / 2)
    assert output[0] == pytest.approx(0.4 / 2e3 + 0.1 / 60e3)
    assert output[281] == pytest.approx(0.3 / 2e3 - 0.1 / 60e3)


# ============================================================================
# Files
# ============================================================================

def test_read_values_known_file(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("v_rf 0.51\ngain_if -12.2\n")
    assert model_fit.read_values(str(path), ["v_rf", "gain_if"]) == {"v_rf": 0.51, "gain_if": -12.2}


@pytest.mark.parametrize("text", ["v_rf 0.51\n", "v_rf 0.51\ngain_if \n", "v_rf 0.51\ngain_if x\n",
                                  "v_rf 0.51\ngain_if 1 2\n", "v_rf 0.51\nv_rf 0.52\ngain_if 1\n",
                                  "v_rf nan\ngain_if 1\n"])
def test_read_values_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "values.txt"
    path.write_text(text)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.read_values(str(path), ["v_rf", "gain_if"])


def test_check_netlist_takes_the_extracted_core():
    model_fit.check_netlist(os.path.join(CASES, "core_extracted.spice"))


@pytest.mark.parametrize("name", ["core_schematic.spice", "core_missing.spice"])
def test_check_netlist_refuses_a_schematic_or_no_core(name):
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.check_netlist(os.path.join(CASES, name))


def test_simulation_errors_are_found_and_warnings_pass():
    assert model_fit.SIMULATION_ERROR.search("Error: no such vector lop\n")
    assert model_fit.SIMULATION_ERROR.search(
        "doAnalyses: TRAN:  Timestep too small; time = 8e-11\n")
    assert not model_fit.SIMULATION_ERROR.search(
        "Warning: singular matrix:  check node xdut.net_1\nNote: Dynamic gmin stepping completed\n")


# ============================================================================
# Model bench
# ============================================================================

TONES = {"flo": 2.400e9, "frf": 2.402e9, "arf": 0.011, "tstart": 0.1e-6, "tstop": 0.6e-6}


def conv_table(path, gain, phase=0.7, tones=TONES):
    """A conversion table with its tones file beside it, named as the model
    bench's decks name them."""
    time = np.linspace(0, 0.6e-6, 240001)
    rf = 0.01 * np.sin(2 * math.pi * tones["frf"] * time)
    out = gain * 0.01 * np.sin(2 * math.pi * (tones["frf"] - tones["flo"]) * time + phase)
    columns = [0.37 + out / 2, 0.37 - out / 2, 0.5 + rf / 2, 0.5 - rf / 2]
    np.savetxt(path, np.column_stack([value for column in columns for value in (time, column)]))
    write_tones(model_bench.tones_file(str(path)), tones)


def write_tones(path, tones):
    with open(path, "w") as handle:
        handle.writelines(f"{name} = {value:.12e}\n" for name, value in tones.items())


def test_gain_db_known_gain(tmp_path):
    conv_table(tmp_path / "conv.txt", 10 ** (15 / 20))
    gain = conv_post.gain_db(str(tmp_path / "conv.txt"), str(tmp_path / "conv_tones.txt"))
    assert gain == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("transistor, model", [(15.4, 15.1), (15.1, 15.4)])
def test_gain_error_is_a_magnitude_in_both_orders(tmp_path, transistor, model):
    conv_table(tmp_path / "conv_transistor.txt", 10 ** (transistor / 20))
    conv_table(tmp_path / "conv_model.txt", 10 ** (model / 20))
    figures = model_bench.gain_figures(str(tmp_path))
    assert figures["cg_transistor_db"] == pytest.approx(transistor, abs=0.01)
    assert figures["cg_model_db"] == pytest.approx(model, abs=0.01)
    assert figures["cg_error_db"] == pytest.approx(0.3, abs=0.01)


def test_gain_figures_read_each_run_at_its_own_tones(tmp_path):
    edge = dict(TONES, flo=2.478e9, frf=2.480e9)
    conv_table(tmp_path / "conv_transistor_240mv.txt", 10 ** (15.1 / 20), tones=edge)
    conv_table(tmp_path / "conv_model_240mv.txt", 10 ** (15.4 / 20), tones=edge)
    figures = model_bench.gain_figures(str(tmp_path), "_240mv")
    assert figures["cg_error_240mv_db"] == pytest.approx(0.3, abs=0.01)

    write_tones(tmp_path / "conv_model_240mv_tones.txt", TONES)
    with pytest.raises(mixmeas.MeasurementError, match="conv_model_240mv.txt: RF at the pins"):
        model_bench.gain_figures(str(tmp_path), "_240mv")


def test_gain_figures_without_tones_fail(tmp_path):
    conv_table(tmp_path / "conv_transistor.txt", 10 ** (15.1 / 20))
    conv_table(tmp_path / "conv_model.txt", 10 ** (15.4 / 20))
    os.remove(tmp_path / "conv_model_tones.txt")
    with pytest.raises(mixmeas.MeasurementError, match="conv_model_tones.txt: no such file"):
        model_bench.gain_figures(str(tmp_path))


def test_gain_db_garbled_table_fails(tmp_path):
    (tmp_path / "conv.txt").write_text("0 0.1 0 0.2\n1e-9 x 1e-9 0.3\n")
    write_tones(tmp_path / "conv_tones.txt", TONES)
    with pytest.raises(mixmeas.MeasurementError):
        conv_post.gain_db(str(tmp_path / "conv.txt"), str(tmp_path / "conv_tones.txt"))


def test_conv_decks_print_their_tones_beside_each_table():
    decks = {"conv_transistor_240mv.txt": model_bench.transistor_conv_deck(
                 "header.spice", "netlist.spice", model_bench.CONV_IF, "conv_transistor_240mv.txt", 0.24),
             "conv_model.txt": model_bench.model_conv_deck(".model mixer_fit mixer_fit\n",
                                                           model_bench.TEST_IF)}
    for table, deck in decks.items():
        tones = table.replace(".txt", "_tones.txt")
        assert f"print flo frf arf tstart tstop > {tones}" in deck
        assert "tran 10p $&tstop 0 10p" in deck
        for name in conv_post.TONES:
            assert f".csparam {name}={{{name}}}" in deck
    assert ".param tstart=2e-08 tstop=2.7e-07" in decks["conv_transistor_240mv.txt"]
    assert ".param flo=2.400e9 frf=2.41e+09 alo=0.3" in decks["conv_model.txt"]
    assert ".param tstart=2e-08 tstop=7e-08" in decks["conv_model.txt"]


def test_model_twotone_deck_prints_the_tones_of_each_level():
    deck = model_bench.model_twotone_deck(".model mixer_fit mixer_fit\n")
    low = deck.index("print flo f1 f2 arf > model_twotone_low_tones.txt")
    high = deck.index("print flo f1 f2 arf > model_twotone_high_tones.txt")
    assert low < deck.index(f"alterparam arf = {model_bench.ARF_HIGH}") < high
    for name in twotone.TONES:
        assert f".csparam {name}={{{name}}}" in deck


def test_bench_without_signoff_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, SCRIPT, "model"], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_bench_with_a_schematic_netlist_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* header\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=os.path.join(CASES, "core_schematic.spice"))
    result = subprocess.run([sys.executable, SCRIPT, "model"], env=environment,
                            capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1
    assert "schematic instance xgm" in result.stderr



# ============================================================================
# Running-LO runs
# ============================================================================

def running_time(plan, count=60000):
    return np.sort(np.random.default_rng(5).uniform(0, plan.settle + plan.window, count))


def test_core_transconductance_known_current():
    plan = model_fit.SHORT
    time = running_time(plan)
    rf = 0.011 * np.sin(2 * math.pi * plan.rf_hz * time + 0.3)
    signal = 0.011 * 4.3e-3 * np.cos(2 * math.pi * plan.if_hz * time - 1.1)
    ripple = 0.2e-3 * np.sin(2 * math.pi * 2 * model_fit.LO_HZ * time)
    drift = 1e-6 * time / plan.window
    hold_a = 1.1e-3 + signal / 2 + ripple + drift
    hold_b = 1.1e-3 - signal / 2 + ripple - drift
    core = model_fit.core_transconductance(time, hold_a, hold_b, 0.51 + rf / 2, 0.51 - rf / 2, plan)
    assert core == pytest.approx(4.3e-3, rel=1e-2)


def fold_table(plan, transfer, sign, r_side=1640.0, capacitance=1.1e-12):
    time = running_time(plan)
    test = sign * 20e-6 * np.sin(2 * math.pi * plan.if_hz * time)
    pole = 1 / (1 + 2j * math.pi * plan.if_hz * r_side * capacitance)
    phasor = transfer * pole * 2 * sign * 20e-6 * -1j
    out = np.real(phasor * np.exp(2j * math.pi * plan.if_hz * time))
    return time, 0.37 + out / 2, 0.37 - out / 2, test, -test


@pytest.mark.parametrize("sign", [1, -1])
def test_fold_transimpedance_known_transfer_both_signs(sign):
    plan = model_fit.SHORT
    figure = model_fit.fold_transimpedance(*fold_table(plan, 1371.0, sign), plan, 1640.0, 1.1e-12)
    assert figure == pytest.approx(1371.0, rel=1e-2)


def test_fold_transimpedance_with_swapped_output_fails():
    plan = model_fit.SHORT
    time, ifp, ifn, probe_a, probe_b = fold_table(plan, 1371.0, 1)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.fold_transimpedance(time, ifn, ifp, probe_a, probe_b, plan, 1640.0, 1.1e-12)


def test_fold_transimpedance_without_test_current_fails():
    plan = model_fit.SHORT
    time, ifp, ifn, probe_a, _ = fold_table(plan, 1371.0, 1)
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.fold_transimpedance(time, ifp, ifn, 0 * probe_a, 0 * probe_a, plan, 1640.0, 1.1e-12)


def test_running_parameters_reproduce_the_runs():
    parameters = {"gm1": 8e-3, "v_sw": 0.14, "i_cascode": 213e-6, "fold_gain": 0.99}
    swing, r_side = 0.286, 1641.0
    result = model_fit.running_parameters(4.29e-3, 1371.0, parameters, swing, r_side)
    core = result["node_loss"] * 0.5 * 8e-3 * model_fit.fundamental(lambda v: np.tanh(v / 0.14), swing)
    transfer = 0.99 * 213e-6 / (213e-6 + result["i_shunt"]) * r_side
    assert core == pytest.approx(4.29e-3, rel=1e-9)
    assert transfer == pytest.approx(1371.0, rel=1e-9)


@pytest.mark.parametrize("core, transfer", [(9e-3, 1371.0), (4.29e-3, 1700.0)])
def test_running_parameters_out_of_range_fail(core, transfer):
    parameters = {"gm1": 8e-3, "v_sw": 0.14, "i_cascode": 213e-6, "fold_gain": 0.99}
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.running_parameters(core, transfer, parameters, 0.286, 1641.0)


def test_running_figures_missing_table_fails(tmp_path):
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.running_figures(str(tmp_path), model_fit.SHORT, 1640.0, 1.1e-12)


def test_running_figures_garbled_table_fails(tmp_path):
    plan = model_fit.SHORT
    time, ifp, ifn, probe_a, probe_b = fold_table(plan, 1371.0, 1)
    rows = np.column_stack([value for column in (ifp, ifn, probe_a, probe_b) for value in (time, column)])
    np.savetxt(tmp_path / "run_fold_short.txt", rows)
    (tmp_path / "run_core_short.txt").write_text("0 1e-3 0 1e-3 0 0.5\n1e-9 x 1e-9 1e-3 1e-9 0.5\n")
    with pytest.raises(mixmeas.MeasurementError):
        model_fit.running_figures(str(tmp_path), plan, 1640.0, 1.1e-12)


def test_gain_db_of_a_table_short_of_its_window_fails(tmp_path):
    conv_table(tmp_path / "conv.txt", 10 ** (15 / 20), tones=dict(TONES, tstop=0.7e-6))
    with pytest.raises(mixmeas.MeasurementError, match="before its window"):
        conv_post.gain_db(str(tmp_path / "conv.txt"), str(tmp_path / "conv_tones.txt"))


@pytest.mark.parametrize("plan", [model_bench.CONV_IF, model_bench.TEST_IF])
def test_model_window_reads_the_same_gain(tmp_path, plan):
    tones = dict(TONES, frf=plan.rf_hz, tstart=plan.start, tstop=plan.stop)
    conv_table(tmp_path / "conv.txt", 10 ** (15 / 20), tones=tones)
    gain = conv_post.gain_db(str(tmp_path / "conv.txt"), str(tmp_path / "conv_tones.txt"))
    assert gain == pytest.approx(15.0, abs=0.01)


@pytest.mark.parametrize("plan", [model_bench.CONV_IF, model_bench.TEST_IF])
def test_conversion_windows_hold_half_an_if_period(plan):
    if_hz = plan.rf_hz - 2.400e9
    assert (plan.stop - plan.start) * if_hz == pytest.approx(0.5)
