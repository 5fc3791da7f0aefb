"""Behavioural model tests"""
from dataclasses import replace

import numpy as np
import pytest

from haadelta.decimation import TAPS, decimate, weights
from haadelta.model import (NOMINAL_GAIN, Parameters, convert, decide, droop_fit, flicker_noise, frame, held_share,
                            noise_fit, noise_sequence, simulate, snr_db, step, step_errors, step_fit, threshold_fit)

VREFP = 0.8
VREFN = 0.4
SPAN = VREFP - VREFN
CLOCKS = 128
IDEAL = Parameters()

# a bowed step law with the size of each term at about ten times what the transistors show
BOWED = Parameters(gain=0.3271, leak=2e-3, offset=1.3e-3, tilt=-4e-3, bow=-9e-3, slew=2e-3, skew=-3e-3,
                   swing=0.05, droop=-40e-6, threshold=2e-3)

# the step bench's run: 13, 15, 10 and 10 clocks at 93, 7, 31 and 69% of span
STEP_INPUTS = np.repeat(VREFN + SPAN * np.array([0.93, 0.07, 0.31, 0.69]), [13, 15, 10, 10])


def level(fraction):
    return VREFN + fraction * SPAN


def ideal_ones(fraction, clocks=CLOCKS):
    # the residual V/(g span) stays in (u - 1, u] and the first bit is 0
    return int(np.ceil((clocks - 1) * fraction))


def noise_only_snr(white, clocks=TAPS):
    return 20 * np.log10((SPAN / np.sqrt(12)) / (white * np.sqrt(4 / (3 * clocks))))


# ideal loop

@pytest.mark.parametrize("fraction", [0.1, 0.5, 0.9, 0.003, 0.997, 0.2468])
def test_ideal_loop_gives_the_closed_form(fraction):
    result = convert(level(fraction), VREFP, VREFN, IDEAL, CLOCKS)
    assert result.clocks == CLOCKS
    assert result.bits.dtype.kind == "i"
    assert result.ones == ideal_ones(fraction)
    assert abs(result.estimate() - fraction) < 1e-12


def test_ideal_loop_matches_the_measured_cases():
    # the transistor-level cases in tests/cases were made from this loop over 8 clocks
    for vin, ones in ((0.44, 1), (0.4808, 2), (0.6, 4), (0.7616, 7)):
        assert convert(vin, VREFP, VREFN, IDEAL, 8).ones == ones


def test_impairments_are_named():
    assert IDEAL.impairments() == ()
    assert Parameters(period=1 / 64e3).impairments() == ()
    assert Parameters(leak=1e-3, threshold=2e-3).impairments() == ("leak", "threshold")
    assert Parameters(gain=NOMINAL_GAIN * 1.01, white=1e-4, flicker=1e-12).impairments() == ("gain", "white",
                                                                                            "flicker")
    assert BOWED.impairments() == ("gain", "leak", "offset", "tilt", "bow", "slew", "skew", "swing", "droop",
                                   "threshold")


@pytest.mark.parametrize("fields, message", [
    ({"gain": 0.0}, "gain 0.0 is not positive"),
    ({"leak": 1.0}, "leak 1.0 is not a fraction"),
    ({"leak": -1e-3}, "not a fraction"),
    ({"white": -1e-6}, "must not be negative"),
    ({"period": 0.0}, "period 0.0 is not positive"),
    ({"offset": float("nan")}, "offset is nan"),
    ({"droop": "1e-6"}, "droop is '1e-6'"),
    ({"slew": float("inf")}, "slew is inf"),
    ({"swing": None}, "swing is None"),
])
def test_bad_parameters(fields, message):
    with pytest.raises(ValueError, match=message):
        Parameters(**fields)


# known impairments

def test_offset_moves_the_estimate_by_offset_over_span():
    for offset in (1e-3, -1e-3):
        for fraction in (0.1, 0.5, 0.9):
            result = convert(level(fraction), VREFP, VREFN, Parameters(offset=offset), CLOCKS)
            assert abs(result.estimate() - fraction - offset / SPAN) < 1e-12


def test_droop_acts_as_an_offset_of_droop_over_gain():
    for droop in (50e-6, -50e-6):
        result = convert(level(0.3), VREFP, VREFN, Parameters(droop=droop), CLOCKS)
        assert abs(result.estimate() - 0.3 - droop / (NOMINAL_GAIN * SPAN)) < 1e-12


def test_leak_error_follows_the_bits():
    leak = 1e-3
    retained = 1 - leak
    for fraction in (0.1, 0.9):
        result = convert(level(fraction), VREFP, VREFN, Parameters(leak=leak), CLOCKS)

        # each bit's residual decays by (1 - leak) per clock after it
        age = CLOCKS - np.arange(1, CLOCKS + 1)
        predicted = np.sum((1 - retained**age) * (result.bits - fraction)) / CLOCKS
        assert abs(result.estimate() - fraction - predicted) < 1e-12

        # the leak pulls the mean residual u - 1/2 towards 0
        assert np.sign(result.estimate() - fraction) == np.sign(0.5 - fraction)
        assert abs(result.estimate() - fraction - leak * (0.5 - fraction)) < 0.1 * leak


def test_gain_error_scales_the_residual_term():
    for error in (0.02, -0.02):
        for fraction in (0.1, 0.5, 0.9):
            ideal = convert(level(fraction), VREFP, VREFN, IDEAL, CLOCKS)
            scaled = convert(level(fraction), VREFP, VREFN, Parameters(gain=NOMINAL_GAIN * (1 + error)), CLOCKS)
            assert np.array_equal(scaled.bits, ideal.bits)
            assert scaled.final == pytest.approx((1 + error) * ideal.final, rel=1e-12, abs=1e-15)
            residual = CLOCKS * fraction - ideal.ones
            assert abs(scaled.estimate() - fraction - error * residual / CLOCKS) < 1e-12


def test_threshold_changes_the_bits_but_not_the_estimate():
    ideal = convert(level(0.37), VREFP, VREFN, IDEAL, CLOCKS)
    shifted = convert(level(0.37), VREFP, VREFN, Parameters(threshold=20e-3), CLOCKS)
    assert not np.array_equal(shifted.bits, ideal.bits)
    assert abs(shifted.estimate() - 0.37) < 1e-12


def test_bad_conversion_inputs():
    with pytest.raises(ValueError, match="vrefp 0.4 V is not above vrefn 0.8 V"):
        convert(0.6, VREFN, VREFP, IDEAL)
    with pytest.raises(ValueError, match="vin is nan"):
        convert(float("nan"), VREFP, VREFN, IDEAL)
    with pytest.raises(ValueError, match="clocks is 0"):
        convert(0.6, VREFP, VREFN, IDEAL, clocks=0)


# noise

def test_noise_needs_a_generator():
    with pytest.raises(ValueError, match="needs rng"):
        convert(0.6, VREFP, VREFN, Parameters(white=1e-4))
    with pytest.raises(ValueError, match="needs rng"):
        convert(0.6, VREFP, VREFN, Parameters(flicker=1e-12), rng=1)

    # a noiseless model draws nothing
    generator = np.random.default_rng(5)
    convert(0.6, VREFP, VREFN, IDEAL, rng=generator)
    assert generator.random() == np.random.default_rng(5).random()


def test_noise_is_seeded():
    noisy = Parameters(white=1e-4, flicker=1e-12)
    first = convert(0.6, VREFP, VREFN, noisy, rng=np.random.default_rng(7))
    second = convert(0.6, VREFP, VREFN, noisy, rng=np.random.default_rng(7))
    other = convert(0.6, VREFP, VREFN, noisy, rng=np.random.default_rng(8))
    assert np.array_equal(first.bits, second.bits) and first.final == second.final
    assert first.final != other.final


def test_flicker_has_a_one_over_f_density():
    period = 1 / 1.024e6
    coefficient = 1e-12
    generator = np.random.default_rng(11)
    samples = np.array([flicker_noise(coefficient, TAPS, period, generator) for _ in range(400)])

    # check the averaged periodogram against K/f, bin by bin
    frequency = np.fft.rfftfreq(TAPS, period)
    density = 2 * period / TAPS * np.mean(np.abs(np.fft.rfft(samples, axis=1)) ** 2, axis=0)
    assert density[0] < 1e-30
    band = slice(1, TAPS // 2)
    ratio = density[band] * frequency[band] / coefficient
    assert np.mean(ratio) == pytest.approx(1, abs=0.02)
    assert np.all(np.abs(ratio - 1) < 0.35)

    # white noise would give equal power in the lowest and highest octaves
    low = np.sum(density[1:3])
    high = np.sum(density[TAPS // 4:TAPS // 2])
    assert low / high == pytest.approx((1 + 1 / 2) / np.sum(1 / np.arange(TAPS // 4, TAPS // 2)), rel=0.2)

    # the variance is K times the band's harmonic sum
    bins = np.arange(1, TAPS // 2)
    assert np.mean(samples.var(axis=1)) == pytest.approx(coefficient * (np.sum(1 / bins) + 1 / TAPS), rel=0.05)


def test_model_noise_fits_back_to_its_parameters():
    period = 1 / 1.024e6
    white = 10e-6
    density = 2 * white**2 * period
    parameters = Parameters(white=white, flicker=density * 5e3, period=period)
    generator = np.random.default_rng(3)
    spectra = [np.abs(np.fft.rfft(noise_sequence(parameters, TAPS, generator))) ** 2 for _ in range(200)]

    # fit the averaged one-sided periodogram
    power = 2 * period / TAPS * np.mean(spectra, axis=0)
    frequency = np.fft.rfftfreq(TAPS, period)
    fit = noise_fit(frequency[1:-1], np.sqrt(power[1:-1]))
    assert fit.white == pytest.approx(density, rel=0.05)
    assert fit.flicker == pytest.approx(parameters.flicker, rel=0.1)


# decimated frame

def test_frame_is_the_decimated_bitstream():
    for fraction in (0.1, 0.5, 0.9):
        bits, _ = simulate(level(fraction), VREFP, VREFN, IDEAL, TAPS - 1)
        assert bits[0] == 0
        word = frame(level(fraction), VREFP, VREFN, IDEAL)
        assert word == decimate(np.concatenate(([0], bits)))[0]
        assert word / weights().sum() == pytest.approx(fraction, abs=1e-4)


# signal-to-noise ratio

def test_ideal_snr_meets_the_limit():
    assert snr_db(IDEAL) > 72


# Listed miss: the noiseless loop's own error on the 100-input grid is about 78 dB, so 200 uV a clock
# lands some 6 dB below the noise-only closed form (signoff/pending, test_model_white_snr).
@pytest.mark.xfail(strict=True, reason="the loop's quantization error on the input grid dominates at 200 uV")
def test_white_noise_snr_matches_closed_form():
    snr = snr_db(Parameters(white=200e-6))
    assert snr < snr_db(IDEAL)
    assert snr == pytest.approx(noise_only_snr(200e-6), abs=1.5)


def test_decimation_passes_four_thirds_over_n_of_white_noise():
    white = 3.2e-3
    generator = np.random.default_rng(13)
    words = [frame(level(0.53), VREFP, VREFN, Parameters(white=white), generator) for _ in range(300)]

    # 300 frames give the rms to about 4%
    rms = np.std(words) / weights().sum() * SPAN
    assert rms == pytest.approx(white * np.sqrt(4 / (3 * TAPS)), rel=0.12)


def test_tiny_noise_unsettles_a_tied_input():
    # at 3/4 of span the integrator lands on the threshold every fourth clock
    scale = SPAN / weights().sum()
    assert abs(frame(level(0.75), VREFP, VREFN, IDEAL) * scale - 0.75 * SPAN) < 5e-6
    errors = [frame(level(0.75), VREFP, VREFN, Parameters(white=1e-9), np.random.default_rng(seed)) * scale
              - 0.75 * SPAN for seed in range(20)]
    assert np.sqrt(np.mean(np.square(errors))) > 30e-6


def test_snr_is_repeatable():
    noisy = Parameters(white=400e-6)
    assert snr_db(noisy) == snr_db(noisy)
    assert snr_db(noisy, seed=2) != snr_db(noisy)


def test_doubling_white_noise_costs_six_db():
    # work where white noise, not the quantization floor, sets the SNR
    quiet = snr_db(Parameters(white=1.6e-3))
    loud = snr_db(Parameters(white=3.2e-3))
    assert quiet - loud == pytest.approx(20 * np.log10(2), abs=0.5)


# fits to bench outputs

def test_step_follows_its_equation():
    held = np.array([-0.1, 0.0, 0.05])
    charge = 0.52 - VREFP
    distance = 0.52 - 0.6
    expected = (-BOWED.leak * held + BOWED.gain * (charge + BOWED.offset + BOWED.tilt * distance
                                                   + BOWED.bow * distance**2 + BOWED.slew * charge * abs(charge)
                                                   + BOWED.skew * charge**2 + BOWED.swing * held * charge)
                + BOWED.droop)
    assert step(held, 0.52, VREFP, 0.6, BOWED) == pytest.approx(expected, rel=1e-12)
    assert step(held, 0.52, VREFP, 0.6, IDEAL) == pytest.approx(NOMINAL_GAIN * charge * np.ones(3), rel=1e-12)


def test_simulate_takes_an_input_for_each_clock():
    bits, voltages = simulate(STEP_INPUTS, VREFP, VREFN, IDEAL, clocks=len(STEP_INPUTS))
    for k in (1, 20, 48):
        reference = VREFP if bits[k - 1] else VREFN
        assert voltages[k] - voltages[k - 1] == pytest.approx(NOMINAL_GAIN * (STEP_INPUTS[k - 1] - reference),
                                                              abs=1e-15)
    with pytest.raises(ValueError, match="vin has 48 values where 47 are needed"):
        simulate(STEP_INPUTS, VREFP, VREFN, IDEAL, clocks=47)


@pytest.mark.parametrize("planted", [
    BOWED,
    Parameters(gain=0.34, leak=4e-4, offset=-0.2e-3, tilt=1e-4, bow=2e-3, slew=-1e-3, skew=0.7e-3, swing=-0.02,
               droop=5e-6),
    Parameters(gain=0.3333, leak=3.7e-4),
])
def test_step_fit_gives_back_a_bowed_law(planted):
    bits, voltages = simulate(STEP_INPUTS, VREFP, VREFN, planted, clocks=len(STEP_INPUTS))
    fit = step_fit(voltages, bits, STEP_INPUTS, VREFP, VREFN)
    assert fit.gain == pytest.approx(planted.gain, rel=1e-9)
    assert fit.leak == pytest.approx(planted.leak, rel=1e-7, abs=1e-12)
    assert fit.offset == pytest.approx(planted.offset + planted.droop / planted.gain, rel=1e-7, abs=1e-12)
    for name in ("tilt", "bow", "slew", "skew", "swing"):
        assert getattr(fit, name) == pytest.approx(getattr(planted, name), rel=1e-6, abs=1e-10), name
    assert fit.residual < 1e-12


def test_step_fit_holds_a_negative_leak_at_zero():
    # a held voltage that grows 1e-5 a clock, as a fit of a high-gain corner can read
    bits, voltages = np.zeros(len(STEP_INPUTS), dtype=int), [0.0]
    for k, vin in enumerate(STEP_INPUTS):
        bits[k] = voltages[-1] > 0
        voltages.append((1 + 1e-5) * voltages[-1] + 0.333 * (vin - (VREFP if bits[k] else VREFN)))
    fit = step_fit(voltages, bits, STEP_INPUTS, VREFP, VREFN)
    assert fit.leak == 0.0
    assert fit.gain == pytest.approx(0.333, rel=1e-4)
    Parameters(gain=fit.gain, leak=fit.leak, swing=fit.swing)


def test_step_fit_averages_white_noise():
    planted = Parameters(gain=0.33, leak=5e-4, offset=0.5e-3, bow=-3e-3, slew=1e-3, white=2e-6)
    generator = np.random.default_rng(17)
    bits, voltages = simulate(STEP_INPUTS, VREFP, VREFN, planted, clocks=len(STEP_INPUTS), rng=generator)
    fit = step_fit(voltages, bits, STEP_INPUTS, VREFP, VREFN)

    # 2 uV a clock over 48 clocks leaves the law within a few of its own standard errors
    assert fit.gain == pytest.approx(planted.gain, rel=1e-4)
    assert fit.offset == pytest.approx(planted.offset, abs=3e-6)
    assert fit.leak == pytest.approx(planted.leak, abs=1e-4)
    assert fit.residual == pytest.approx(planted.white, rel=0.5)


def test_one_step_error_is_zero_on_the_model_itself():
    bits, voltages = simulate(STEP_INPUTS, VREFP, VREFN, BOWED, clocks=len(STEP_INPUTS))
    fit = step_fit(voltages, bits, STEP_INPUTS, VREFP, VREFN)
    refitted = Parameters(gain=fit.gain, leak=fit.leak, offset=fit.offset - BOWED.droop / fit.gain, tilt=fit.tilt,
                          bow=fit.bow, slew=fit.slew, skew=fit.skew, swing=fit.swing, droop=BOWED.droop,
                          threshold=BOWED.threshold)
    for fraction in (0.1, 0.5, 0.9):
        bits, voltages = simulate(level(fraction), VREFP, VREFN, BOWED, CLOCKS)
        errors = step_errors(voltages, bits, level(fraction), VREFP, VREFN, refitted)
        assert len(errors) == CLOCKS
        assert np.max(np.abs(errors)) < 1e-12

        # transistors 20 uV off the law come back as 20 uV at every clock
        bits, voltages = simulate(level(fraction), VREFP, VREFN, replace(BOWED, offset=BOWED.offset + 20e-6), CLOCKS)
        errors = step_errors(voltages, bits, level(fraction), VREFP, VREFN, refitted)
        assert errors == pytest.approx(np.full(CLOCKS, 20e-6), rel=1e-6)


def test_held_share_takes_the_orbit_out_of_the_estimate():
    # with only a leak and a swing, the estimate less the held terms is exact at every input
    planted = Parameters(leak=3e-3, swing=0.05)
    for fraction in (0.05, 0.1, 0.5, 0.75, 0.9):
        result = convert(level(fraction), VREFP, VREFN, planted, CLOCKS)
        assert abs(result.estimate() - fraction) > 1e-7
        bits, voltages = simulate(level(fraction), VREFP, VREFN, planted, CLOCKS)
        share = held_share(voltages, bits, level(fraction), VREFP, VREFN, planted)
        corrected = (np.sum(bits) + (voltages[-1] - voltages[0] - share) / (planted.gain * SPAN)) / CLOCKS
        assert corrected == pytest.approx(fraction, abs=1e-12)


def test_droop_fit_recovers_planted_droop():
    period = 1 / 64e3
    time = np.linspace(0, 40 * period, 201)
    for droop in (-25e-6, 25e-6):
        voltage = 0.12 + droop * time / period
        assert droop_fit(time, voltage, period) == pytest.approx(droop, rel=1e-6)


def test_threshold_fit_recovers_planted_threshold():
    # the planted threshold falls halfway between two sweep points, so the fit is exact
    sweep = np.arange(-5000, 5001) * 1e-6
    for threshold in (1.2345e-3, -0.7005e-3):
        bits = decide(sweep, threshold)
        assert threshold_fit(sweep, bits) == pytest.approx(threshold, rel=1e-6)
        assert threshold_fit(sweep[::-1], bits[::-1]) == pytest.approx(threshold, rel=1e-6)

    # an arbitrary threshold comes back within half a step
    bits = decide(sweep, 1.2e-3 + 1e-7)
    assert abs(threshold_fit(sweep, bits) - 1.2e-3 - 1e-7) <= 0.5e-6


def test_noise_fit_recovers_planted_density():
    frequency = np.logspace(0, 7, 141)
    for white, flicker in ((4e-16, 2e-12), (4e-16, 0.0), (1e-17, 5e-11)):
        fit = noise_fit(frequency, np.sqrt(white + flicker / frequency))
        assert fit.white == pytest.approx(white, rel=1e-6)
        assert fit.flicker == pytest.approx(flicker, rel=1e-6, abs=1e-22)


# garbled bench outputs

VOLTAGES = [0.0, -0.0667, -0.1, 0.0333, -0.02]
BITS = [0, 0, 1, 0]

@pytest.mark.parametrize("arguments, message", [
    (([], [], 0.55, VREFP, VREFN), "bits is empty"),
    ((None, BITS, 0.55, VREFP, VREFN), "voltages is missing"),
    ((VOLTAGES, None, 0.55, VREFP, VREFN), "bits is missing"),
    ((VOLTAGES[:-1], BITS, 0.55, VREFP, VREFN), "voltages has 4 values where 5 are needed"),
    (([0.0, np.nan, -0.1, 0.03, -0.02], BITS, 0.55, VREFP, VREFN), "voltages holds nan at index 1"),
    ((VOLTAGES, [0, 0, 2, 0], 0.55, VREFP, VREFN), "bits holds 2.0 at index 2, not a bit"),
    ((VOLTAGES, ["a", "b", "c", "d"], 0.55, VREFP, VREFN), "bits holds values that are not numbers"),
    ((VOLTAGES, [1, 1, 1, 1], 0.55, VREFP, VREFN), "all 4 bits are 1: both references"),
    ((VOLTAGES, [0, 0, 0, 0], 0.55, VREFP, VREFN), "all 4 bits are 0"),
    ((VOLTAGES, BITS, None, VREFP, VREFN), "vin is missing"),
    ((VOLTAGES, BITS, 0.55, VREFN, VREFP), "vrefp 0.4 V is not above vrefn 0.8 V"),
    (([[0.0, 1.0]] * 5, BITS, 0.55, VREFP, VREFN), r"voltages must be one-dimensional, not of shape \(5, 2\)"),
    ((VOLTAGES, BITS, 0.55, VREFP, VREFN), "the run holds 1 input levels: at least 3"),
    ((VOLTAGES, BITS, [0.45, 0.55, 0.65, 0.65], VREFP, VREFN), "4 clocks are too few for the 8 terms"),
    ((VOLTAGES, BITS, [0.45, 0.55], VREFP, VREFN), "vin has 2 values where 4 are needed"),
    ((np.zeros(17), [0, 1] * 8, np.repeat([0.45, 0.55, 0.65], [6, 5, 5]), VREFP, VREFN),
     "does not separate the terms"),
])
def test_step_fit_rejects_garbled_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        step_fit(*arguments)


@pytest.mark.parametrize("arguments, message", [
    (([], [], 1e-6), "time is empty"),
    (([0, 1], [0.1, 0.2], 1e-6), "time has 2 points, at least 3"),
    (([0, 1, 2], [0.1, 0.2], 1e-6), "voltage has 2 values where 3 are needed"),
    (([0, 2, 1], [0.1, 0.2, 0.3], 1e-6), "time does not increase at index 2"),
    (([0, 1, 1], [0.1, 0.2, 0.3], 1e-6), "time does not increase at index 2"),
    (([0, 1, 2], [0.1, np.inf, 0.3], 1e-6), "voltage holds inf at index 1"),
    (([0, 1, 2], [0.1, 0.2, 0.3], 0), "period 0.0 is not positive"),
    (([0, 1, 2], [0.1, 0.2, 0.3], None), "period is missing"),
])
def test_droop_fit_rejects_garbled_input(arguments, message):
    with pytest.raises(ValueError, match=message):
        droop_fit(*arguments)


@pytest.mark.parametrize("inputs, bits, message", [
    ([], [], "inputs is empty"),
    ([0.0, 1.0, 2.0], [0, 0, 0], "bits do not change: all are 0"),
    ([0.0, 1.0, 2.0], [1, 1, 1], "bits do not change: all are 1"),
    ([0.0, 1.0, 2.0, 3.0], [0, 1, 0, 1], "bits change 3 times, not once"),
    ([0.0, 1.0, 2.0], [1, 0, 0], "bits fall from 1 to 0"),
    ([0.0, 2.0, 1.0], [0, 1, 1], "not a strictly monotonic sweep"),
    ([0.0, 1.0, 2.0], [0, 1], "bits has 2 values where 3 are needed"),
    ([0.0, np.nan, 2.0], [0, 1, 1], "inputs holds nan at index 1"),
    ([0.0], [1], "at least 2 points"),
])
def test_threshold_fit_rejects_garbled_input(inputs, bits, message):
    with pytest.raises(ValueError, match=message):
        threshold_fit(inputs, bits)


@pytest.mark.parametrize("frequency, density, message", [
    ([], [], "frequency is empty"),
    ([1.0, 10.0], [1e-8], "density has 1 values where 2 are needed"),
    ([0.0, 10.0], [1e-8, 1e-8], "frequency holds 0.0, not a positive frequency"),
    ([1.0, 10.0], [1e-8, -1e-8], "density holds -1e-08, not a positive density"),
    ([1.0, 10.0], [1e-8, np.nan], "density holds nan at index 1"),
    ([10.0, 10.0], [1e-8, 1e-8], "at least 2 distinct points"),
    ("1 Hz", [1e-8], "frequency holds values that are not numbers"),
])
def test_noise_fit_rejects_garbled_input(frequency, density, message):
    with pytest.raises(ValueError, match=message):
        noise_fit(frequency, density)
