# ----------------------------------------------------------------------------
# conv_post.py    Conversion gain, power and noise from the conv run
# ----------------------------------------------------------------------------
import math
import os

import mixmeas

TONES = ("flo", "frf", "arf", "tstart", "tstop")
STATES = 32


# ============================================================================
# Tones and window
# ============================================================================

def read_tones(path):
    """LO and RF frequencies, RF drive and window that a conversion deck
    printed beside its waveforms."""
    tones = mixmeas.read_tones(path, TONES)
    if tones["tstop"] <= tones["tstart"]:
        raise mixmeas.MeasurementError(f"{path}: the window ends before it starts")
    if tones["frf"] == tones["flo"]:
        raise mixmeas.MeasurementError(f"{path}: RF and LO are at one frequency")
    return tones


def windowed(tones, time, *signals):
    if time[-1] < tones["tstop"] * (1 - 1e-6):
        raise mixmeas.MeasurementError(
            f"the run ends at {time[-1]:.4g} s, before its window ends at {tones['tstop']:.4g} s")
    return mixmeas.select(time, tones["tstart"], tones["tstop"], *signals)


# ============================================================================
# Figures
# ============================================================================

def conversion(tones, time, ifp, ifn, rfp, rfn):
    """RF amplitude at the pins and the voltage gain to the IF pins."""
    inp = mixmeas.rf_at_pins(
        time, rfp - rfn, tones["frf"], tones["flo"], tones["arf"])
    if_hz = abs(tones["frf"] - tones["flo"])
    return inp, mixmeas.sine_amplitude(time, ifp - ifn, if_hz) / inp


def gain_db(table, tones_file):
    """Conversion gain in dB of a wrdata table of ifp, ifn, rfp and rfn,
    read at the tones and over the window that the run printed."""
    try:
        tones = read_tones(tones_file)
        time, signals = mixmeas.read_wrdata(table, 4)
        return 20 * math.log10(conversion(tones, *windowed(tones, time, *signals))[1])
    except mixmeas.MeasurementError as error:
        raise mixmeas.MeasurementError(f"{table}: {error}") from error


def conv_figures(vdd, tones, time, ifp, ifn, rfp, rfn, i_vdd, i_rt, density):
    time, ifp, ifn, rfp, rfn, i_vdd, i_rt = windowed(
        tones, time, ifp, ifn, rfp, rfn, i_vdd, i_rt)
    inp, gain = conversion(tones, time, ifp, ifn, rfp, rfn)

    # ngspice gives the current into the supply's positive node
    return {
        "rf_in_mv": inp * 1e3,
        "cg_db": 20 * math.log10(gain),
        "power_mw": -vdd * mixmeas.time_mean(time, i_vdd) * 1e3,
        "i_gm_ma": mixmeas.time_mean(time, i_rt) * 1e3,
        "vn_nv": mixmeas.noise_estimate(density, gain) * 1e9,
    }


def main():
    folder = mixmeas.run_dir()
    if "SIGNOFF_VDD" not in os.environ:
        raise mixmeas.MeasurementError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    tones = read_tones(os.path.join(folder, "conv_tones.txt"))
    time, signals = mixmeas.read_wrdata(os.path.join(folder, "conv_tran.txt"), 6)
    _, density = mixmeas.read_noise_states(
        os.path.join(folder, "conv_noise.txt"), STATES)

    print("note: vn_nv is an estimate from .noise at static LO states")
    for name, value in conv_figures(vdd, tones, time, *signals, density).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "conv_post")
