"""Bitstream measurement tests"""
from pathlib import Path

import numpy as np
import pytest

from haadelta import Conversion, MeasureError, load, read_conversion, read_raw, worst_error
from haadelta.bitstream import loop_report

CASES = Path(__file__).parent / "cases"
FAST = 1 / 1.024e6


def vectors(name):
    return dict(read_raw(CASES / name))


def test_known_density():
    conversion = load(CASES / "density/input_90.raw", clocks=8)
    assert conversion.bits.tolist() == [0, 1, 1, 1, 1, 1, 1, 1]
    assert conversion.density == 0.875
    assert conversion.ideal == pytest.approx(0.904, abs=1e-12)
    assert conversion.error_pct == pytest.approx(-2.9, abs=1e-9)
    assert conversion.period == pytest.approx(FAST, rel=1e-9)

    # correct the density exactly, as the synthetic integrator is ideal
    assert conversion.final == pytest.approx(0.0309333333, abs=1e-9)
    assert conversion.estimate() == pytest.approx(0.904, abs=1e-12)


def test_offset_at_slow_clock():
    # read V_N ahead of the 7 mV kick that the deck puts after clock N
    conversion = load(CASES / "offset/offset.raw", clocks=8)
    assert conversion.period == pytest.approx(1 / 64e3, rel=1e-9)
    assert conversion.supply == pytest.approx(1.08)
    assert conversion.ones == 4
    assert conversion.offset_mv() == pytest.approx(5.0, abs=1e-9)


def test_ideal_loop_holds_and_steps_exactly():
    conversion = load(CASES / "density/input_50.raw", clocks=8)
    assert np.max(np.abs(conversion.holds)) < 1e-9
    assert np.max(np.abs(conversion.departures())) < 1e-9


def test_wrong_clock_shows_in_hold_and_step(capsys):
    # the deck moves the integrator by 20 mV in the p1 of clock 4, as a flipped bit latch did
    conversion = load(CASES / "glitch/input_60.raw", clocks=8)
    assert np.flatnonzero(np.abs(conversion.holds) > 1e-6).tolist() == [3]
    assert conversion.holds[3] == pytest.approx(0.02, abs=1e-9)
    assert np.flatnonzero(np.abs(conversion.departures()) > 1e-6).tolist() == [3]
    loop_report([load(CASES / "density/input_50.raw", clocks=8), conversion])
    printed = capsys.readouterr().out
    assert "hold_mv = 20.0000" in printed and "step_mv = 20.0000" in printed
    assert "in clock 4 at 60.0% of span" in printed


def test_departures_need_voltages():
    conversion = Conversion(np.array([0, 1]), 0.0, 0.6, 0.8, 0.4)
    with pytest.raises(MeasureError, match="no integrator voltages"):
        conversion.departures()


def test_plain_vector_names():
    plain = {name.removeprefix("v(").removesuffix(")"): values for name, values in vectors("ascii/short.raw").items()}
    conversion = read_conversion(plain, clocks=4)
    assert conversion.ones == 3
    assert conversion.offset_mv() == pytest.approx(-2.0, abs=1e-9)


def test_estimate_sign_and_scale():
    conversion = Conversion(bits=np.array([1, 0, 0, 0]), final=-0.01, vin=0.5, vrefp=0.8, vrefn=0.4)
    assert conversion.estimate() == pytest.approx((1 - 0.01 / (0.4 / 3)) / 4)
    assert conversion.offset_mv(gain=0.5) == pytest.approx(1000 * ((1 - 0.01 / 0.2) / 4 - 0.25) * 0.4)

    # raise v(outn) by 12 mV so that V_N = outn - outp rises by 12 mV
    original = vectors("density/input_50.raw")
    shifted = dict(original, **{"v(outn)": original["v(outn)"] + 0.012})
    base, moved = read_conversion(original, 8), read_conversion(shifted, 8)
    assert moved.final - base.final == pytest.approx(0.012, abs=1e-12)
    assert moved.estimate() - base.estimate() == pytest.approx(0.012 / (0.4 / 3 * 8), abs=1e-12)
    assert moved.offset_mv() - base.offset_mv() == pytest.approx(4.5, abs=1e-9)


def test_inverted_clock():
    swapped = vectors("density/input_50.raw")
    swapped["v(clk)"] = 1.2 - swapped["v(clk)"]
    with pytest.raises(MeasureError, match="not at a rising clock edge"):
        read_conversion(swapped, 8)


def test_bit_read_on_the_wrong_edge():
    # invert the clock and move reset to one of its rising edges
    swapped = vectors("density/input_50.raw")
    time = swapped["time"]
    swapped["v(clk)"] = 1.2 - swapped["v(clk)"]
    swapped["v(reset)"] = np.interp(time - FAST / 2, time, swapped["v(reset)"])
    with pytest.raises(MeasureError, match="while clk is low"):
        read_conversion(swapped, 7)

    # move the bit by half a clock into the low half
    late = vectors("density/input_50.raw")
    late["v(bit)"] = np.interp(time - FAST / 2, time, late["v(bit)"])
    with pytest.raises(MeasureError, match="while clk is low"):
        read_conversion(late, 8)


def test_guards():
    original = vectors("density/input_50.raw")
    time = original["time"]

    with pytest.raises(MeasureError, match="10 are needed"):
        read_conversion(original, 9)

    skipped = dict(original, **{"v(clk)": np.where((time > 4.2 * FAST) & (time < 4.8 * FAST), 0.0, original["v(clk)"])})
    with pytest.raises(MeasureError, match="not periodic"):
        read_conversion(skipped, 8)

    # lift a zero bit to 0.3 V in the low half of clock 3
    weak = dict(original, **{"v(bit)": np.where((time > 3.6 * FAST) & (time < 3.9 * FAST), 0.3, original["v(bit)"])})
    with pytest.raises(MeasureError, match="bit in the low half of clock 3 is not one clear logic level"):
        read_conversion(weak, 8)

    with pytest.raises(MeasureError, match="no vector 'bit'"):
        read_conversion({name: values for name, values in original.items() if name != "v(bit)"}, 8)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_error_in_either_order(order):
    results = [(0.1, 0.3), (0.102, -1.5), (0.504, -1.2), (0.9, 0.7), (0.3, 5.0), (0.906, 3.0)][::order]
    assert worst_error(results) == 1.5
    with pytest.raises(MeasureError, match="no input at 50% of span"):
        worst_error([(0.1, 0.3), (0.9, 0.7)][::order])


def test_density_ignores_final_voltage():
    # take a 10% input seen as 11.85% by the circuit: 16 ones of 128 and V_N at -0.83 of a step
    step = 0.4 / 3
    bits = np.zeros(128, dtype=int)
    bits[:16] = 1
    conversion = Conversion(bits=bits, final=-0.83 * step, vin=0.44, vrefp=0.8, vrefn=0.4)
    assert conversion.error_pct == pytest.approx(2.5, abs=1e-9)
    assert abs(conversion.error_pct) > 2
    assert 100 * (conversion.estimate() - conversion.ideal) == pytest.approx(100 * (16 - 0.83) / 128 - 10, abs=1e-9)


def test_bit_change_on_a_slow_rising_edge():
    # the bit crosses half supply 7.5 ns after each 5 ns clock rise begins
    early = vectors("density/input_50.raw")
    time = early["time"]
    bit = early["v(bit)"]

    # accept a change where clk has risen to a third of the supply, as with a slow edge
    early["v(bit)"] = np.interp(time + 5.8333e-9, time, bit)
    assert read_conversion(early, 8).ones == 4

    # refuse a change where clk is still at a tenth of the supply
    early["v(bit)"] = np.interp(time + 7.0e-9, time, bit)
    with pytest.raises(MeasureError, match="while clk is low"):
        read_conversion(early, 8)


def test_integrator_voltage_at_every_clock():
    # the ideal loop of the case generator: 0.7616 V in, 7 ones of 8
    vin, gain, voltages = 0.7616, 1 / 3, [0.0]
    for _ in range(8):
        bit = 1 if voltages[-1] > 0 else 0
        voltages.append(voltages[-1] + gain * (vin - (0.8 if bit else 0.4)))
    conversion = load(CASES / "density/input_90.raw", clocks=8)
    assert len(conversion.voltages) == 9
    assert conversion.voltages == pytest.approx(voltages, abs=1e-6)
    assert conversion.voltages[-1] == conversion.final
