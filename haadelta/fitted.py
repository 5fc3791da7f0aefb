"""Fitted model benches"""
import argparse
import fcntl
import hashlib
import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import model
from .bitstream import MeasureError, loop_report, read_conversion, signal, worst_error
from .noise import NoiseError, network_ktc, ota_devices, read_spectra
from .raw import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
CELLS = ("bias", "ota", "cmfb", "comparator", "clockgen", "dacsel", "tgate", "inverter", "nor2")
VREFP, VREFN = 0.8, 0.4
STEP_CLOCKS = 48
INCLUDE = re.compile(r"^\s*\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class BenchError(RuntimeError):
    """A block bench that did not run or gave no figure."""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run this bench through signoff")
    return value


def inline(path, seen=()):
    """Return the deck text of path with its $ROOT includes inlined and the listed cells' files left out."""
    if path in seen:
        raise BenchError(f"{path} includes itself")
    lines = []
    for line in path.read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        target = ROOT / match.group(1)
        if target.parent.name == "circuits" and target.stem in CELLS:
            continue
        lines.append(inline(target, seen + (path,)))
    return "\n".join(lines)


def simulate(name, deck, directory):
    """Run one bench deck with the corner's header and netlist in its own folder, and return its log."""
    folder = directory / name
    folder.mkdir(parents=True, exist_ok=True)
    body = inline(ROOT / deck).split("\n", 1)
    text = "\n".join([body[0], f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}", body[1] if len(body) > 1 else ""])
    (folder / "run.sp").write_text(text)
    print(f"running {deck} in {folder}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    failed = [line for line in log.splitlines() if re.search(r"\berror\b|timestep too small", line, re.IGNORECASE)]
    if result.returncode or failed:
        raise BenchError(f"{deck} failed (exit {result.returncode}): {failed[0] if failed else 'see run.log'}")
    return folder, log


def printed(log, pattern, deck):
    match = re.search(pattern, log)
    if not match:
        raise BenchError(f"{deck} printed no line matching {pattern!r}")
    return float(match.group(1))


def netlists():
    """Return which cells the corner's netlist holds extracted and which as schematics."""
    text = Path(environment("SIGNOFF_NETLIST")).read_text()
    extracted = sorted(set(re.findall(r"^\* (\w+), extracted", text, re.MULTILINE)))
    schematic = [cell for cell in CELLS if cell not in extracted]
    return extracted, schematic


# Block benches

def clock_inputs(vectors, conversion):
    """Return vin in the middle of p1 of each clock 1..N, where Cs samples it."""
    edges = np.array(conversion.edges[:-1])
    return np.interp(edges + conversion.period / 4, signal(vectors, "time"), signal(vectors, "vin_src"))


def held_voltages(conversion):
    """Return the integrator voltages at the end of the hold of clocks 1..N+1, just before p2 starts.

    A step that slews is still settling when the next clock's hold begins (0.7 mV at tt in the fast range
    after each step towards vrefp at 7% of span), so V_k is read at the end of that hold, where the step
    law needs no memory of the step before.
    """
    if len(conversion.held) != conversion.clocks + 1:
        raise MeasureError(f"the run holds {len(conversion.held)} ends of hold, {conversion.clocks + 1} are needed")
    return np.array(conversion.held)


def measure(path, clocks):
    """Return the conversion, the input of each clock and the held voltages of one raw file."""
    try:
        vectors = read_raw(path)
        conversion = read_conversion(vectors, clocks)
        return conversion, clock_inputs(vectors, conversion), held_voltages(conversion)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def step_law(directory):
    folder, _ = simulate("step", "benches/step.sp", directory)
    conversion, inputs, held = measure(folder / "step.raw", STEP_CLOCKS)
    law = model.step_fit(held, conversion.bits, inputs, conversion.vrefp, conversion.vrefn)
    levels = 100 * (np.unique(np.round(inputs, 4)) - conversion.vrefn) / conversion.span
    print(f"step law from {conversion.clocks} clocks at {', '.join(f'{level:.1f}' for level in levels)}% of span, "
          f"rms residual {1e6 * law.residual:.2f} uV at the input")
    return law


def droop(directory, period):
    folder, _ = simulate("droop", "benches/droop.sp", directory)
    vectors = read_raw(folder / "droop.raw")
    time, held = signal(vectors, "time"), signal(vectors, "held")

    # fit from 1 us after reset falls, at 1.5 clock periods
    inside = time >= 1.5 * period + 1e-6
    return model.droop_fit(time[inside], held[inside], period)


def threshold(directory):
    _, log = simulate("comparator", "benches/comparator_offset.sp", directory)
    return printed(log, r"trip_mv\s*=\s*([-+0-9.eE]+)", "comparator_offset") / 1000


def noise(directory, rate):
    """Return the white noise per clock and the flicker coefficient, both input-referred."""
    folder, _ = simulate("noise", "benches/noise.sp", directory)
    sampling, ota = read_spectra(folder / "noise_sampling.raw", folder / "noise_ota.raw")

    # sum the OTA devices: white above half the rate is sampled each clock, baseband is referred to the input
    frequency, devices = ota_devices(ota, rate)
    sampled = sum(variance for variance, _ in devices.values())
    baseband = sum(referred for _, referred in devices.values())
    band = (frequency >= rate / 1024 / 100) & (frequency <= rate / 2)
    white_density, flicker = model.noise_fit(frequency[band], np.sqrt(baseband[band]))

    # kT/C of both halves, left at the end of p1 and of p2
    variance = network_ktc(sampling) + network_ktc(ota) + sampled + white_density * rate / 2
    return float(np.sqrt(variance)), flicker


def rate_range():
    return round(float(environment("SIGNOFF_RANGE")))


def loop_fit(directory):
    """Simulate the step, droop and comparator benches and return the loop's parameters."""
    period = 1 / model.RATES[rate_range()]
    law = step_law(directory)
    step_droop = droop(directory, period)
    return dict(gain=law.gain, leak=law.leak, offset=law.offset - step_droop / law.gain, tilt=law.tilt,
                bow=law.bow, slew=law.slew, skew=law.skew, swing=law.swing, droop=step_droop,
                threshold=threshold(directory), period=period)


def shared_loop_fit(directory):
    """Return the loop's parameters, simulated once a corner, range and netlist for the density and snr benches.

    Both benches of one run fit the same step, droop and comparator benches. The first to get here runs
    them in spec/fits/KEY of the run's folder, under a file lock; the other waits for the lock and reads
    the parameters that it wrote. KEY hashes the corner's header, its netlist without comment lines and
    the three decks.
    """
    key = hashlib.sha256()
    for path in (environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")):
        # leave out comment lines: the netlist's title names the bench
        text = Path(path).read_text()
        key.update("\n".join(line for line in text.splitlines() if not line.startswith("*")).encode())
    for deck in ("benches/step.sp", "benches/droop.sp", "benches/comparator_offset.sp"):
        key.update(inline(ROOT / deck).encode())
    folder = directory.resolve().parents[1] / "fits" / key.hexdigest()[:16]
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        result = folder / "parameters.json"
        if result.exists():
            saved = json.loads(result.read_text())
            print(f"loop parameters from the step, droop and comparator benches already run in {folder}")
            print(saved["log"], end="")
            return saved["parameters"]
        before = sys.stdout
        lines = []

        class Tee:
            def write(self, text):
                lines.append(text)
                return before.write(text)

            def flush(self):
                before.flush()

        sys.stdout = Tee()
        try:
            parameters = loop_fit(folder)
        finally:
            sys.stdout = before
        result.write_text(json.dumps({"parameters": parameters, "log": "".join(lines)}))
        return parameters


def fit(directory, with_noise):
    """Simulate the block benches at this corner, or take those already run, and return the model's parameters."""
    rate = model.RATES[rate_range()]
    parameters = shared_loop_fit(directory)
    if with_noise:
        parameters["white"], parameters["flicker"] = noise(directory, rate)
    extracted, schematic = netlists()
    print(f"model fitted at {environment('SIGNOFF_CORNER')} in range {rate_range()} on the extracted "
          f"{', '.join(extracted) or 'none'} and the schematic {', '.join(schematic)}")
    for name, value in parameters.items():
        print(f"  {name:10s} {value:.6g}")
    return model.Parameters(**parameters)


# Commands

def density(directory):
    """Convert the five inputs on transistors, then judge the model fitted at this corner on 10, 50 and 90%."""
    folder, _ = simulate("conversions", "benches/density.sp", directory)
    conversions, holds = [], []
    for path in sorted(folder.glob("input_*.raw")):
        conversion, _, held = measure(path, 128)
        conversions.append(conversion)
        holds.append(held)
        print(f"input {100 * conversion.ideal:.1f}%: {conversion.ones} ones of 128, "
              f"error {conversion.error_pct:+.2f}% of span", flush=True)
    if len(conversions) != 5:
        raise BenchError(f"{folder}: {len(conversions)} conversions, not 5")
    print(f"error_pct = {worst_error([(c.ideal, c.error_pct) for c in conversions]):.4f}")
    print(f"span_error_pct = {max(abs(c.error_pct) for c in conversions):.4f}")
    loop_report(conversions)

    # model against the transistors at 10, 50 and 90% of span
    parameters = fit(directory, with_noise=False)
    worst = []
    for conversion in conversions:
        if not near(conversion.ideal):
            continue
        result = model.convert(conversion.vin, conversion.vrefp, conversion.vrefn, parameters, clocks=128)
        difference = 100 * (result.estimate() - conversion.estimate())
        worst.append(abs(difference))
        print(f"agreement at {100 * conversion.ideal:.1f}%: transistors {conversion.ones} ones, estimate "
              f"{100 * conversion.estimate():.4f}%; model {int(np.sum(result.bits))} ones, estimate "
              f"{100 * result.estimate():.4f}%; difference {difference:+.4f}% of span", flush=True)
    if len(worst) != 3:
        raise BenchError(f"{folder}: {len(worst)} conversions at 10, 50 and 90% of span, not 3")
    print("agreement from the model against the transistors")
    print(f"agreement_pct = {max(worst):.4f}")
    one_step(conversions, holds, parameters)
    line_residual(conversions, holds, parameters)


def near(fraction, targets=(0.1, 0.5, 0.9)):
    return min(abs(fraction - target) for target in targets) <= 0.005


def one_step(conversions, holds, parameters):
    """Print the model's one-step error over every clock at 10, 50 and 90% of span, referred to the input.

    holds gives each conversion's held voltages V_0..V_N, read at the end of the hold as the step bench's.
    """
    means, errors = [], []
    for conversion, held in zip(conversions, holds):
        if not near(conversion.ideal):
            continue
        error = model.step_errors(held, conversion.bits, conversion.vin, conversion.vrefp, conversion.vrefn,
                                  parameters)
        means.append(float(np.mean(error)))
        errors.append(error)
        print(f"one-step error at {100 * conversion.ideal:.1f}%: {1e6 * means[-1]:+.2f} uV mean, "
              f"{1e6 * np.sqrt(np.mean(error**2)):.2f} uV rms, {1e6 * np.max(np.abs(error)):.2f} uV at most over "
              f"{conversion.clocks} clocks", flush=True)
    if len(means) != 3:
        raise BenchError(f"{len(means)} conversions at 10, 50 and 90% of span, not 3")
    errors = np.concatenate(errors)
    print("one-step error of the model against the transistors' steps, from the same V_(k-1) and bit")
    print(f"step_error_uv = {1e6 * max(abs(mean) for mean in means):.3f}")
    print(f"step_error_rms_uv = {1e6 * np.sqrt(np.mean(errors**2)):.3f}")


def line_residual(conversions, holds, parameters):
    """Print, unjudged, the straight-line residual of the corrected estimates with the terms in V_(k-1) out.

    The leak and the swing are summed over each held trajectory V_0..V_N, so the residual does not depend
    on the loop's orbit.
    """
    ideals, estimates = [], []
    for conversion, held in sorted(zip(conversions, holds), key=lambda pair: pair[0].ideal):
        share = model.held_share(held, conversion.bits, conversion.vin, conversion.vrefp, conversion.vrefn,
                                 parameters)
        change = held[-1] - held[0] - share
        ideals.append(conversion.ideal)
        estimates.append((conversion.ones + change / (parameters.gain * conversion.span)) / conversion.clocks)
    ideals, estimates = np.array(ideals), np.array(estimates)
    slope, intercept = np.polyfit(ideals, estimates, 1)
    residual = 1e6 * conversions[0].span * (estimates - (slope * ideals + intercept))
    print("Not judged: against a straight line, the corrected estimates with the leak and swing taken out "
          f"deviate by {', '.join(f'{value:+.2f}' for value in residual)} uV at "
          f"{', '.join(f'{100 * ideal:.0f}' for ideal in ideals)}% of span, at most "
          f"{np.max(np.abs(residual)):.2f} uV, with slope {slope:.6f} and intercept {100 * intercept:+.4f}% "
          "of span.")


def snr(directory):
    parameters = fit(directory, with_noise=True)
    value = model.snr_db(parameters, VREFP, VREFN)
    print("snr from the model, 100 inputs of one 1024-clock frame")
    print(f"snr_db = {value:.3f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m haadelta.fitted",
                                     description="Fit the model from block benches at one corner and judge it.")
    parser.add_argument("bench", choices=("density", "snr"))
    options = parser.parse_args(arguments)
    try:
        directory = Path(environment("SIGNOFF_DIR"))
        if options.bench == "density":
            density(directory)
        else:
            snr(directory)
    except (BenchError, MeasureError, RawFileError, NoiseError, ValueError, OSError) as error:
        print(f"haadelta.fitted: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
