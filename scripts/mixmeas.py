# ----------------------------------------------------------------------------
# mixmeas.py    Waveform measurements for the mixer testbenches
# ----------------------------------------------------------------------------
import math
import os
import sys

import numpy as np


class MeasurementError(Exception):
    pass


def entry(main, name):
    """Run a script's main, turning a measurement error into exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


# ============================================================================
# Input
# ============================================================================

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not os.path.isdir(folder):
        raise MeasurementError(f"run folder {folder} does not exist")
    return folder


def load_table(path, columns, skip=0):
    """Numeric table of a simulator's text output, time in its first column."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    try:
        table = np.loadtxt(path, skiprows=skip, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable ({error})") from error
    if table.shape[0] < 2 or table.shape[1] != columns:
        raise MeasurementError(
            f"{path}: expected {columns} columns and two rows or more, "
            f"found {table.shape[1]} by {table.shape[0]}")
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasurementError(f"{path}: time runs backwards")
    return table


def read_wrdata(path, count):
    """Columns of an ngspice wrdata file holding count vectors on one scale."""
    table = load_table(path, 2 * count)
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


def read_noise_states(path, states):
    """State index, static LO voltage and output noise density of each state."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasurementError(f"{path}:{number}: expected 3 fields")
            try:
                rows.append((int(fields[0]), float(fields[1]), float(fields[2])))
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
    if [row[0] for row in rows] != list(range(states)):
        raise MeasurementError(f"{path}: expected states 0 to {states - 1} once each")
    density = np.array([row[2] for row in rows])
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise MeasurementError(f"{path}: a noise density is not a positive number")
    return np.array([row[1] for row in rows]), density


def read_tones(path, names):
    """Frequencies and drive levels that a bench printed beside its
    waveforms, one "name = value" a line, as a dict of the names asked for."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            if not line.strip():
                continue
            fields = line.split("=")
            if len(fields) != 2:
                raise MeasurementError(f"{path}:{number}: expected name = value")
            try:
                values[fields[0].strip()] = float(fields[1])
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from error
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasurementError(f"{path}: no value for {', '.join(missing)}")
    if not all(math.isfinite(values[name]) and values[name] > 0 for name in names):
        raise MeasurementError(f"{path}: a frequency or level is not a positive number")
    return {name: values[name] for name in names}


# ============================================================================
# Measures
# ============================================================================

def select(time, start, stop, *signals):
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 3:
        raise MeasurementError(f"fewer than 3 samples between {start} and {stop} s")
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def phasor(time, signal, frequency, trend=False):
    """Complex amplitude P of the component at frequency, signal about
    Re(P exp(j 2 pi f t)), by least squares with an offset and, where asked,
    a linear drift.

    The samples may be unevenly spaced, as ngspice writes them.
    """
    if len(time) < 5:
        raise MeasurementError("sine fit needs five samples or more")
    phase = 2 * math.pi * frequency * time
    columns = [np.cos(phase), -np.sin(phase), np.ones_like(time)]
    if trend:
        columns.append((time - time.mean()) / (time[-1] - time[0]))
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < len(columns):
        raise MeasurementError(f"sine fit at {frequency} Hz is singular")
    return complex(coefficients[0], coefficients[1])


def phasors(time, signal, frequencies, trend=True):
    """Complex amplitudes at each frequency of a real or complex signal,
    by least squares with an offset and, where asked, a linear drift.

    A real signal is taken as Re(sum P exp(j 2 pi f t)) and gives P; a
    complex one as sum P exp(j 2 pi f t), where f may be negative, so the
    two sidebands of z = I + jQ come apart.
    """
    if len(time) < 2 * len(frequencies) + 3:
        raise MeasurementError("too few samples for the fit")
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasurementError("fit over an empty span")
    complex_signal = np.iscomplexobj(signal)
    columns = []
    for frequency in frequencies:
        phase = 2 * math.pi * frequency * time
        if complex_signal:
            columns.append(np.exp(1j * phase))
        else:
            columns += [np.cos(phase), -np.sin(phase)]
    columns.append(np.ones_like(time))
    if trend:
        columns.append((time - time.mean()) / span)
    basis = np.column_stack(columns)
    coefficients, _, rank, _ = np.linalg.lstsq(basis, signal, rcond=None)
    if rank < len(columns):
        raise MeasurementError(f"fit at {frequencies} Hz is singular")
    if complex_signal:
        return [complex(value) for value in coefficients[:len(frequencies)]]
    return [complex(coefficients[2 * index], coefficients[2 * index + 1])
            for index in range(len(frequencies))]


def sine_amplitude(time, signal, frequency):
    """Peak amplitude of the component at frequency, by least squares."""
    return abs(phasor(time, signal, frequency))


# the RF at the pins is about 0.9 of the source amplitude; far less means
# the reader looks at a frequency that the bench did not drive
MIN_PIN_FRACTION = 0.5


def check_pin_level(amplitude, rf_hz, driven):
    """Fails where an RF amplitude read at the pins is far below the
    source amplitude driven."""
    if not amplitude >= MIN_PIN_FRACTION * driven:
        raise MeasurementError(
            f"RF at the pins is {amplitude * 1e3:.3g} mV at {rf_hz:.6g} Hz against "
            f"{driven * 1e3:.3g} mV driven")
    return amplitude


def rf_at_pins(time, rf, rf_hz, lo_hz, driven):
    """RF amplitude at the pins, fitted beside the LO that leaks onto them
    and the product at 2 lo - rf; fails where it is far below the source
    amplitude driven."""
    # The quad puts a product of about 1e-3 of the RF at 2 lo - rf on the
    # pins. Over half a beat period it is not orthogonal to the LO term, and
    # a fit without it reads the RF 0.03 % high.
    amplitude = abs(phasors(time, rf, [rf_hz, lo_hz, 2 * lo_hz - rf_hz])[0])
    return check_pin_level(amplitude, rf_hz, driven)


def time_mean(time, signal):
    """Mean of a signal over its time span, weighted by the step."""
    span = time[-1] - time[0]
    if span <= 0:
        raise MeasurementError("mean over an empty span")
    return float(np.trapezoid(signal, time) / span)


def noise_estimate(density, gain):
    """Input-referred noise: output density averaged in power over the
    states, divided by the linear conversion gain."""
    if not gain > 0:
        raise MeasurementError(f"conversion gain {gain} is not positive")
    return float(math.sqrt(np.mean(np.square(density))) / gain)


def last_exit(time, signal, final, band):
    """Time of the last sample outside final +- band; settled after it."""
    outside = np.flatnonzero(np.abs(signal - final) > band)
    if outside.size == 0:
        return float(time[0])
    if outside[-1] == len(signal) - 1:
        raise MeasurementError("the signal ends outside its band")
    return float(time[outside[-1] + 1])
