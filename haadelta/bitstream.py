"""Modulator bitstream measurement"""
from dataclasses import dataclass

import numpy as np

from .raw import read_raw

SIGNALS = ("clk", "reset", "bit", "outp", "outn", "vin_src", "vrefp_src", "vrefn_src")
SUPPLY_RANGE = (0.9, 1.5)

# levels in parts of vdd, tolerances in parts of a clock or of its low half
LOW = 0.2
HIGH = 0.8
EDGE_TOLERANCE = 0.03
MARGIN = 0.03
FOOT = 0.1


class MeasureError(ValueError):
    """A waveform that does not follow the modulator's clock convention."""


@dataclass(frozen=True)
class Conversion:
    """Bits of clocks 1..N, the final integrator voltage V_N and the bench inputs.

    voltages holds V_0..V_N at the foot of the rising edges that start clocks 1..N+1, edges holds those
    edges' times, and held holds V at the end of the hold (p1) of those clocks, where the run reaches it.
    All three are empty for a model's conversion.
    """

    bits: np.ndarray
    final: float
    vin: float
    vrefp: float
    vrefn: float
    period: float = float("nan")
    supply: float = float("nan")
    voltages: tuple = ()
    edges: tuple = ()
    held: tuple = ()

    @property
    def clocks(self):
        return len(self.bits)

    @property
    def ones(self):
        return int(np.sum(self.bits))

    @property
    def span(self):
        return self.vrefp - self.vrefn

    @property
    def ideal(self):
        return (self.vin - self.vrefn) / self.span

    @property
    def density(self):
        return self.ones / self.clocks

    @property
    def error_pct(self):
        return 100 * (self.density - self.ideal)

    def estimate(self, gain=1 / 3):
        return (self.ones + self.final / (gain * self.span)) / self.clocks

    def offset_mv(self, gain=1 / 3):
        return 1000 * (self.estimate(gain) - self.ideal) * self.span

    @property
    def holds(self):
        """Return the change of V across the hold of each clock 1..N."""
        if len(self.held) < self.clocks or len(self.voltages) < self.clocks:
            raise MeasureError("the conversion holds no integrator voltages")
        return np.array(self.held[:self.clocks]) - np.array(self.voltages[:self.clocks])

    def departures(self, gain=1 / 3):
        """Return each p2 step V_k - V_(k-1) less the step g (vin - vref) that its bit asks for."""
        if len(self.voltages) != self.clocks + 1:
            raise MeasureError("the conversion holds no integrator voltages")
        references = np.where(self.bits == 1, self.vrefp, self.vrefn)
        return np.diff(self.voltages) - gain * (self.vin - references)


def loop_report(conversions, gain=1 / 3):
    """Print the largest p1 hold and p2 step departure of the conversions, in mV, and the clocks where they fell."""
    holds, steps = [], []
    for conversion in conversions:
        hold = np.abs(conversion.holds)
        step = np.abs(conversion.departures(gain))
        holds.append((hold.max(), int(hold.argmax()) + 1, conversion.ideal))
        steps.append((step.max(), int(step.argmax()) + 1, conversion.ideal))
    hold, hold_clock, hold_input = max(holds)
    step, step_clock, step_input = max(steps)
    print(f"largest change across a p1: {1e3 * hold:.4f} mV in clock {hold_clock} at {100 * hold_input:.1f}% of span")
    print(f"largest p2 step off its bit's step: {1e3 * step:.4f} mV in clock {step_clock} "
          f"at {100 * step_input:.1f}% of span")
    print(f"hold_mv = {1e3 * hold:.4f}")
    print(f"step_mv = {1e3 * step:.4f}")


def load(path, clocks=128, plot=None):
    """Read one raw file and measure its conversion."""
    try:
        return read_conversion(read_raw(path, plot), clocks)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def signal(vectors, name):
    for key in (name, f"v({name})", name.removeprefix("v(").removesuffix(")")):
        if key in vectors:
            return np.asarray(vectors[key], dtype=float)
    raise MeasureError(f"no vector {name!r} (found {', '.join(sorted(vectors))})")


def crossings(time, values, level, direction):
    """Return the interpolated times at which values crosses level upward (+1), downward (-1) or both (0)."""
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction:
        index = index[above[index + 1] == (direction > 0)]
    start, stop = time[index], time[index + 1]
    first, second = values[index], values[index + 1]
    return start + (level - first) * (stop - start) / (second - first)


def window(time, values, start, stop):
    inside = slice(np.searchsorted(time, start, "right"), np.searchsorted(time, stop, "left"))
    first, last = np.interp([start, stop], time, values)
    return np.concatenate(([start], time[inside], [stop])), np.concatenate(([first], values[inside], [last]))


def logic_level(time, values, start, stop, supply, what):
    """Return 0 or 1 when values stays clearly at one logic level from start to stop."""
    _, samples = window(time, values, start, stop)
    if np.all(samples < LOW * supply):
        return 0
    if np.all(samples > HIGH * supply):
        return 1
    raise MeasureError(f"{what} is not one clear logic level from {start * 1e6:.4f} to {stop * 1e6:.4f} us "
                       f"(it spans {samples.min():.3f} to {samples.max():.3f} V)")


def average(time, values, start, stop):
    times, samples = window(time, values, start, stop)
    return float(np.trapezoid(samples, times) / (stop - start))


def periodic(edges, period, what):
    intervals = np.diff(edges)
    if np.any(np.abs(intervals - period) > EDGE_TOLERANCE * period):
        raise MeasureError(f"clock is not periodic: {what} edges are {intervals.min() * 1e9:.1f} to "
                           f"{intervals.max() * 1e9:.1f} ns apart against a period of {period * 1e9:.1f} ns")


def read_conversion(vectors, clocks=128):
    """Measure clocks 1..clocks after reset from the vectors of one transient."""
    time = signal(vectors, "time")
    clk, reset, bit, outp, outn, vin, vrefp, vrefn = (signal(vectors, name) for name in SIGNALS)
    if len(time) < 2 or np.any(np.diff(time) < 0):
        raise MeasureError("time does not increase")

    # take the supply from the clock's high level
    middle = (clk.min() + clk.max()) / 2
    supply = float(np.median(clk[clk > middle])) if clk.max() > clk.min() else 0.0
    if not SUPPLY_RANGE[0] <= supply <= SUPPLY_RANGE[1]:
        raise MeasureError(f"clock high level {supply:.3f} V is not a supply level")
    if np.median(clk[clk <= middle]) > LOW * supply:
        raise MeasureError("clock low level is not near 0 V")
    threshold = supply / 2

    # find the clock period
    rising = crossings(time, clk, threshold, +1)
    falling = crossings(time, clk, threshold, -1)
    if len(rising) < 3:
        raise MeasureError(f"clock has {len(rising)} rising edges")
    period = float(np.median(np.diff(rising)))
    periodic(rising, period, "rising")
    periodic(falling, period, "falling")

    # find the reset fall and the rising edge that starts clock 1
    resets = crossings(time, reset, threshold, -1)
    if len(resets) != 1:
        raise MeasureError(f"reset falls {len(resets)} times, not once")
    fall = resets[0]
    start = int(np.argmin(np.abs(rising - fall)))
    if abs(rising[start] - fall) > EDGE_TOLERANCE * period:
        raise MeasureError(f"reset falls at {fall * 1e6:.4f} us, not at a rising clock edge")
    rises = crossings(time, reset, threshold, +1)
    if np.any(rises > fall) or fall - max(rises, default=time[0]) < (1 - EDGE_TOLERANCE) * period:
        raise MeasureError("reset is not high for one clock ahead of its fall")
    edges = rising[start:start + clocks + 1]
    if len(edges) < clocks + 1:
        raise MeasureError(f"{len(edges)} rising clock edges follow reset, {clocks + 1} are needed")
    logic_level(time, reset, fall - (1 - MARGIN) * period, fall - MARGIN * period, supply, "reset in clock 0")
    logic_level(time, reset, fall + MARGIN * period, edges[-1], supply, "reset after clock 0")

    # check that the bit changes only once clk has left its low level (phase p1)
    # A slow clock edge reaches the clock generator's switching point below half supply.
    for change in crossings(time, bit, threshold, 0):
        if edges[0] < change < edges[-1] and np.interp(change, time, clk) < LOW * supply:
            raise MeasureError(f"bit changes at {change * 1e6:.4f} us while clk is low; is the clock phase swapped?")

    # read each bit in the clk-low half of its clock
    bits = np.zeros(clocks, dtype=int)
    for k in range(clocks):
        lows = falling[(falling > edges[k]) & (falling < edges[k + 1])]
        if len(lows) != 1:
            raise MeasureError(f"clock {k + 1} has {len(lows)} falling edges")
        half = edges[k + 1] - lows[0]
        bits[k] = logic_level(time, bit, lows[0] + MARGIN * half, edges[k + 1] - MARGIN * half, supply,
                              f"bit in the low half of clock {k + 1}")

    # read V_0..V_N at the foot of the edges that start clocks 1..N+1
    feet = crossings(time, clk, FOOT * supply, +1)
    voltages = []
    for k, edge in enumerate(edges):
        near = feet[(feet <= edge) & (feet > edge - EDGE_TOLERANCE * period)]
        if len(near) == 0:
            clock = "N+1" if k == clocks else str(k + 1)
            raise MeasureError(f"no foot found for the rising edge that starts clock {clock}")
        voltages.append(float(np.interp(near[-1], time, outn) - np.interp(near[-1], time, outp)))
    final = voltages[-1]

    # read V at the shoulder of each falling edge, where the hold ends
    shoulders = crossings(time, clk, (1 - FOOT) * supply, -1)
    held = []
    for k, edge in enumerate(edges):
        near = shoulders[(shoulders > edge) & (shoulders < edge + period)]
        if len(near) == 0 and k == clocks:
            break
        if len(near) != 1:
            raise MeasureError(f"clock {k + 1} has {len(near)} falling edges at {1 - FOOT:g} of the supply")
        held.append(float(np.interp(near[0], time, outn) - np.interp(near[0], time, outp)))

    inputs = [average(time, values, edges[0], edges[-1]) for values in (vin, vrefp, vrefn)]
    if inputs[1] <= inputs[2]:
        raise MeasureError(f"vrefp {inputs[1]:.4f} V is not above vrefn {inputs[2]:.4f} V")
    return Conversion(bits, final, *inputs, period=period, supply=supply, voltages=tuple(voltages),
                      edges=tuple(float(edge) for edge in edges), held=tuple(held))


def worst_error(results, targets=(0.1, 0.5, 0.9), tolerance=0.005):
    """Return the largest absolute error among (ideal, error) pairs whose ideal lies at each target."""
    worst = []
    for target in targets:
        errors = [abs(error) for ideal, error in results if abs(ideal - target) <= tolerance]
        if not errors:
            raise MeasureError(f"no input at {100 * target:g}% of span")
        worst.append(max(errors))
    return max(worst)
