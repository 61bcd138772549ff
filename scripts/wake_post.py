# ----------------------------------------------------------------------------
# wake_post.py    Wake-up time and power-down kick from the wake runs
# ----------------------------------------------------------------------------
import os
import sys

import numpy as np

import mixmeas

EN_RISE = 0.1e-6
FINAL = (1.3e-6, 1.5e-6)
EN_FALL = 1.5e-6
RUN_END = 1.6e-6
CM_BAND = 10e-3
GM_BAND = 0.02
CM_OUT_BAND = 20e-3
CM_REACHED = 0.3

# The loads pull the IF to vss once the fold sources are off, so a common
# mode still above this at the end of the run means that EN never fell.
CM_OFF = 0.1


def before_fall(time, *signals):
    """Samples up to the fall of EN, which the wake-up figures read."""
    keep = time <= EN_FALL
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def off_peak(time, cm):
    """Highest common mode from the fall of EN to the end of the run."""
    if not time[-1] >= RUN_END - 1e-12:
        raise mixmeas.MeasurementError(
            f"the run ends at {time[-1] * 1e6:.4g} us, before {RUN_END * 1e6:.4g} us")
    if not cm[-1] <= CM_OFF:
        raise mixmeas.MeasurementError(
            f"the IF common mode ends at {cm[-1]:.3f} V, so EN did not fall")
    return float(np.max(cm[time >= EN_FALL]))


def final_level(time, signal):
    """Mean over the final window, which ends as EN falls."""
    return mixmeas.time_mean(*mixmeas.select(time, *FINAL, signal))


def settle_time(time, signal, band):
    """Time from EN to the last exit from the band around the final mean."""
    final = final_level(time, signal)
    after = time >= EN_RISE
    return mixmeas.last_exit(time[after], signal[after], final, band(final)) - EN_RISE


def excursion(time, cm):
    """Highest common mode after EN, and lowest once it has first reached CM_REACHED."""
    after = time >= EN_RISE
    reached = np.flatnonzero(after & (cm >= CM_REACHED))
    if reached.size == 0:
        raise mixmeas.MeasurementError(f"the IF common mode never reaches {CM_REACHED} V")
    return float(np.max(cm[after])), float(np.min(cm[reached[0]:]))


def wake_figures(time, ifp, ifn, i_gm, cm_out):
    off = off_peak(time, (ifp + ifn) / 2)

    time, ifp, ifn, i_gm, cm_out = before_fall(time, ifp, ifn, i_gm, cm_out)
    cm = (ifp + ifn) / 2
    peak, dip = excursion(time, cm)
    t_cm = settle_time(time, cm, lambda final: CM_BAND)
    t_gm = settle_time(time, i_gm, lambda final: GM_BAND * abs(final))
    t_cm_out = settle_time(time, cm_out, lambda final: CM_OUT_BAND)
    return {
        "t_cm_us": t_cm * 1e6,
        "t_gm_us": t_gm * 1e6,
        "t_cm_out_us": t_cm_out * 1e6,
        "t_wake_us": max(t_cm, t_gm) * 1e6,
        "cm_peak_v": peak,
        "cm_dip_v": dip,
        "cm_off_peak_v": off,
        "cm_final_v": final_level(time, cm),
    }


def pair_figures(time, ifip, ifin, ifqp, ifqn, i_gm):
    """Both paths' common mode and the shared transconductor current."""
    off = {path: off_peak(time, (positive + negative) / 2)
           for path, (positive, negative) in (("i", (ifip, ifin)), ("q", (ifqp, ifqn)))}

    figures = {}
    time, ifip, ifin, ifqp, ifqn, i_gm = before_fall(time, ifip, ifin, ifqp, ifqn, i_gm)
    for path, (positive, negative) in (("i", (ifip, ifin)), ("q", (ifqp, ifqn))):
        cm = (positive + negative) / 2
        peak, dip = excursion(time, cm)
        figures.update({f"t_cm_{path}_us": settle_time(time, cm, lambda final: CM_BAND) * 1e6,
                        f"cm_peak_{path}_v": peak, f"cm_dip_{path}_v": dip,
                        f"cm_final_{path}_v": final_level(time, cm)})
    figures["t_gm_us"] = settle_time(time, i_gm, lambda final: GM_BAND * abs(final)) * 1e6
    figures["t_wake_us"] = max(figures["t_cm_i_us"], figures["t_cm_q_us"], figures["t_gm_us"])
    figures["cm_peak_v"] = max(figures["cm_peak_i_v"], figures["cm_peak_q_v"])
    figures["cm_dip_v"] = min(figures["cm_dip_i_v"], figures["cm_dip_q_v"])
    figures.update({"cm_off_peak_i_v": off["i"], "cm_off_peak_q_v": off["q"],
                    "cm_off_peak_v": max(off.values())})
    figures["cm_final_low_v"] = min(figures["cm_final_i_v"], figures["cm_final_q_v"])
    figures["cm_final_high_v"] = max(figures["cm_final_i_v"], figures["cm_final_q_v"])
    return figures


def main():
    folder = mixmeas.run_dir()
    if sys.argv[1:] == ["pair"]:
        time, signals = mixmeas.read_wrdata(os.path.join(folder, "wake_iq_tran.txt"), 5)
        figures = pair_figures(time, *signals)
    elif len(sys.argv) == 1:
        time, signals = mixmeas.read_wrdata(os.path.join(folder, "wake_tran.txt"), 4)
        figures = wake_figures(time, *signals)
    else:
        raise mixmeas.MeasurementError("usage: wake_post.py [pair]")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "wake_post")
