# ----------------------------------------------------------------------------
# waveforms.py    Known waveforms shared by the reader tests
# ----------------------------------------------------------------------------
import numpy as np

EN_FALL = 1.5e-6


def power_down(time, signal, kick=None):
    """The signal until EN falls at 1.5 us, then down to zero within 20 ns,
    or first up to kick and held there from 2 to 8 ns after the fall."""
    held = np.interp(EN_FALL, time, signal)
    if kick is None:
        knots = [EN_FALL, EN_FALL + 20e-9], [held, 0.0]
    else:
        knots = [EN_FALL, EN_FALL + 2e-9, EN_FALL + 8e-9, EN_FALL + 20e-9], [held, kick, kick, 0.0]
    return np.where(time <= EN_FALL, signal, np.interp(time, *knots))
