# ----------------------------------------------------------------------------
# lo_sweep_post.py    Conversion gain at each LO amplitude
# ----------------------------------------------------------------------------
import math
import os

import conv_post
import mixmeas

AMPLITUDES_MV = (100, 150, 200, 250, 300, 400, 500)


def gain_db(path):
    time, signals = mixmeas.read_wrdata(path, 4)
    time, ifp, ifn, rfp, rfn = mixmeas.select(time, *conv_post.WINDOW, *signals)
    return 20 * math.log10(conv_post.conversion(time, ifp, ifn, rfp, rfn)[1])


def main():
    folder = mixmeas.run_dir()
    print("note: the LO amplitude is the differential peak at the source")
    for amplitude in AMPLITUDES_MV:
        value = gain_db(os.path.join(folder, f"lo_sweep_{amplitude / 1000:g}"))
        print(f"cg_lo_{amplitude}mv_db = {value:.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "lo_sweep_post")
