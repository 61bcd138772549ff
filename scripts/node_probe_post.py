# ----------------------------------------------------------------------------
# node_probe_post.py    Node-S loss at sp against the current probes
# ----------------------------------------------------------------------------
import math
import os

import conv_post
import mixmeas


def read_ac(path):
    """sp and quad-current ratios at the IF and at the RF, in that order."""
    if not os.path.isfile(path):
        raise mixmeas.MeasurementError(f"{path}: no such file")
    with open(path) as handle:
        fields = handle.read().split()
    try:
        values = [float(field) for field in fields]
    except ValueError as error:
        raise mixmeas.MeasurementError(f"{path}: unreadable ({error})") from error
    if len(values) != 4 or not all(math.isfinite(value) and value > 0 for value in values):
        raise mixmeas.MeasurementError(f"{path}: expected four positive numbers")
    return values


def node_figures(ac, tones, time, rfp, rfn, gm_p, gm_n, quad_a, quad_b):
    sp_if, quad_if, sp_rf, quad_rf = ac
    time, rfp, rfn, gm_p, gm_n, quad_a, quad_b = conv_post.windowed(
        tones, time, rfp, rfn, gm_p, gm_n, quad_a, quad_b)
    rf_hz = tones["frf"]
    if_hz = abs(rf_hz - tones["flo"])
    rf = mixmeas.rf_at_pins(time, rfp - rfn, rf_hz, tones["flo"], tones["arf"])
    gm_current = mixmeas.sine_amplitude(time, gm_p - gm_n, rf_hz)
    return {
        "node_loss_sp": sp_rf / sp_if,
        "node_loss_probe": quad_rf / quad_if,
        "node_sp_error_db": 20 * math.log10((sp_rf / sp_if) / (quad_rf / quad_if)),
        "gm_rf_ms": 1e3 * gm_current / rf,
        "quad_conversion": mixmeas.sine_amplitude(time, quad_a - quad_b, if_hz) / gm_current,
    }


def main():
    folder = mixmeas.run_dir()
    tones = conv_post.read_tones(os.path.join(folder, "node_probe_tones.txt"))
    ac = read_ac(os.path.join(folder, "node_probe_ac.txt"))
    time, signals = mixmeas.read_wrdata(os.path.join(folder, "node_probe_tran.txt"), 6)
    print("note: quad_conversion is the quad's IF current over the transconductor's RF current")
    for name, value in node_figures(ac, tones, time, *signals).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "node_probe_post")
