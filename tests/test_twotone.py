# ----------------------------------------------------------------------------
# test_twotone.py    Known-answer tests of the two-tone measurement
# ----------------------------------------------------------------------------
import math
import os
import subprocess
import sys

import numpy as np
import pytest

import mixmeas
import twotone

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "twotone.py")
CASES = os.path.join(os.path.dirname(__file__), "cases")

LO = 2.400e9
TONES = (2.402e9, 2.405e9)
START, STOP = twotone.WINDOW


def peak(dbm):
    return math.sqrt(10 ** (dbm / 10) * 1e-3 * 100)


def uneven_time(stop=STOP, shortest=2e-12, longest=10e-12, seed=7):
    """Sample times with random steps, as ngspice writes them."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(shortest, longest, int(stop / shortest) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    time = time[time < stop]
    return np.append(time, stop)


def rf_tones(time, amplitude, tones=TONES):
    return sum(amplitude * np.cos(2 * math.pi * tone * time + phase)
               for tone, phase in zip(tones, (0.3, 1.1)))


def if_signal(time, parts):
    """Sum of cosines at IF, parts mapping frequency to peak amplitude."""
    return sum(amplitude * np.cos(2 * math.pi * frequency * time + 0.01 * frequency / 1e6)
               for frequency, amplitude in parts.items())


def cubic_run(time, pin_dbm, gain=10.0, iip3_dbm=-10.0):
    """RF two tones through a * x + b * x^3, then ideal mixing with the LO."""
    amplitude = peak(pin_dbm)
    # A_iip3^2 = 4 a / (3 |b|), compressive
    cube = -4 * gain / (3 * peak(iip3_dbm) ** 2)
    rf = rf_tones(time, amplitude)
    out = (gain * rf + cube * rf ** 3) * 2 * np.cos(2 * math.pi * LO * time)
    return rf, out


# ============================================================================
# Amplitudes
# ============================================================================

def test_tone_amplitudes_of_uneven_samples():
    time = uneven_time()
    signal = if_signal(time, {1e6: 1e-3, 2e6: 0.2, 8e6: 3e-4}) + 0.5
    found = twotone.tone_amplitudes(time, signal, START, STOP, [1e6, 2e6, 8e6])
    assert found == pytest.approx([1e-3, 0.2, 3e-4], rel=1e-4)


def test_known_products_read_within_a_tenth_of_a_decibel():
    time = uneven_time()
    rf = rf_tones(time, peak(-25.0))
    out = if_signal(time, {2e6: 0.15, 5e6: 0.14, 1e6: 2e-3, 8e6: 1e-3})
    level = twotone.tone_level(time, rf, out, LO, TONES, peak(-25.0), START, STOP)
    assert level.pin_dbm == pytest.approx(-25.0, abs=0.1)
    assert level.fund_db[2_000_000] == pytest.approx(20 * math.log10(0.15), abs=0.1)
    assert level.fund_db[5_000_000] == pytest.approx(20 * math.log10(0.14), abs=0.1)
    assert level.im3_db[1_000_000] == pytest.approx(20 * math.log10(2e-3), abs=0.1)
    assert level.im3_db[8_000_000] == pytest.approx(20 * math.log10(1e-3), abs=0.1)
    assert level.beside == {1_000_000: 2_000_000, 8_000_000: 5_000_000}


def test_input_power_is_over_one_hundred_ohm():
    assert twotone.power_dbm(10e-3) == pytest.approx(-30.0, abs=1e-9)


def test_short_window_fails():
    time = uneven_time(stop=0.9e-6)
    signal = if_signal(time, {2e6: 0.1})
    with pytest.raises(mixmeas.MeasurementError, match="short of the window"):
        twotone.tone_amplitudes(time, signal, START, STOP, [2e6])


def test_frequency_off_the_grid_fails():
    time = uneven_time()
    with pytest.raises(mixmeas.MeasurementError, match="whole number"):
        twotone.tone_amplitudes(time, np.zeros_like(time), START, STOP, [2.5e5])


# ============================================================================
# Tone order and the worse product
# ============================================================================

@pytest.mark.parametrize("tones", [TONES, TONES[::-1]])
def test_tone_order_gives_the_same_answer(tones):
    time = uneven_time()
    rf = rf_tones(time, peak(-40.0))
    out = if_signal(time, {2e6: 0.1, 5e6: 0.1, 1e6: 1e-4, 8e6: 1e-4})
    level = twotone.tone_level(time, rf, out, LO, tones, peak(-40.0), START, STOP)
    found = twotone.intercepts(level)
    # 60 dB below the tones at -40 dBm puts the intercept at -10 dBm
    assert found == pytest.approx({1_000_000: -10.0, 8_000_000: -10.0}, abs=0.05)


@pytest.mark.parametrize("tones", [TONES, TONES[::-1]])
@pytest.mark.parametrize("worse", [1e6, 8e6])
def test_worse_product_sets_the_intercept(tones, worse):
    time = uneven_time()
    products = {1e6: 1e-4, 8e6: 1e-4}
    products[worse] = 4e-4
    levels = []
    for pin_dbm, scale in ((-40.0, 1.0), (-35.0, 10 ** (15 / 20))):
        rf = rf_tones(time, peak(pin_dbm))
        parts = {2e6: 0.1 * peak(pin_dbm) / peak(-40.0), 5e6: 0.1 * peak(pin_dbm) / peak(-40.0)}
        parts.update({key: value * scale for key, value in products.items()})
        out = if_signal(time, parts)
        levels.append(twotone.tone_level(time, rf, out, LO, tones, peak(pin_dbm), START, STOP))
    figures = twotone.twotone_figures(*levels)
    better = 9e6 - worse
    # four times the product is 12 dB more, so 6 dB off the intercept
    assert figures[f"iip3_{twotone.megahertz(worse)}_dbm"] == pytest.approx(-16.02, abs=0.05)
    assert figures[f"iip3_{twotone.megahertz(better)}_dbm"] == pytest.approx(-10.0, abs=0.05)
    assert figures["iip3_dbm"] == figures[f"iip3_{twotone.megahertz(worse)}_dbm"]


# ============================================================================
# Cubic nonlinearity
# ============================================================================

@pytest.mark.parametrize("iip3_dbm", [-10.0, 5.0])
def test_cubic_intercept_and_slope(iip3_dbm):
    time = uneven_time()
    levels = []
    for pin_dbm in (iip3_dbm - 35, iip3_dbm - 30):
        rf, out = cubic_run(time, pin_dbm, iip3_dbm=iip3_dbm)
        levels.append(twotone.tone_level(time, rf, out, LO, TONES, peak(pin_dbm), START, STOP))
    figures = twotone.twotone_figures(*levels)
    assert figures["pin_low_dbm"] == pytest.approx(iip3_dbm - 35, abs=0.01)
    assert figures["pin_high_dbm"] == pytest.approx(iip3_dbm - 30, abs=0.01)
    assert figures["iip3_1mhz_dbm"] == pytest.approx(iip3_dbm, abs=0.2)
    assert figures["iip3_8mhz_dbm"] == pytest.approx(iip3_dbm, abs=0.2)
    assert figures["iip3_dbm"] == pytest.approx(iip3_dbm, abs=0.2)
    assert figures["slope_1mhz"] == pytest.approx(3.0, abs=0.02)
    assert figures["slope_8mhz"] == pytest.approx(3.0, abs=0.02)


def test_slope_of_three_from_two_levels():
    time = uneven_time()
    levels = []
    for pin_dbm in (-30.0, -25.0):
        rise = 10 ** ((pin_dbm + 30.0) / 20)
        out = if_signal(time, {2e6: 0.1 * rise, 5e6: 0.1 * rise,
                               1e6: 1e-4 * rise ** 3, 8e6: 2e-4 * rise ** 3})
        rf = rf_tones(time, peak(pin_dbm))
        levels.append(twotone.tone_level(time, rf, out, LO, TONES, peak(pin_dbm), START, STOP))
    found = twotone.slopes(*levels)
    assert found == pytest.approx({1_000_000: 3.0, 8_000_000: 3.0}, abs=0.01)


def test_intercept_is_taken_at_the_lower_level():
    time = uneven_time()
    levels = []
    for pin_dbm, fund, product in ((-40.0, 0.1, 1e-4), (-35.0, 0.1 * 10 ** (5 / 20), 1e-3)):
        rf = rf_tones(time, peak(pin_dbm))
        out = if_signal(time, {2e6: fund, 5e6: fund, 1e6: product, 8e6: product})
        levels.append(twotone.tone_level(time, rf, out, LO, TONES, peak(pin_dbm), START, STOP))
    figures = twotone.twotone_figures(*levels)
    assert figures["slope_1mhz"] == pytest.approx(4.0, abs=0.01)
    assert figures["iip3_high_1mhz_dbm"] == pytest.approx(-12.5, abs=0.05)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.05)


def test_levels_in_the_wrong_order_fail():
    time = uneven_time()
    levels = []
    for pin_dbm in (-40.0, -45.0):
        rf, out = cubic_run(time, pin_dbm)
        levels.append(twotone.tone_level(time, rf, out, LO, TONES, peak(pin_dbm), START, STOP))
    with pytest.raises(mixmeas.MeasurementError, match="not rising"):
        twotone.slopes(*levels)


def test_product_in_the_floor_fails():
    time = uneven_time()
    generator = np.random.default_rng(3)
    rf = rf_tones(time, peak(-40.0))
    out = if_signal(time, {2e6: 0.1, 5e6: 0.1, 1e6: 1e-6, 8e6: 1e-6})
    out += generator.normal(0, 1e-4, len(time))
    with pytest.raises(mixmeas.MeasurementError, match="floor"):
        twotone.tone_level(time, rf, out, LO, TONES, peak(-40.0), START, STOP)


# ============================================================================
# Post-processor
# ============================================================================

def write_tones(path, lo=LO, tones=TONES, driven=peak(-45.0)):
    values = {"flo": lo, "f1": tones[0], "f2": tones[1], "arf": driven}
    path.write_text("".join(f"{name} = {value:.12e}\n" for name, value in values.items()))


def write_run(folder, time, rf, out, name):
    columns = []
    for signal in (0.5 + rf / 2, 0.5 - rf / 2, 0.35 + out / 2, 0.35 - out / 2):
        columns += [time, signal]
    np.savetxt(folder / f"twotone_{name}.txt", np.column_stack(columns), fmt="%.10e")


def write_cubic_runs(folder):
    time = uneven_time(shortest=4e-12, longest=10e-12)
    for name, pin_dbm in (("low", -45.0), ("high", -40.0)):
        write_run(folder, time, *cubic_run(time, pin_dbm), name)
        write_tones(folder / f"twotone_{name}_tones.txt", driven=peak(pin_dbm))


def copy_files(source, target, *names):
    for name in names:
        (target / name).write_bytes((source / name).read_bytes())


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment,
                          capture_output=True, text=True)


def printed(text):
    figures = {}
    for line in text.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return figures


@pytest.fixture(scope="module")
def cubic_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cubic")
    write_cubic_runs(folder)
    return folder


def test_script_end_to_end(cubic_folder):
    result = run_script(cubic_folder)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)
    assert figures["slope_8mhz"] == pytest.approx(3.0, abs=0.02)
    assert figures["pin_low_dbm"] == pytest.approx(-45.0, abs=0.01)
    for name in ("fund_low_2mhz_db", "fund_high_5mhz_db", "im3_low_1mhz_db",
                 "im3_high_8mhz_db", "iip3_high_1mhz_dbm", "iip3_8mhz_dbm"):
        assert name in figures


@pytest.mark.parametrize("missing", ["twotone_high.txt", "twotone_high_tones.txt"])
def test_script_fails_on_a_missing_file(cubic_folder, tmp_path, missing):
    present = {"twotone_low.txt", "twotone_low_tones.txt", "twotone_high.txt",
               "twotone_high_tones.txt"} - {missing}
    copy_files(cubic_folder, tmp_path, *present)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert f"{missing}: no such file" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_script_fails_on_a_truncated_waveform(cubic_folder, tmp_path):
    copy_files(cubic_folder, tmp_path, "twotone_low.txt", "twotone_low_tones.txt",
               "twotone_high_tones.txt")
    lines = (cubic_folder / "twotone_high.txt").read_text().splitlines(keepends=True)
    (tmp_path / "twotone_high.txt").write_text("".join(lines[:len(lines) * 4 // 5]))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "short of the window" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_script_fails_on_a_torn_last_line(cubic_folder, tmp_path):
    copy_files(cubic_folder, tmp_path, "twotone_low.txt", "twotone_low_tones.txt",
               "twotone_high_tones.txt")
    text = (cubic_folder / "twotone_high.txt").read_text()
    (tmp_path / "twotone_high.txt").write_text(text[:len(text) - 40])
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "iip3_dbm" not in result.stdout


def test_script_fails_on_a_garbled_file(cubic_folder, tmp_path):
    copy_files(cubic_folder, tmp_path, "twotone_low.txt", "twotone_low_tones.txt",
               "twotone_high_tones.txt")
    with open(os.path.join(CASES, "twotone_garbled.txt")) as handle:
        (tmp_path / "twotone_high.txt").write_text(handle.read())
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "unreadable" in result.stderr
    assert "iip3_dbm" not in result.stdout


@pytest.mark.parametrize("text", ["flo = 2.4e9\nf1 = 2.402e9\nf2 = 2.405e9\n",
                                  "flo = 2.4e9\nf1 = 2.402e9\nf2 = 2.4o5e9\narf = 0.011\n",
                                  "flo 2.4e9 f1 2.402e9 f2 2.405e9 arf 0.011\n"])
def test_script_fails_on_a_garbled_tones_file(cubic_folder, tmp_path, text):
    copy_files(cubic_folder, tmp_path, "twotone_low.txt", "twotone_low_tones.txt",
               "twotone_high.txt")
    (tmp_path / "twotone_high_tones.txt").write_text(text)
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "twotone_high_tones.txt" in result.stderr
    assert "iip3_dbm" not in result.stdout


def test_tones_that_the_run_did_not_drive_fail():
    time = uneven_time()
    rf, out = cubic_run(time, -40.0)
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        twotone.tone_level(time, rf, out, LO, (2.403e9, 2.405e9), peak(-40.0), START, STOP)


def test_tones_far_below_their_drive_fail():
    time = uneven_time()
    rf, out = cubic_run(time, -40.0)
    twotone.tone_level(time, rf, out, LO, TONES, 1.9 * peak(-40.0), START, STOP)
    with pytest.raises(mixmeas.MeasurementError, match="RF at the pins"):
        twotone.tone_level(time, rf, out, LO, TONES, 2.1 * peak(-40.0), START, STOP)


def test_script_reads_the_frequencies_of_its_tones_file(tmp_path):
    time = uneven_time(shortest=4e-12, longest=10e-12)
    lo, tones = 2.478e9, (2.480e9, 2.483e9)
    for name, pin_dbm in (("low", -45.0), ("high", -40.0)):
        amplitude = peak(pin_dbm)
        rf = rf_tones(time, amplitude, tones)
        cube = -4 * 10.0 / (3 * peak(-10.0) ** 2)
        out = (10.0 * rf + cube * rf ** 3) * 2 * np.cos(2 * math.pi * lo * time)
        write_run(tmp_path, time, rf, out, name)
        write_tones(tmp_path / f"twotone_{name}_tones.txt", lo, tones, amplitude)
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert printed(result.stdout)["iip3_dbm"] == pytest.approx(-10.0, abs=0.2)

    write_tones(tmp_path / "twotone_high_tones.txt", driven=peak(-40.0))
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert "RF at the pins" in result.stderr
    assert "iip3_dbm" not in result.stdout


# ============================================================================
# Record of make twotone
# ============================================================================

RECORD = os.path.join(os.path.dirname(__file__), "..", "scripts", "twotone_record.py")

CORNER_FIGURES = """\
note: output levels are dBV of the differential peak amplitude
pin_low_dbm = -24.5000
pin_high_dbm = -19.5000
fund_low_2mhz_db = -20.1000
fund_low_5mhz_db = -20.2000
im3_low_1mhz_db = -75.1000
im3_low_8mhz_db = -76.2000
fund_high_2mhz_db = -15.1000
fund_high_5mhz_db = -15.2000
im3_high_1mhz_db = -60.3000
im3_high_8mhz_db = -61.4000
slope_1mhz = 2.9600
slope_8mhz = 2.9600
iip3_1mhz_dbm = 3.0000
iip3_8mhz_dbm = 3.5000
iip3_dbm = 3.0000
"""


def make_corners(root, corners, bench="twotone", log="post.log"):
    for corner, text in corners.items():
        folder = root / "spec" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(f"* The cells of bench {bench}\n.subckt mixer_core a b\n")
        (folder / log).write_text(text)


def make_model(root, corners):
    make_corners(root, corners, "model", "command.log")


LO_FIGURES = """\
cg_transistor_240mv_db = 14.8000
cg_model_240mv_db = 14.5000
cg_error_240mv_db = 0.3000
cg_transistor_300mv_db = 15.4000
cg_model_300mv_db = 15.4000
cg_error_300mv_db = 0.0000
cg_transistor_360mv_db = 15.6000
cg_model_360mv_db = 15.9000
cg_error_360mv_db = 0.3000
"""


def make_lo(root, corners):
    make_corners(root, corners, "model_lo", "command.log")


def run_record(output, runs, model, lo=None):
    if lo is None:
        lo = output.parent / "lo"
        if not lo.exists():
            make_lo(lo, {"tt": LO_FIGURES})
    return subprocess.run([sys.executable, RECORD, *map(str, (output, runs, model, lo))],
                          capture_output=True, text=True)


def test_record_rows_and_failed_corners(tmp_path):
    failed = "twotone: twotone_high.txt: no such file\n"
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES, "ss_cold": failed,
                                     "ff_hot": CORNER_FIGURES.replace("iip3_dbm = 3.0000\n", "")})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES, "ss_cold": "model_bench: fit failed\n"})
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert text.startswith("<!-- Generated by scripts/twotone_record.py from `make twotone`")
    assert "on the schematic" in text
    assert ("| tt | schematic | -24.50 / -19.50 | -20.10 / -15.10 | -20.20 / -15.20 | "
            "-75.10 / -60.30 | -76.20 / -61.40 | 2.96 | 2.96 | 3.00 | 3.50 | 3.00 |") in text
    assert "| ss_cold | failed: post.log: twotone: twotone_high.txt: no such file |" in text
    assert "| sf_cold | failed: not run |" in text
    assert "| ff_hot | failed: printed no iip3_dbm |" in text
    assert "| tt | model | -24.50 / -19.50 |" in text
    assert "| ss_cold | failed: command.log: model_bench: fit failed |" in text
    assert "| tt | 3.00 | 3.00 | +0.00 | yes |" in text


@pytest.mark.parametrize("model, difference, within", [("5.5000", "+2.50", "no"),
                                                        ("1.5000", "-1.50", "yes"),
                                                        ("0.5000", "-2.50", "no")])
def test_record_compares_model_and_transistors_in_both_orders(tmp_path, model, difference, within):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES.replace("iip3_dbm = 3.0000", f"iip3_dbm = {model}")})
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model")
    assert result.returncode == 0, result.stderr
    assert f"| tt | 3.00 | {float(model):.2f} | {difference} | {within} |" in (tmp_path / "out.md").read_text()


def test_record_names_an_extracted_run(tmp_path):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES})
    cells = tmp_path / "runs" / "spec" / "twotone" / "tt" / "cells.spice"
    cells.write_text("* The cells of bench twotone\n* mixer_core, extracted by Magic\n")
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model")
    assert result.returncode == 0, result.stderr
    assert "| tt | extracted |" in (tmp_path / "out.md").read_text()


@pytest.mark.parametrize("broken", ["runs", "model"])
def test_record_fails_when_no_corner_has_figures(tmp_path, broken):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES})
    log = "post.log" if broken == "runs" else "command.log"
    bench = "twotone" if broken == "runs" else "model"
    (tmp_path / broken / "spec" / bench / "tt" / log).write_text("product in the floor\n")
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model")
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()


def test_record_fails_on_a_missing_folder(tmp_path):
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES})
    result = run_record(tmp_path / "out.md", tmp_path / "absent", tmp_path / "model")
    assert result.returncode != 0


def test_record_lo_gains_in_both_orders_and_failures(tmp_path):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES})
    make_lo(tmp_path / "lo", {"tt": LO_FIGURES, "sf_cold": "model_bench: fit failed\n"})
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model", tmp_path / "lo")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert "| tt | 240 | 14.80 | 14.50 | -0.30 |" in text
    assert "| tt | 360 | 15.60 | 15.90 | +0.30 |" in text
    assert "| sf_cold | 300 | failed: command.log: model_bench: fit failed | | |" in text


def test_record_fails_when_no_lo_corner_has_gains(tmp_path):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES})
    make_lo(tmp_path / "lo", {"tt": "cg_transistor_240mv_db = x\n"})
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model", tmp_path / "lo")
    assert result.returncode != 0
    assert not (tmp_path / "out.md").exists()


GAIN_FIGURES = """\
cg_transistor_db = 15.3000
cg_model_db = 15.3700
cg_error_db = 0.0700
"""


@pytest.mark.parametrize("model, difference", [("15.3700", "+0.070"), ("15.2500", "-0.050")])
def test_record_sets_the_2mhz_and_10mhz_gain_errors_side_by_side(tmp_path, model, difference):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    gains = GAIN_FIGURES.replace("cg_model_db = 15.3700", f"cg_model_db = {model}")
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES + gains,
                                    "ss_cold": "model_bench: fit failed\n"})
    lo = LO_FIGURES.replace("cg_model_300mv_db = 15.4000", "cg_model_300mv_db = 15.4500")
    make_lo(tmp_path / "lo", {"tt": lo, "ss_cold": lo})
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model", tmp_path / "lo")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.md").read_text()
    assert f"| tt | +0.050 | {difference} |" in text
    assert "| ss_cold | +0.050 | failed: command.log: model_bench: fit failed |" in text


def test_record_lists_a_locked_corner_without_lo_runs_as_failed(tmp_path):
    make_corners(tmp_path / "runs", {"tt": CORNER_FIGURES})
    make_model(tmp_path / "model", {"tt": CORNER_FIGURES})
    make_lo(tmp_path / "lo", {"tt": LO_FIGURES})
    result = run_record(tmp_path / "out.md", tmp_path / "runs", tmp_path / "model", tmp_path / "lo")
    assert result.returncode == 0, result.stderr
    assert "| ff_hot_low | 300 | failed: not run | | |" in (tmp_path / "out.md").read_text()
