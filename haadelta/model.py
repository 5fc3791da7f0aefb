"""Behavioural modulator model"""
from dataclasses import dataclass, fields
from typing import NamedTuple

import numpy as np
from scipy.optimize import nnls

from .bitstream import Conversion
from .decimation import TAPS, decimate

NOMINAL_GAIN = 1 / 3

# clock rates of range 0 and range 1
RATES = (64e3, 1.024e6)


@dataclass(frozen=True)
class Parameters:
    """Impairments of the modulator in SI units; the defaults give the ideal loop in the fast range.

    offset is the input-referred offset at the middle of the span, and tilt and bow are its change with
    the input. slew and skew grow with the size of the charge step, slew alike in both directions and skew
    with its sign, and swing is the change of the step with V_(k-1).
    """

    gain: float = NOMINAL_GAIN
    leak: float = 0.0
    offset: float = 0.0
    tilt: float = 0.0
    bow: float = 0.0
    slew: float = 0.0
    skew: float = 0.0
    swing: float = 0.0
    droop: float = 0.0
    threshold: float = 0.0
    white: float = 0.0
    flicker: float = 0.0
    period: float = 1 / RATES[1]

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            if not isinstance(value, (int, float, np.integer, np.floating)) or not np.isfinite(value):
                raise ValueError(f"parameter {field.name} is {value!r}, not a finite number")
        if self.gain <= 0:
            raise ValueError(f"gain {self.gain} is not positive")
        if not 0 <= self.leak < 1:
            raise ValueError(f"leak {self.leak} is not a fraction in [0, 1)")
        if self.white < 0 or self.flicker < 0:
            raise ValueError("white and flicker noise must not be negative")
        if self.period <= 0:
            raise ValueError(f"period {self.period} is not positive")

    def impairments(self):
        """Return the names of the parameters that differ from the ideal loop (the period is no impairment)."""
        ideal = Parameters(period=self.period)
        return tuple(field.name for field in fields(self) if getattr(self, field.name) != getattr(ideal, field.name))

    @property
    def noisy(self):
        return self.white > 0 or self.flicker > 0


class StepLaw(NamedTuple):
    gain: float
    offset: float
    tilt: float
    bow: float
    slew: float
    skew: float
    swing: float
    leak: float
    residual: float


class Noise(NamedTuple):
    white: float
    flicker: float


def decide(voltage, threshold=0.0):
    """Return the comparator's bit for each integrator voltage: 1 when it is above threshold."""
    return (np.asarray(voltage) > threshold).astype(np.int64)


def flicker_noise(coefficient, clocks, period, rng):
    """Return clocks samples of noise whose one-sided density is coefficient / f.

    The density runs from the frame rate 1 / (clocks * period) up to half the clock rate and is zero at DC.
    Flicker below the frame rate, which the noise budget counts down to a hundredth of it, is left out: within
    one frame it is an offset.
    """
    # shape white noise in the frequency domain
    spectrum = np.fft.rfft(rng.standard_normal(clocks))
    frequency = np.fft.rfftfreq(clocks, period)
    shape = np.zeros_like(frequency)
    shape[1:] = np.sqrt(coefficient / frequency[1:] / (2 * period))
    return np.fft.irfft(spectrum * shape, clocks)


def noise_sequence(parameters, clocks, rng):
    """Return the input-referred noise of clocks 1..clocks, or zeros for a noiseless model."""
    if not parameters.noisy:
        return np.zeros(clocks)
    if not isinstance(rng, np.random.Generator):
        raise ValueError("a noisy model needs rng, a numpy Generator")
    noise = parameters.white * rng.standard_normal(clocks)
    if parameters.flicker:
        noise += flicker_noise(parameters.flicker, clocks, parameters.period, rng)
    return noise


def step(held, vin, reference, middle, parameters, noise=0.0):
    """Return the step V_k - V_(k-1) from the held voltage V_(k-1), the input and the reference taken.

    middle is the middle of the span, about which the offset moves with the input. Every argument may be
    an array.
    """
    p = parameters
    charge = vin - reference
    distance = vin - middle
    offset = p.offset + p.tilt * distance + p.bow * distance**2
    transfer = charge * (1 + p.slew * np.abs(charge) + p.skew * charge + p.swing * held)
    return -p.leak * held + p.gain * (transfer + offset + noise) + p.droop


def simulate(vin, vrefp, vrefn, parameters, clocks=128, rng=None):
    """Return the bits b_1..b_N and the integrator voltages V_0..V_N of one conversion after reset.

    vin is one DC level or the input of each clock 1..N.
    """
    vrefp, vrefn = number("vrefp", vrefp), number("vrefn", vrefn)
    if vrefp <= vrefn:
        raise ValueError(f"vrefp {vrefp} V is not above vrefn {vrefn} V")
    if int(clocks) != clocks or clocks < 1:
        raise ValueError(f"clocks is {clocks}, not a positive whole number")
    clocks = int(clocks)
    inputs = np.full(clocks, number("vin", vin)) if np.ndim(vin) == 0 else array("vin", vin, clocks)
    middle = (vrefp + vrefn) / 2
    noise = noise_sequence(parameters, clocks, rng)

    # decide on V_(k-1), then integrate
    bits = np.zeros(clocks, dtype=np.int64)
    voltages = np.zeros(clocks + 1)
    for k in range(1, clocks + 1):
        bits[k - 1] = decide(voltages[k - 1], parameters.threshold)
        reference = vrefp if bits[k - 1] else vrefn
        voltages[k] = voltages[k - 1] + step(voltages[k - 1], inputs[k - 1], reference, middle, parameters,
                                             noise[k - 1])
    return bits, voltages


def convert(vin, vrefp, vrefn, parameters, clocks=128, rng=None):
    """Return one conversion as the measurement gives it; its estimate() uses the nominal gain 1/3."""
    bits, voltages = simulate(vin, vrefp, vrefn, parameters, clocks, rng)
    return Conversion(bits, float(voltages[-1]), float(vin), float(vrefp), float(vrefn), period=parameters.period)


def frame(vin, vrefp, vrefn, parameters, rng=None, taps=TAPS):
    """Return the decimated word of one frame: clock 0 resets with bit 0, clocks 1..taps-1 convert."""
    bits, _ = simulate(vin, vrefp, vrefn, parameters, taps - 1, rng)
    return int(decimate(np.concatenate(([0], bits)), taps)[0])


def snr_db(parameters, vrefp=0.8, vrefn=0.4, inputs=100, seed=1):
    """Return the SNR of the decimated output in dB, for a signal that is a uniform input over the span.

    Each of inputs DC levels from 5% to 95% of span converts in one frame with its own generator from seed.
    The error is the rms residual of a straight-line fit of the words against the inputs, in input volts.
    The grid holds exact fractions such as 3/4 of span, at which the noiseless integrator lands on the
    threshold every few clocks and rounding settles each tie the same way. Any noise, even 1 nV, settles
    the ties at random and moves such an input by up to about 150 uV, so the noiseless score flatters the loop.
    """
    return line_errors(parameters, vrefp, vrefn, inputs, seed)[2]


def line_errors(parameters, vrefp=0.8, vrefn=0.4, inputs=100, seed=1):
    """Return the inputs in V, their errors in V after the straight-line fit, and the SNR in dB, as snr_db."""
    span = vrefp - vrefn
    levels = vrefn + span * np.linspace(0.05, 0.95, inputs)
    generators = [np.random.default_rng(child) for child in np.random.SeedSequence(seed).spawn(inputs)]
    words = np.array([frame(level, vrefp, vrefn, parameters, rng) for level, rng in zip(levels, generators)])

    # fit a line and refer its residual to the input
    slope, intercept = np.polyfit(levels, words, 1)
    errors = (words - (slope * levels + intercept)) / slope
    return levels, errors, float(20 * np.log10((span / np.sqrt(12)) / np.sqrt(np.mean(errors**2))))


def array(name, values, length=None):
    """Return values as a one-dimensional float array, or raise ValueError that names what is wrong."""
    if values is None:
        raise ValueError(f"{name} is missing")
    try:
        result = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} holds values that are not numbers") from None
    if result.ndim != 1:
        raise ValueError(f"{name} must be one-dimensional, not of shape {result.shape}")
    if result.size == 0:
        raise ValueError(f"{name} is empty")
    bad = np.flatnonzero(~np.isfinite(result))
    if len(bad):
        raise ValueError(f"{name} holds {result[bad[0]]} at index {bad[0]}")
    if length is not None and result.size != length:
        raise ValueError(f"{name} has {result.size} values where {length} are needed")
    return result


def number(name, value):
    if value is None:
        raise ValueError(f"{name} is missing")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is {value!r}, not a number") from None
    if not np.isfinite(result):
        raise ValueError(f"{name} is {result}, not a finite number")
    return result


def bit_array(name, values, length=None):
    result = array(name, values, length)
    wrong = np.flatnonzero((result != 0) & (result != 1))
    if len(wrong):
        raise ValueError(f"{name} holds {result[wrong[0]]} at index {wrong[0]}, not a bit")
    return result.astype(np.int64)


def step_fit(voltages, bits, vin, vrefp, vrefn):
    """Return the step law of a run of K clocks by least squares, with its rms residual in input volts.

    voltages holds V_0..V_K, bits holds b_1..b_K, and vin is one level or the input of each clock. The
    offset takes in droop and charge injection. The run must hold both references and at least three input
    levels, so that every term of the law is seen on its own.
    """
    bits = bit_array("bits", bits)
    voltages = array("voltages", voltages, len(bits) + 1)
    vrefp, vrefn = number("vrefp", vrefp), number("vrefn", vrefn)
    inputs = np.full(len(bits), number("vin", vin)) if np.ndim(vin) == 0 else array("vin", vin, len(bits))
    if vrefp <= vrefn:
        raise ValueError(f"vrefp {vrefp} V is not above vrefn {vrefn} V")
    if np.all(bits == bits[0]):
        raise ValueError(f"all {len(bits)} bits are {bits[0]}: both references must be seen to separate "
                         "gain from offset")
    levels = np.unique(inputs)
    if len(levels) < 3:
        raise ValueError(f"the run holds {len(levels)} input levels: at least 3 are needed to separate the "
                         "offset's tilt and bow")

    # one column a term of the law
    held = voltages[:-1]
    charge = inputs - np.where(bits == 1, vrefp, vrefn)
    distance = inputs - (vrefp + vrefn) / 2
    columns = np.column_stack((charge, np.ones_like(charge), distance, distance**2, charge * np.abs(charge),
                               charge**2, held * charge, held))
    if len(bits) < 2 * columns.shape[1]:
        raise ValueError(f"{len(bits)} clocks are too few for the {columns.shape[1]} terms of the step law")

    # scale the columns so that the rank test sees their shapes, not their sizes
    scale = np.linalg.norm(columns, axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(columns / scale, tol=1e-9) < columns.shape[1]:
        raise ValueError("the run does not separate the terms of the step law: the held voltage must vary "
                         "at every reference")
    steps = voltages[1:] - held
    solution, *_ = np.linalg.lstsq(columns / scale, steps, rcond=None)
    terms = solution / scale

    # hold the leak at zero where the swing term alone explains the held voltage's share
    # A high-gain corner leaks less than the fit resolves, and a negative leak is no circuit.
    if terms[-1] > 0:
        solution, *_ = np.linalg.lstsq(columns[:, :-1] / scale[:-1], steps, rcond=None)
        terms = np.append(solution / scale[:-1], 0.0)
    gain, constant, tilt, bow, slew, skew, swing, retained = terms
    if gain <= 0:
        raise ValueError(f"the steps give a gain of {gain:.3g}, not a positive one")
    residual = steps - columns @ terms
    return StepLaw(gain=float(gain), offset=float(constant / gain), tilt=float(tilt / gain), bow=float(bow / gain),
                   slew=float(slew / gain), skew=float(skew / gain), swing=float(swing / gain),
                   leak=float(-retained), residual=float(np.sqrt(np.mean(residual**2)) / gain))


def step_errors(voltages, bits, vin, vrefp, vrefn, parameters):
    """Return, for each clock, the measured step less the model's step from the same V_(k-1) and bit.

    The errors are referred to the input, divided by the fitted gain.
    """
    bits = bit_array("bits", bits)
    voltages = array("voltages", voltages, len(bits) + 1)
    vin, vrefp, vrefn = number("vin", vin), number("vrefp", vrefp), number("vrefn", vrefn)
    references = np.where(bits == 1, vrefp, vrefn)
    predicted = step(voltages[:-1], vin, references, (vrefp + vrefn) / 2, parameters)
    return (np.diff(voltages) - predicted) / parameters.gain


def held_share(voltages, bits, vin, vrefp, vrefn, parameters):
    """Return the sum over a run of the steps' terms in V_(k-1), the leak and the swing, in volts."""
    bits = bit_array("bits", bits)
    voltages = array("voltages", voltages, len(bits) + 1)
    vin, vrefp, vrefn = number("vin", vin), number("vrefp", vrefp), number("vrefn", vrefn)
    held = voltages[:-1]
    references = np.where(bits == 1, vrefp, vrefn)
    middle = (vrefp + vrefn) / 2

    # the law's steps less the same steps from zero
    share = step(held, vin, references, middle, parameters) - step(np.zeros_like(held), vin, references, middle,
                                                                     parameters)
    return float(np.sum(share))


def droop_fit(time, voltage, period):
    """Return the change of the held integrator voltage in one clock of period."""
    time = array("time", time)
    voltage = array("voltage", voltage, len(time))
    period = number("period", period)
    if period <= 0:
        raise ValueError(f"period {period} is not positive")
    if len(time) < 3:
        raise ValueError(f"time has {len(time)} points, at least 3 are needed")
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"time does not increase at index {np.flatnonzero(np.diff(time) <= 0)[0] + 1}")
    slope, _ = np.polyfit(time, voltage, 1)
    return float(slope * period)


def threshold_fit(inputs, bits):
    """Return the comparator's trip point from a monotonic sweep of its differential input.

    The trip point is halfway between the last input that gives 0 and the first that gives 1, so it is
    good to half a sweep step.
    """
    inputs = array("inputs", inputs)
    bits = bit_array("bits", bits, len(inputs))
    if len(inputs) < 2:
        raise ValueError("inputs must hold at least 2 points")
    steps = np.diff(inputs)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("inputs is not a strictly monotonic sweep")

    # put the sweep in rising order
    order = np.argsort(inputs)
    inputs, bits = inputs[order], bits[order]
    changes = np.flatnonzero(np.diff(bits))
    if len(changes) == 0:
        raise ValueError(f"bits do not change: all are {bits[0]}")
    if len(changes) > 1:
        raise ValueError(f"bits change {len(changes)} times, not once")
    if bits[0] == 1:
        raise ValueError("bits fall from 1 to 0 as the input rises: is the input sign swapped?")
    return float((inputs[changes[0]] + inputs[changes[0] + 1]) / 2)


def noise_fit(frequency, density):
    """Return the white density W (V^2/Hz) and the flicker coefficient K (V^2) of density = sqrt(W + K/f).

    density is an input-referred one-sided density in V/rtHz.
    """
    frequency = array("frequency", frequency)
    density = array("density", density, len(frequency))
    if np.any(frequency <= 0):
        raise ValueError(f"frequency holds {frequency[frequency <= 0][0]}, not a positive frequency")
    if np.any(density <= 0):
        raise ValueError(f"density holds {density[density <= 0][0]}, not a positive density")
    if len(np.unique(frequency)) < 2:
        raise ValueError("frequency must hold at least 2 distinct points")

    # Weigh each point by its own power so that the white floor counts as much as the flicker at low frequency.
    power = density**2
    design = np.column_stack((np.ones_like(frequency), 1 / frequency)) / power[:, None]
    (white, flicker), _ = nnls(design, np.ones_like(power))
    return Noise(float(white), float(flicker))
