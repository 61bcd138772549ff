# ----------------------------------------------------------------------------
# twotone.py    Two-tone products and intercepts from a twotone run
# ----------------------------------------------------------------------------
import dataclasses
import math
import os

import numpy as np

import mixmeas

TONES = ("flo", "f1", "f2", "arf")
WINDOW = (0.1e-6, 1.1e-6)
LEVELS = ("low", "high")

LOAD_OHM = 100.0
FLOOR_BAND_HZ = 50e6
FLOOR_MARGIN_DB = 10.0


# ============================================================================
# Spectrum
# ============================================================================

# Written with numpy alone, because signoff runs the post with whichever
# python3 is on its path.
def resample(time, signal, grid):
    """Cubic through the four nearest samples at each grid time."""
    first = np.clip(np.searchsorted(time, grid) - 2, 0, len(time) - 4)
    nodes = first[:, None] + np.arange(4)
    knots, values = time[nodes], signal[nodes]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = values[:, j]
        for m in range(4):
            if m != j:
                weight = weight * (grid - knots[:, m]) / (knots[:, j] - knots[:, m])
        result += weight
    return result


# The signal is resampled onto a uniform grid over a whole number of periods
# and transformed, so every mixing product of the LO and the tones falls
# exactly on a bin. A least-squares fit of a few tones on uneven samples
# would let the unfitted GHz feedthrough leak into them.
def spectrum(time, signal, start, stop):
    """Bin frequencies and peak amplitudes of signal over start to stop."""
    span = stop - start
    if not span > 0:
        raise mixmeas.MeasurementError(f"empty window {start} to {stop} s")
    guard = 1e-3 * span
    time, signal = mixmeas.select(time, start - guard, stop + guard, signal)
    if time[0] > start or time[-1] < stop - 1e-9 * span:
        raise mixmeas.MeasurementError(
            f"waveform covers {time[0]:.6g} to {time[-1]:.6g} s, "
            f"short of the window {start:.6g} to {stop:.6g} s")

    # ngspice can write a breakpoint twice
    distinct = np.concatenate([np.diff(time) > 0, [True]])
    time, signal = time[distinct], signal[distinct]
    if len(time) < 4:
        raise mixmeas.MeasurementError("resampling needs four samples or more")

    points = 2 * ((len(time) + 1) // 2)
    grid = start + span * np.arange(points) / points
    uniform = resample(time, signal, grid)
    amplitude = np.abs(np.fft.rfft(uniform)) * 2 / points
    amplitude[0] /= 2
    return np.arange(len(amplitude)) / span, amplitude


def bins(frequencies, span, count):
    """Bin index of each frequency, which must be a whole number of periods."""
    cycles = np.asarray(frequencies, dtype=float) * span
    index = np.round(cycles).astype(int)
    if np.any(np.abs(cycles - index) > 1e-6):
        raise mixmeas.MeasurementError(
            f"a window of {span:.6g} s holds no whole number of periods of "
            f"every frequency in {list(frequencies)}")
    if np.any(index >= count):
        raise mixmeas.MeasurementError(
            f"too few samples for {max(frequencies):.6g} Hz in {span:.6g} s")
    return index


def tone_amplitudes(time, signal, start, stop, frequencies):
    """Peak amplitude of each frequency in signal over start to stop."""
    _, amplitude = spectrum(time, signal, start, stop)
    return amplitude[bins(frequencies, stop - start, len(amplitude))]


# ============================================================================
# Levels and intercepts
# ============================================================================

def power_dbm(amplitude):
    """Power of a differential peak amplitude across the input load."""
    return 10 * math.log10(amplitude ** 2 / LOAD_OHM / 1e-3)


def level_db(amplitude):
    return 20 * math.log10(amplitude)


@dataclasses.dataclass
class Level:
    pin_dbm: float      # mean of the two tones in dB
    tones_dbm: dict     # input power by RF frequency
    fund_db: dict       # dBV peak by IF frequency
    im3_db: dict        # dBV peak by product IF frequency
    beside: dict        # IF of the tone counted twice, by product IF
    floor_db: float


def third_order(lo, tones):
    """IF of each product 2 fa - fb of two tones, with the IF of fa."""
    first, second = tones
    return {round(abs(2 * a - b - lo)): round(abs(a - lo))
            for a, b in ((first, second), (second, first))}


def tone_level(time, rf, out, lo, tones, driven, start, stop, floor_band=FLOOR_BAND_HZ):
    """Input power per tone and output tones and products of one run, each
    tone at the pins checked against the source amplitude driven."""
    if len(set(tones)) != 2:
        raise mixmeas.MeasurementError(f"two distinct tones expected, got {tones}")
    rf_amplitude = tone_amplitudes(time, rf, start, stop, tones)
    for tone, amplitude in zip(tones, rf_amplitude):
        mixmeas.check_pin_level(amplitude, tone, driven)

    beside = third_order(lo, tones)
    fundamentals = [round(abs(tone - lo)) for tone in tones]
    products = list(beside)
    if len(set(fundamentals + products)) != 4:
        raise mixmeas.MeasurementError(
            f"tones {tones} and LO {lo} put two outputs on one frequency")
    frequency, amplitude = spectrum(time, out, start, stop)
    index = bins(fundamentals + products, stop - start, len(amplitude))
    out_amplitude = amplitude[index]
    if np.any(rf_amplitude <= 0) or np.any(out_amplitude <= 0):
        raise mixmeas.MeasurementError("a tone or product has no amplitude")

    # floor from the median of the other bins
    # The median also takes in the higher-order products, so it reads high
    # when they are strong, which errs on the safe side.
    others = (frequency > 0) & (frequency <= floor_band)
    others[index] = False
    if np.count_nonzero(others) < 5:
        raise mixmeas.MeasurementError(f"too few bins below {floor_band:.6g} Hz for a floor")
    floor = max(float(np.median(amplitude[others])), np.finfo(float).tiny)

    level = Level(
        pin_dbm=float(np.mean([power_dbm(value) for value in rf_amplitude])),
        tones_dbm={tone: power_dbm(value) for tone, value in zip(tones, rf_amplitude)},
        fund_db={key: level_db(value) for key, value in zip(fundamentals, out_amplitude)},
        im3_db={key: level_db(value) for key, value in zip(products, out_amplitude[2:])},
        beside=beside,
        floor_db=level_db(floor))
    for key, value in level.im3_db.items():
        if value - level.floor_db < FLOOR_MARGIN_DB:
            raise mixmeas.MeasurementError(
                f"product at {key} Hz is {value - level.floor_db:.1f} dB above the "
                f"floor, less than {FLOOR_MARGIN_DB} dB")
    return level


# For a cubic, IIP3 = (P1 + P2) / 2 + (Pfund(fa) - Pim3) / 2 holds for the
# product 2 fa - fb even with unequal tones, so pin_dbm is the mean in dB.
def intercepts(level):
    """Input intercept of each product, extrapolated from one level."""
    return {key: level.pin_dbm + (level.fund_db[level.beside[key]] - value) / 2
            for key, value in level.im3_db.items()}


def slopes(low, high):
    """Rise of each product against the tones between two levels, dB/dB."""
    step = high.pin_dbm - low.pin_dbm
    if not step > 0.5:
        raise mixmeas.MeasurementError(
            f"levels {low.pin_dbm:.2f} and {high.pin_dbm:.2f} dBm are not rising")
    if set(low.im3_db) != set(high.im3_db):
        raise mixmeas.MeasurementError("the two levels have other products")
    return {key: (high.im3_db[key] - value) / step for key, value in low.im3_db.items()}


def megahertz(frequency):
    return f"{frequency / 1e6:g}mhz".replace(".", "p")


def twotone_figures(low, high):
    figures = {}
    for name, level in (("low", low), ("high", high)):
        figures[f"pin_{name}_dbm"] = level.pin_dbm
        for key, value in sorted(level.fund_db.items()):
            figures[f"fund_{name}_{megahertz(key)}_db"] = value
        for key, value in sorted(level.im3_db.items()):
            figures[f"im3_{name}_{megahertz(key)}_db"] = value
        figures[f"floor_{name}_db"] = level.floor_db
    for key, value in sorted(slopes(low, high).items()):
        figures[f"slope_{megahertz(key)}"] = value
    for key, value in sorted(intercepts(high).items()):
        figures[f"iip3_high_{megahertz(key)}_dbm"] = value
    worst = intercepts(low)
    for key, value in sorted(worst.items()):
        figures[f"iip3_{megahertz(key)}_dbm"] = value
    figures["iip3_dbm"] = min(worst.values())
    return figures


# ============================================================================
# Post-processor
# ============================================================================

def read_level(folder, prefix, name):
    """One level of a two-tone run, read at the frequencies and drive
    that the run printed beside its table."""
    path = os.path.join(folder, f"{prefix}_{name}.txt")
    tones = mixmeas.read_tones(os.path.join(folder, f"{prefix}_{name}_tones.txt"), TONES)
    time, (rfp, rfn, ifp, ifn) = mixmeas.read_wrdata(path, 4)
    try:
        return tone_level(time, rfp - rfn, ifp - ifn, tones["flo"],
                          (tones["f1"], tones["f2"]), tones["arf"], *WINDOW)
    except mixmeas.MeasurementError as error:
        raise mixmeas.MeasurementError(f"{path}: {error}") from error


def main(prefix="twotone"):
    folder = mixmeas.run_dir()
    low, high = (read_level(folder, prefix, name) for name in LEVELS)
    print("note: output levels are dBV of the differential peak amplitude")
    for name, value in twotone_figures(low, high).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "twotone")
