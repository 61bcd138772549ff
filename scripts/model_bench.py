# ----------------------------------------------------------------------------
# model_bench.py    Model fits, gain against transistors, two-tone
# ----------------------------------------------------------------------------
import collections
import os
import sys

import conv_post
import mixmeas
import model_fit
import twotone

# conv.sp and twotone.sp drive levels; 19.6 mV is 5 dB above 11 mV at the pins
TWOTONE_PARAMS = (".param flo=2.400e9 f1=2.402e9 f2=2.405e9 alo=0.3 arf=11m\n"
                  + "".join(f".csparam {name}={{{name}}}\n" for name in twotone.TONES))
ARF_HIGH = "19.6m"
LO_AMPLITUDES = (0.24, 0.30, 0.36)
LOADS = "cifp ifp 0 1p\ncifn ifn 0 1p\n"
MODEL = "nmix rfp rfn lop lon ifp ifn 0 mixer_fit\n"
CORE = "xdut rfp rfn lop lon ifp ifn en ibias cm cm vdd 0 vss_rf mixer_core\n"
CONV_SAVE = "v(ifp) v(ifn) v(rfp) v(rfn)"
MODES = ("model", "model_running", "model_lo")

# conversion runs: RF frequency and the window, half an IF period after 20 ns
Conversion = collections.namedtuple("Conversion", "rf_hz start stop")
CONV_IF = Conversion(2.402e9, 20e-9, 270e-9)
# The gain row compares at a 10 MHz test IF, a fifth of conv.sp's transient,
# because the bench conv already runs the 2 MHz one and benches share nothing.
TEST_IF = Conversion(2.410e9, 20e-9, 70e-9)


def include(name):
    return f".include {model_fit.ROOT}/benches/{name}\n"


def conv_params(amplitude, plan):
    return (f".param flo=2.400e9 frf={plan.rf_hz:.6g} alo={amplitude:g} arf=11m\n"
            f".param tstart={plan.start:.6g} tstop={plan.stop:.6g}\n"
            + "".join(f".csparam {name}={{{name}}}\n" for name in conv_post.TONES))


def tones_file(table):
    stem, extension = os.path.splitext(table)
    return f"{stem}_tones{extension}"


def conv_control(table):
    return (".control\n"
            f"save {CONV_SAVE}\n"
            "tran 10p $&tstop 0 10p\n"
            f"wrdata {table} {CONV_SAVE}\n"
            "set numdgt=12\n"
            f"print {' '.join(conv_post.TONES)} > {tones_file(table)}\n"
            ".endc\n.end\n")


def transistor_conv_deck(header, netlist, plan, table="conv_transistor.txt", amplitude=0.3):
    # the extracted core first, so no schematic copy can take its place
    return (model_fit.deck_head("Conversion transient, extracted core", header, netlist)
            + conv_params(amplitude, plan) + include("conv_drive.inc") + CORE + conv_control(table))


def model_conv_deck(card, plan, table="conv_model.txt", amplitude=0.3):
    return ("* Conversion transient, model\n" + conv_params(amplitude, plan)
            + include("conv_drive.inc") + LOADS + MODEL + card + conv_control(table))


def model_twotone_deck(card):
    save = "v(rfp) v(rfn) v(ifp) v(ifn)"
    tones = " ".join(twotone.TONES)
    return ("* Two-tone, model\n" + TWOTONE_PARAMS + include("twotone_drive.inc")
            + LOADS + MODEL + card
            + ".control\n"
            "set numdgt=12\n"
            f"save {save}\ntran 10p 1.1u 0 10p\nwrdata model_twotone_low.txt {save}\n"
            f"print {tones} > model_twotone_low_tones.txt\n"
            f"alterparam arf = {ARF_HIGH}\nreset\n"
            f"save {save}\ntran 10p 1.1u 0 10p\nwrdata model_twotone_high.txt {save}\n"
            f"print {tones} > model_twotone_high_tones.txt\n"
            ".endc\n.end\n")


def gain_figures(folder, suffix=""):
    def gain(name):
        table = os.path.join(folder, f"{name}{suffix}.txt")
        return conv_post.gain_db(table, tones_file(table))

    transistor = gain("conv_transistor")
    model = gain("conv_model")
    return {f"cg_transistor{suffix}_db": transistor, f"cg_model{suffix}_db": model,
            f"cg_error{suffix}_db": abs(model - transistor)}


def fit_beside(folder, header, netlist, *runs):
    """Model fits with transistor runs beside them; the runs need no fit."""
    fitted, *_ = model_fit.together(lambda: model_fit.fit(folder, header, netlist), *runs)
    parameters, checks = fitted
    model_fit.print_parameters(parameters, checks)
    return model_fit.model_card(parameters)


def model_figures(folder, header, netlist):
    """One fit at the corner: the gain against the extracted core, then the
    model's two-tone."""
    card = fit_beside(folder, header, netlist, lambda: model_fit.simulate(
        folder, "conv_transistor", transistor_conv_deck(header, netlist, TEST_IF)))
    print("note: output levels are dBV of the differential peak amplitude")
    model_fit.together(
        lambda: model_fit.simulate(folder, "conv_model", model_conv_deck(card, TEST_IF)),
        lambda: model_fit.simulate(folder, "model_twotone", model_twotone_deck(card)))
    figures = gain_figures(folder)
    low, high = (twotone.read_level(folder, "model_twotone", name) for name in twotone.LEVELS)
    figures.update(twotone.twotone_figures(low, high))
    return figures


def lo_amplitudes(folder, header, netlist):
    """Gain of model and transistors at LO amplitudes away from the 300 mV
    of the fits, where the split of the core between node S and steering
    shows."""
    def transistor(amplitude):
        name = f"conv_transistor_{amplitude * 1e3:.0f}mv"
        return lambda: model_fit.simulate(folder, name, transistor_conv_deck(
            header, netlist, CONV_IF, f"{name}.txt", amplitude))

    card = fit_beside(folder, header, netlist, *(transistor(value) for value in LO_AMPLITUDES))
    figures = {}
    for amplitude in LO_AMPLITUDES:
        suffix = f"_{amplitude * 1e3:.0f}mv"
        model_fit.simulate(folder, f"conv_model{suffix}",
                           model_conv_deck(card, CONV_IF, f"conv_model{suffix}.txt", amplitude))
        figures.update(gain_figures(folder, suffix))
    return figures


def running_lengths(folder, header, netlist):
    """Short running runs against full ones at the conv bench's 2 MHz."""
    model_fit.write_spiceinit(folder)
    (bias, sweep), *_ = model_fit.together(
        lambda: model_fit.steered_runs(folder, header, netlist),
        lambda: model_fit.running_runs(folder, header, netlist, model_fit.SHORT),
        lambda: model_fit.running_runs(folder, header, netlist, model_fit.FULL))
    frequency, (z_re, z_im) = mixmeas.read_wrdata(os.path.join(folder, "fit_zout.txt"), 2)
    network = model_fit.output_network(frequency, z_re, z_im, sweep["r_cm"])
    capacitance = network["c_out"] + model_fit.IF_LOAD
    figures = {}
    for plan in (model_fit.SHORT, model_fit.FULL):
        core, transfer = model_fit.running_figures(folder, plan, network["r_side"], capacitance)
        figures[f"core_{plan.label}_ms"] = core * 1e3
        figures[f"fold_{plan.label}_ohm"] = transfer
    figures["core_error_pct"] = 100 * (figures["core_short_ms"] / figures["core_full_ms"] - 1)
    figures["fold_error_pct"] = 100 * (figures["fold_short_ohm"] / figures["fold_full_ohm"] - 1)
    return figures


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in MODES:
        raise mixmeas.MeasurementError(f"usage: model_bench.py {'|'.join(MODES)}")
    folder, header, netlist = model_fit.environment()
    bench = {"model": model_figures, "model_running": running_lengths,
             "model_lo": lo_amplitudes}[sys.argv[1]]
    for name, value in bench(folder, header, netlist).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "model_bench")
