"""Decimator model tests"""
import numpy as np
import pytest

from haadelta.decimation import TAPS, WIDTH, DecimationError, decimate, weights
from haadelta.logic import modulator, streams


def frame(*taps):
    bits = np.zeros(TAPS, dtype=int)
    bits[list(taps)] = 1
    return bits


def test_all_ones():
    # tap 1023 weighs 1 and is dropped, as its bit meets the next frame's readout
    assert decimate(np.ones(2 * TAPS, dtype=int)).tolist() == [2**18 - 1, 2**18 - 1]
    assert 2**18 - 1 < 2**WIDTH


def test_triangle():
    weight = weights()
    assert weight[[0, 1, 511, 512, 513, 1022, 1023]].tolist() == [0, 1, 511, 512, 511, 2, 0]
    assert decimate(frame(0, 1023)).tolist() == [0]


def test_alignment():
    # ones on the rising half, taps 1 to 511, weigh 1 + 2 + ... + 511
    rising = frame(*range(1, 512))
    assert decimate(rising).tolist() == [511 * 512 // 2]

    # pair bit k with the weight of tap k + 1, as when the bit meets its own clock's coefficient
    assert decimate(np.roll(rising, 1)).tolist() == [sum(range(2, 513))]

    # pair bit k with the weight of tap k - 1
    assert decimate(np.roll(rising, -1)).tolist() == [sum(range(0, 511))]


def test_frames_are_separate():
    values = decimate(np.concatenate([frame(5), frame(), frame(1022)]))
    assert values.tolist() == [5, 0, 2]


def test_bench_streams():
    frames = streams()
    assert all(len(bits) == TAPS for _, bits in frames)

    # a frame with a value that ends on a 0 bit must follow another frame
    ends = [(bits[-1], decimate(bits)[0]) for _, bits in frames]
    assert any(last == 0 and value > 0 for last, value in ends[1:])
    assert {last for last, _ in ends} == {0, 1}
    assert decimate(modulator(0.3)).tolist() == [78642]


@pytest.mark.parametrize("bits, message", [
    (np.ones(TAPS - 1, dtype=int), "not a whole number of 1024-bit frames"),
    (np.ones((2, TAPS), dtype=int), "one-dimensional"),
    (np.full(TAPS, 2), "holds 2 at clock 0"),
    (np.r_[np.zeros(TAPS - 1), np.nan], "holds nan at clock 1023"),
    (np.array(list("01" * (TAPS // 2))), "not bits"),
])
def test_garbled_input(bits, message):
    with pytest.raises(DecimationError, match=message):
        decimate(bits)
