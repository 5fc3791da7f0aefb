"""Decimator logic benches"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .decimation import TAPS, decimate

ROOT = Path(__file__).resolve().parent.parent
RTL = ["rtl/clock_gate.sv", "rtl/coefficient_generator.sv", "rtl/decimator_pixel.sv", "rtl/decimator.sv"]
SEED = 20480


class BenchError(RuntimeError):
    """A simulation that could not run or whose output could not be read."""


def modulator(level, clocks=TAPS):
    """Return the bits of an ideal first-order modulator at level, a fraction of span."""
    bits = np.zeros(clocks, dtype=np.int64)
    integrator = 0.0
    for clock in range(clocks):
        bits[clock] = integrator >= 0
        integrator += level - bits[clock]
    return bits


def streams(seed=SEED):
    """Return the bench's frames as (name, bits) pairs, several of them ending on a 0 bit."""
    generator = np.random.default_rng(seed)

    def random(last):
        bits = generator.integers(0, 2, TAPS)
        bits[-1] = last
        return bits

    taps = np.arange(TAPS)
    return [
        ("random, last bit 0", random(0)),
        ("all ones", np.ones(TAPS, dtype=np.int64)),
        ("alternating from 1", 1 - taps % 2),
        ("all zeros", np.zeros(TAPS, dtype=np.int64)),
        ("alternating from 0", taps % 2),
        ("modulator at 30% of span", modulator(0.3)),
        ("random, last bit 1", random(1)),
        ("random, last bit 0", random(0)),
    ]


def write_vectors(directory, frames):
    """Write the bitstream and the model's frame values for $readmemb and $readmemh."""
    bits = np.concatenate([stream for _, stream in frames])
    values = decimate(bits)
    (directory / "bits.mem").write_text("".join(f"{bit}\n" for bit in bits))
    (directory / "expected.mem").write_text("".join(f"{value:05x}\n" for value in values))
    return values


def simulate(top, sources, directory, plusargs=()):
    """Compile one bench with Icarus, run it, echo its lines and return its output."""
    image = directory / f"{top}.vvp"
    command = ["iverilog", "-g2012", "-s", top, "-o", str(image), *(str(ROOT / source) for source in sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode:
        raise BenchError(f"iverilog failed on {top}:\n{compiled.stdout}{compiled.stderr}")

    lines = []
    with subprocess.Popen(["vvp", "-n", str(image), *plusargs], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True, cwd=directory) as process:
        for line in process.stdout:
            print(line, end="", flush=True)
            lines.append(line)
    output = "".join(lines)
    if process.returncode or re.search(r"^(ERROR|FATAL)", output, re.MULTILINE | re.IGNORECASE):
        raise BenchError(f"vvp failed on {top} (exit {process.returncode})")
    return output


def summary(pattern, output, what):
    match = re.search(pattern, output, re.MULTILINE)
    if not match:
        raise BenchError(f"no summary line in the output of {what}")
    return [int(group) for group in match.groups()]


def run(directory):
    directory.mkdir(parents=True, exist_ok=True)

    # Self-checking bench against the model
    frames = streams()
    values = write_vectors(directory, frames)
    for index, ((name, _), value) in enumerate(zip(frames, values)):
        print(f"frame {index}: {name}, model {value} ({value:05x})", flush=True)
    output = simulate("decimator_tb", ["tb/decimator_tb.sv", *RTL], directory,
                      [f"+vectors={directory / 'bits.mem'}", f"+expected={directory / 'expected.mem'}",
                       f"+frames={len(frames)}"])
    words, failures = summary(r"^decimator_tb: (\d+) words, (\d+) mismatched$", output, "decimator_tb")
    if words != len(frames):
        raise BenchError(f"decimator_tb compared {words} words, not {len(frames)}")

    # Reset test
    output = simulate("decimator_reset_tb", ["tb/decimator_reset_tb.sv", *RTL], directory)
    samples, unknown = summary(r"^decimator_reset_tb: (\d+) output samples, (\d+) unknown$", output,
                               "decimator_reset_tb")
    if samples == 0:
        raise BenchError("decimator_reset_tb checked no output")
    return failures, unknown


def main():
    directory = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/decimator")
    try:
        failures, unknown = run(directory)
    except (BenchError, OSError) as error:
        print(f"haadelta.logic: error: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
