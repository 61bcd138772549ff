# ----------------------------------------------------------------------------
# conv_post.py    Conversion gain, power and noise from the conv run
# ----------------------------------------------------------------------------
import math
import os

import mixmeas

IF_HZ = 2.0e6
RF_HZ = 2.402e9
WINDOW = (0.1e-6, 0.6e-6)
STATES = 32


def conversion(time, ifp, ifn, rfp, rfn):
    """RF amplitude at the pins and the voltage gain to the IF pins."""
    inp = mixmeas.sine_amplitude(time, rfp - rfn, RF_HZ)
    return inp, mixmeas.sine_amplitude(time, ifp - ifn, IF_HZ) / inp


def gain_db(path, window=WINDOW):
    """Conversion gain in dB of a wrdata file of ifp, ifn, rfp and rfn."""
    time, signals = mixmeas.read_wrdata(path, 4)
    if time[-1] < window[1] * (1 - 1e-6):
        raise mixmeas.MeasurementError(f"{path}: ends at {time[-1]:.4g} s, before its window")
    time, ifp, ifn, rfp, rfn = mixmeas.select(time, *window, *signals)
    return 20 * math.log10(conversion(time, ifp, ifn, rfp, rfn)[1])


def conv_figures(vdd, time, ifp, ifn, rfp, rfn, i_vdd, i_rt, density):
    time, ifp, ifn, rfp, rfn, i_vdd, i_rt = mixmeas.select(
        time, *WINDOW, ifp, ifn, rfp, rfn, i_vdd, i_rt)
    inp, gain = conversion(time, ifp, ifn, rfp, rfn)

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
    time, signals = mixmeas.read_wrdata(os.path.join(folder, "conv_tran.txt"), 6)
    _, density = mixmeas.read_noise_states(
        os.path.join(folder, "conv_noise.txt"), STATES)

    print("note: vn_nv is an estimate from .noise at static LO states")
    for name, value in conv_figures(vdd, time, *signals, density).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "conv_post")
