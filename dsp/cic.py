import numbers

import numpy as np

FILL = 2


def cic2(d, ratio):
    """Second-order CIC decimation of d by ratio, gain 1 at DC.

    Output m weights the 2 ratio - 1 samples around d[m ratio] with a
    triangle. The first FILL outputs are dropped, so y[k] is centred on
    d[cic2_centre(ratio) + k ratio]; samples past the last whole block are
    not used."""
    if isinstance(ratio, bool) or not isinstance(ratio, numbers.Integral) or ratio < 2:
        raise ValueError(f"ratio must be an integer of at least 2, not {ratio!r}")
    ratio = int(ratio)
    d = np.asarray(d, dtype=np.float64)
    if d.ndim != 1:
        raise ValueError(f"d must be one-dimensional, not of shape {d.shape}")
    if not np.isfinite(d).all():
        raise ValueError("d holds a value that is not finite")
    blocks = d.size // ratio
    if blocks < FILL + 1:
        raise ValueError(f"{d.size} samples give no output past the fill at ratio {ratio}: need at least {(FILL + 1) * ratio}")

    block = d[:blocks * ratio].reshape(blocks, ratio)
    rising = (block * np.arange(ratio)).sum(axis=1)
    falling = (block * np.arange(ratio, 0, -1)).sum(axis=1)
    y = falling[1:] + rising[:-1]
    return y[FILL - 1:] / ratio**2


def cic2_centre(ratio):
    """Index of the sample of d at the centre of cic2's first output."""
    return FILL * ratio
