# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the make review runs
# ----------------------------------------------------------------------------
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import conv_post
import lo_sweep_post
import mixmeas
import twotone
from review_record import figures

RUNS = "build/review/corners/spec"
LO_RUNS = "build/review/lo/spec"
# label: run folder, bench, prefix of its two-tone tables and the log it prints to
TWOTONE_RUNS = {"transistors, extracted": ("build/twotone/transistor/spec", "twotone", "twotone",
                                           "post.log"),
                "model": ("build/twotone/model/spec", "model", "model_twotone", "command.log")}
OUT = "doc/plots"
CORNERS = ["tt", "ss_cold", "sf_cold", "ff_hot", "ff_hot_low"]


def run_file(bench, corner, name, runs=RUNS, make="make review"):
    path = os.path.join(runs, bench, corner, name)
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: missing, run {make} first")
    return path


def printed(bench, corner, runs, make, log):
    found = figures(os.path.dirname(run_file(bench, corner, log, runs, make)))
    if not found:
        raise mixmeas.MeasurementError(f"{bench} at {corner} printed no figure")
    return found


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(figure)


def conv_plot():
    tones = conv_post.read_tones(run_file("conv", "tt", "conv_tones.txt"))
    time, (ifp, ifn, *_) = mixmeas.read_wrdata(run_file("conv", "tt", "conv_tran.txt"), 6)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, (ifp - ifn) * 1e3, linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("IF, differential (mV)")
    axis.set_title(f"IF output, RF -30 dBm at {tones['frf'] / 1e9:.3f} GHz, tt, extracted")
    axis.grid(True)
    save(figure, "conv_if_tt.png")


def two_panel(title, xlabel, ylabels, curves, log=False):
    """Top and bottom panels sharing the x axis, one curve per corner in each."""
    figure, axes = plt.subplots(2, 1, figsize=(6, 4.5), sharex=True)
    for corner in CORNERS:
        x, top, bottom = curves(corner)
        for axis, y in zip(axes, (top, bottom)):
            (axis.semilogx if log else axis.plot)(x, y, label=corner)
    for axis, ylabel in zip(axes, ylabels):
        axis.set_ylabel(ylabel)
        axis.grid(True, which="both", linewidth=0.3)
    axes[0].set_title(title)
    axes[0].legend(fontsize=7)
    axes[1].set_xlabel(xlabel)
    return figure, axes


def wake_plot():
    def curves(corner):
        time, (ifp, ifn, i_gm, _) = mixmeas.read_wrdata(run_file("wake", corner, "wake_tran.txt"), 4)
        return time * 1e6, (ifp + ifn) / 2, i_gm * 1e3

    figure, axes = two_panel("Wake-up, EN rising at 0.1 us, extracted", "time (us)",
                             ["IF common mode (V)", "Gm current (mA)"], curves)
    axes[1].set_xlim(0, 0.6)
    save(figure, "wake.png")


def cmfb_plot():
    def curves(corner):
        frequency, (magnitude, phase) = mixmeas.read_wrdata(run_file("cmfb", corner, "cmfb_loop.txt"), 2)
        return frequency, 20 * np.log10(magnitude), phase

    figure, _ = two_panel("CMFB loop gain, extracted", "frequency (Hz)",
                          ["loop gain (dB)", "phase (deg)"], curves, log=True)
    save(figure, "cmfb_loop.png")


def noise_plot():
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        lo, density = mixmeas.read_noise_states(run_file("conv", corner, "conv_noise.txt"), 32)
        axis.plot(np.arange(32), density * 1e9, marker=".", label=corner)
    axis.set_xlabel("static LO state (1/32 of a period)")
    axis.set_ylabel("output noise (nV/rtHz)")
    axis.set_title("Output noise at 2 MHz by LO state, extracted")
    axis.legend(fontsize=7)
    axis.grid(True)
    save(figure, "noise_states.png")


def lo_plot():
    found = printed("lo_sweep", "tt", LO_RUNS, "make review", "post.log")
    amplitude = np.array(lo_sweep_post.AMPLITUDES_MV)
    gain = [found[f"cg_lo_{value}mv_db"] for value in amplitude]
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(amplitude, gain, marker="o")
    axis.axvline(300, color="grey", linewidth=0.8, linestyle="--")
    axis.set_xlabel("LO amplitude, differential peak at the source (mV)")
    axis.set_ylabel("conversion gain (dB)")
    axis.set_title("Conversion gain against LO amplitude, tt, schematic")
    axis.grid(True)
    save(figure, "gain_lo.png")


def twotone_plot():
    figure, (spectrum_axis, intercept_axis) = plt.subplots(2, 1, figsize=(6, 6))
    for label, (runs, bench, prefix, log) in TWOTONE_RUNS.items():
        path = run_file(bench, "tt", f"{prefix}_low.txt", runs, "make twotone")
        time, (rfp, rfn, ifp, ifn) = mixmeas.read_wrdata(path, 4)
        frequency, amplitude = twotone.spectrum(time, ifp - ifn, *twotone.WINDOW)
        keep = frequency <= 10e6
        spectrum_axis.plot(frequency[keep] / 1e6, 20 * np.log10(amplitude[keep] + 1e-12),
                           marker=".", linewidth=0.6, label=label)

        # fundamental and product against the tones, extrapolated to the intercept
        found = printed(bench, "tt", runs, "make twotone", log)
        pin = np.array([found["pin_low_dbm"], found["pin_high_dbm"]])
        fund = np.array([found["fund_low_2mhz_db"], found["fund_high_2mhz_db"]])
        im3 = np.array([found["im3_low_1mhz_db"], found["im3_high_1mhz_db"]])
        iip3 = found["iip3_1mhz_dbm"]
        line = np.array([pin[0] - 5, iip3])
        intercept_axis.plot(pin, fund, "o", pin, im3, "s", color=spectrum_axis.lines[-1].get_color())
        intercept_axis.plot(line, fund[0] + (line - pin[0]), "--", linewidth=0.8,
                            color=spectrum_axis.lines[-1].get_color())
        intercept_axis.plot(line, im3[0] + 3 * (line - pin[0]), ":", linewidth=0.8,
                            color=spectrum_axis.lines[-1].get_color(),
                            label=f"{label}, IIP3 {iip3:+.1f} dBm")
    spectrum_axis.set_xlabel("IF frequency (MHz)")
    spectrum_axis.set_ylabel("IF output (dBV)")
    spectrum_axis.set_title("Two tones at -30 dBm each, tt: IF 2 and 5 MHz, IM3 at 1 and 8 MHz")
    spectrum_axis.set_ylim(-160, 0)
    spectrum_axis.legend(fontsize=7)
    spectrum_axis.grid(True, linewidth=0.3)
    intercept_axis.set_xlabel("input power per tone (dBm)")
    intercept_axis.set_ylabel("IF output at 2 and 1 MHz (dBV)")
    intercept_axis.legend(fontsize=7)
    intercept_axis.grid(True, linewidth=0.3)
    save(figure, "twotone_tt.png")


def main():
    os.makedirs(OUT, exist_ok=True)
    conv_plot()
    wake_plot()
    cmfb_plot()
    noise_plot()
    lo_plot()
    twotone_plot()


if __name__ == "__main__":
    mixmeas.entry(main, "plots")
