# ----------------------------------------------------------------------------
# model_bench.py    Model against the transistors, and the model's two-tone
# ----------------------------------------------------------------------------
import os
import sys

import conv_post
import mixmeas
import model_fit
import twotone

# conv.sp and twotone.sp drive levels; 19.6 mV is 5 dB above 11 mV at the pins
CONV_PARAMS = ".param flo=2.400e9 frf=2.402e9 alo=0.3 arf=11m\n"
TWOTONE_PARAMS = ".param flo=2.400e9 f1=2.402e9 f2=2.405e9 alo=0.3 arf=11m\n"
ARF_HIGH = "19.6m"
LOADS = "cifp ifp 0 1p\ncifn ifn 0 1p\n"
MODEL = "nmix rfp rfn lop lon ifp ifn 0 mixer_fit\n"
CORE = "xdut rfp rfn lop lon ifp ifn en ibias cm cm vdd 0 vss_rf mixer_core\n"
CONV_SAVE = "v(ifp) v(ifn) v(rfp) v(rfn)"


def include(name):
    return f".include {model_fit.ROOT}/benches/{name}\n"


def conv_control(table):
    return (".control\n"
            f"save {CONV_SAVE}\n"
            "tran 10p 0.6u 0 10p\n"
            f"wrdata {table} {CONV_SAVE}\n"
            ".endc\n.end\n")


def transistor_conv_deck(header, netlist):
    # the extracted core first, so no schematic copy can take its place
    return (model_fit.deck_head("Conversion transient, extracted core", header, netlist)
            + CONV_PARAMS + include("conv_drive.inc") + CORE + conv_control("conv_transistor.txt"))


def model_conv_deck(card):
    return ("* Conversion transient, model\n" + CONV_PARAMS + include("conv_drive.inc")
            + LOADS + MODEL + card + conv_control("conv_model.txt"))


def model_twotone_deck(card):
    save = "v(rfp) v(rfn) v(ifp) v(ifn)"
    return ("* Two-tone, model\n" + TWOTONE_PARAMS + include("twotone_drive.inc")
            + LOADS + MODEL + card
            + ".control\n"
            f"save {save}\ntran 10p 1.1u 0 10p\nwrdata model_twotone_low.txt {save}\n"
            f"alterparam arf = {ARF_HIGH}\nreset\n"
            f"save {save}\ntran 10p 1.1u 0 10p\nwrdata model_twotone_high.txt {save}\n"
            ".endc\n.end\n")


def gain_match(folder, header, netlist, card):
    model_fit.simulate(folder, "conv_transistor", transistor_conv_deck(header, netlist))
    model_fit.simulate(folder, "conv_model", model_conv_deck(card))
    transistor = conv_post.gain_db(os.path.join(folder, "conv_transistor.txt"))
    model = conv_post.gain_db(os.path.join(folder, "conv_model.txt"))
    return {"cg_transistor_db": transistor, "cg_model_db": model,
            "cg_error_db": abs(model - transistor)}


def model_twotone(folder, card):
    model_fit.simulate(folder, "model_twotone", model_twotone_deck(card))
    low, high = (twotone.read_level(folder, "model_twotone", name) for name in twotone.LEVELS)
    return twotone.twotone_figures(low, high)


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("model", "model_twotone"):
        raise mixmeas.MeasurementError("usage: model_bench.py model|model_twotone")
    folder, header, netlist = model_fit.environment()
    parameters, checks = model_fit.fit(folder, header, netlist)
    model_fit.print_parameters(parameters, checks)
    card = model_fit.model_card(parameters)

    if sys.argv[1] == "model":
        figures = gain_match(folder, header, netlist, card)
    else:
        print("note: output levels are dBV of the differential peak amplitude")
        figures = model_twotone(folder, card)
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "model_bench")
