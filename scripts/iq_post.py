# ----------------------------------------------------------------------------
# iq_post.py    Path gains, balance and image rejection of the I/Q pair
# ----------------------------------------------------------------------------
import math
import os

import numpy as np

import conv_post
import mixmeas


def iq_figures(vdd, tones, time, ifip, ifin, ifqp, ifqn, rfp, rfn, i_vdd):
    time, ifip, ifin, ifqp, ifqn, rfp, rfn, i_vdd = conv_post.windowed(
        tones, time, ifip, ifin, ifqp, ifqn, rfp, rfn, i_vdd)
    if_hz = abs(tones["frf"] - tones["flo"])

    rf = mixmeas.rf_at_pins(time, rfp - rfn, tones["frf"], tones["flo"], tones["arf"])
    path_i, = mixmeas.phasors(time, ifip - ifin, [if_hz])
    path_q, = mixmeas.phasors(time, ifqp - ifqn, [if_hz])

    # z = I + jQ with a complex offset and drift, so an offset over a part
    # period is not read as image
    upper, lower = mixmeas.phasors(time, (ifip - ifin) + 1j * (ifqp - ifqn), [if_hz, -if_hz])
    if lower == 0:
        raise mixmeas.MeasurementError("no part of z at the image")

    ratio = path_q / path_i
    phase_error = (math.degrees(np.angle(ratio)) + 90 + 180) % 360 - 180

    # ngspice gives the current into the supply's positive node
    return {
        "rf_in_mv": rf * 1e3,
        "cg_i_db": 20 * math.log10(abs(path_i) / rf),
        "cg_q_db": 20 * math.log10(abs(path_q) / rf),
        "gain_imbalance_db": 20 * math.log10(abs(ratio)),
        "phase_error_deg": phase_error,
        "irr_db": 20 * math.log10(abs(upper) / abs(lower)),
        "power_mw": -vdd * mixmeas.time_mean(time, i_vdd) * 1e3,
    }


def main():
    folder = mixmeas.run_dir()
    if "SIGNOFF_VDD" not in os.environ:
        raise mixmeas.MeasurementError("SIGNOFF_VDD is not set")
    vdd = float(os.environ["SIGNOFF_VDD"])
    tones = conv_post.read_tones(os.path.join(folder, "iq_tones.txt"))
    time, signals = mixmeas.read_wrdata(os.path.join(folder, "iq_tran.txt"), 7)
    print("note: irr_db is the part of I + jQ at +IF over the part at -IF, "
          "negative where the image is the larger")
    for name, value in iq_figures(vdd, tones, time, *signals).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "iq_post")
