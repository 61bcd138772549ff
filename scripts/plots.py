# ----------------------------------------------------------------------------
# plots.py    Datasheet plots from the make review runs
# ----------------------------------------------------------------------------
import os

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

import mixmeas

RUNS = "build/review/corners/spec"
OUT = "doc/plots"
CORNERS = ["tt", "ss_cold", "sf_cold", "ff_hot"]


def run_file(bench, corner, name):
    path = os.path.join(RUNS, bench, corner, name)
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: missing, run make review first")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(os.path.join(OUT, name), dpi=80)
    plt.close(figure)


def conv_plot():
    time, (ifp, ifn, *_) = mixmeas.read_wrdata(run_file("conv", "tt", "conv_tran.txt"), 6)
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.plot(time * 1e6, (ifp - ifn) * 1e3, linewidth=0.6)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("IF, differential (mV)")
    axis.set_title("IF output, RF -30 dBm at 2.402 GHz, tt, extracted")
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


def main():
    os.makedirs(OUT, exist_ok=True)
    conv_plot()
    wake_plot()
    cmfb_plot()
    noise_plot()


if __name__ == "__main__":
    mixmeas.entry(main, "plots")
