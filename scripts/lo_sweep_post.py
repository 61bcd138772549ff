# ----------------------------------------------------------------------------
# lo_sweep_post.py    Conversion gain at each LO amplitude
# ----------------------------------------------------------------------------
import os

import conv_post
import mixmeas

AMPLITUDES_MV = (100, 150, 200, 250, 300, 400, 500)


def main():
    folder = mixmeas.run_dir()
    tones = os.path.join(folder, "lo_sweep_tones.txt")
    print("note: the LO amplitude is the differential peak at the source")
    for amplitude in AMPLITUDES_MV:
        table = os.path.join(folder, f"lo_sweep_{amplitude / 1000:g}")
        print(f"cg_lo_{amplitude}mv_db = {conv_post.gain_db(table, tones):.4f}")


if __name__ == "__main__":
    mixmeas.entry(main, "lo_sweep_post")
