"""Decimator reference model"""
import numpy as np

TAPS = 1024
WIDTH = 19


class DecimationError(ValueError):
    """A bitstream that the decimator cannot take."""


def weights(taps=TAPS):
    """Return the weight that the logic gives each tap of a frame.

    Tap k weighs min(k, taps - k). The last tap is dropped: its bit would be added in the next frame's
    tap 0, the readout clock, which shifts zeros in.
    """
    tap = np.arange(taps, dtype=np.int64)
    weight = np.minimum(tap, taps - tap)
    weight[-1] = 0
    return weight


def check_bits(bits, taps=TAPS):
    """Return bits as a frames-by-taps array of 0 and 1, or raise DecimationError."""
    array = np.asarray(bits)
    if array.ndim != 1:
        raise DecimationError(f"bitstream must be one-dimensional, not of shape {array.shape}")
    if array.size == 0 or array.size % taps:
        raise DecimationError(f"bitstream has {array.size} bits, not a whole number of {taps}-bit frames")
    if array.dtype.kind not in "biuf":
        raise DecimationError(f"bitstream holds {array.dtype} values, not bits")
    wrong = np.flatnonzero((array != 0) & (array != 1))
    if len(wrong):
        raise DecimationError(f"bitstream holds {array[wrong[0]].item()} at clock {wrong[0]}, "
                              f"one of {len(wrong)} values that are not 0 or 1")
    return array.astype(np.int64).reshape(-1, taps)


def decimate(bits, taps=TAPS):
    """Return the value of each frame as the pixel reads it out in the next frame's tap 0.

    bits holds one bit a modulator clock, starting at tap 0 (the reset clock) of the first frame.
    """
    return check_bits(bits, taps) @ weights(taps)

