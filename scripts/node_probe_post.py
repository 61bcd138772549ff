# ----------------------------------------------------------------------------
# node_probe_post.py    Node-S loss at sp against the current probes
# ----------------------------------------------------------------------------
import math
import os

import mixmeas
from conv_post import IF_HZ, RF_HZ, WINDOW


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


def node_figures(ac, time, rfp, rfn, gm_p, gm_n, quad_a, quad_b):
    sp_if, quad_if, sp_rf, quad_rf = ac
    time, rfp, rfn, gm_p, gm_n, quad_a, quad_b = mixmeas.select(
        time, *WINDOW, rfp, rfn, gm_p, gm_n, quad_a, quad_b)
    gm_current = mixmeas.sine_amplitude(time, gm_p - gm_n, RF_HZ)
    return {
        "node_loss_sp": sp_rf / sp_if,
        "node_loss_probe": quad_rf / quad_if,
        "node_sp_error_db": 20 * math.log10((sp_rf / sp_if) / (quad_rf / quad_if)),
        "gm_rf_ms": 1e3 * gm_current / mixmeas.sine_amplitude(time, rfp - rfn, RF_HZ),
        "quad_conversion": mixmeas.sine_amplitude(time, quad_a - quad_b, IF_HZ) / gm_current,
    }


def main():
    folder = mixmeas.run_dir()
    ac = read_ac(os.path.join(folder, "node_probe_ac.txt"))
    time, signals = mixmeas.read_wrdata(os.path.join(folder, "node_probe_tran.txt"), 6)
    print("note: quad_conversion is the quad's IF current over the transconductor's RF current")
    for name, value in node_figures(ac, time, *signals).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "node_probe_post")
