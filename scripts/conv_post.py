# ----------------------------------------------------------------------------
# conv_post.py    Conversion gain, power and noise from the conv run
# ----------------------------------------------------------------------------
import math
import os
import sys

import mixmeas

IF_HZ = 2.0e6
RF_HZ = 2.402e9
WINDOW = (0.1e-6, 1.1e-6)
STATES = 32


def main():
    folder = mixmeas.run_dir()
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    time, (ifp, ifn, rfp, rfn, i_vdd, i_rt) = mixmeas.read_wrdata(
        os.path.join(folder, "conv_tran.txt"), 6)
    time, ifp, ifn, rfp, rfn, i_vdd, i_rt = mixmeas.select(
        time, *WINDOW, ifp, ifn, rfp, rfn, i_vdd, i_rt)

    # gain from the pins to the IF pair
    out = mixmeas.sine_amplitude(time, ifp - ifn, IF_HZ)
    inp = mixmeas.sine_amplitude(time, rfp - rfn, RF_HZ)
    gain = out / inp

    # ngspice gives the current into the supply's positive node
    power = -vdd * mixmeas.time_mean(time, i_vdd)
    i_gm = mixmeas.time_mean(time, i_rt)

    _, density = mixmeas.read_noise_states(
        os.path.join(folder, "conv_noise.txt"), STATES)
    noise = mixmeas.noise_estimate(density, gain)

    print(f"rf_in_mv = {inp * 1e3:.4f}")
    print(f"cg_db = {20 * math.log10(gain):.3f}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"i_gm_ma = {i_gm * 1e3:.4f}")
    print("note: vn_nv is an estimate from .noise at static LO states")
    print(f"vn_nv = {noise * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except mixmeas.MeasurementError as error:
        print(f"conv_post: {error}", file=sys.stderr)
        sys.exit(1)
