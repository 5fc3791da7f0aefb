"""Synthetic step bench case"""
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE.parents[2])]

import numpy as np  # noqa: E402

from generate import EDGE, SAVED, VCM, VREFN, VREFP, bit_wave, integrator_wave, pwl  # noqa: E402
from haadelta.model import Parameters, simulate  # noqa: E402

SUPPLY = 1.2
PERIOD = 1 / 1.024e6

# the bench's levels and clocks, and a bowed law at about ten times the transistors' terms
LEVELS = (0.772, 0.428, 0.524, 0.676)
CLOCKS = (13, 15, 10, 10)
PLANTED = Parameters(gain=0.3271, leak=2e-3, offset=1.3e-3, tilt=-4e-3, bow=-9e-3, slew=2e-3, skew=-3e-3,
                     swing=0.05)


def deck():
    """Write step.sp, whose run holds a reset clock, clocks 1..48 and the hold of clock 49."""
    inputs = np.repeat(LEVELS, CLOCKS)
    bits, voltages = simulate(inputs, VREFP, VREFN, PLANTED, clocks=len(inputs))
    bits, voltages = [int(bit) for bit in bits], [float(value) for value in voltages]
    clocks = len(bits)

    # move vin in the middle of p2 of the last clock at each level
    vin_points = [(0.0, LEVELS[0])]
    for last, level in zip(np.cumsum(CLOCKS)[:-1], LEVELS[1:]):
        change = (int(last) + 0.75) * PERIOD
        vin_points += [(change, vin_points[-1][1]), (change + EDGE, float(level))]

    bit_points = bit_wave(bits, voltages, PERIOD, SUPPLY)
    integrator = integrator_wave(voltages, PERIOD)
    end = (clocks + 1) * PERIOD
    outp = [(time, VCM - value / 2) for time, value in integrator]
    outn = [(time, VCM + value / 2) for time, value in integrator]

    lines = [
        f"step.sp: synthetic step bench run, {sum(bits)} ones of {clocks}, V_N {voltages[-1]!r}",
        f"Vclk clk 0 PULSE(0 {SUPPLY} 0 {EDGE!r} {EDGE!r} {PERIOD / 2 - EDGE!r} {PERIOD!r})",
        f"Vreset reset 0 PWL(0 {SUPPLY} {PERIOD + EDGE!r} {SUPPLY} {PERIOD + 2 * EDGE!r} 0)",
        f"Vbit bit 0 {pwl(bit_points)}",
        f"Voutp outp 0 {pwl(outp)}",
        f"Voutn outn 0 {pwl(outn)}",
        f"Vvin vin_src 0 {pwl(vin_points)}",
        f"Vvrefp vrefp_src 0 {VREFP!r}",
        f"Vvrefn vrefn_src 0 {VREFN!r}",
        ".control",
        "set num_threads=1",
        f"tran {PERIOD / 4!r} {end + 3 * PERIOD / 4!r}",
        f"write step.raw {SAVED}",
        ".endc",
        ".end",
    ]
    (HERE / "step.sp").write_text("\n".join(lines) + "\n")
    return sum(bits), voltages[-1]


if __name__ == "__main__":
    ones, final = deck()
    print(f"step: {ones} ones, V_N {final:.6f} V")
    print("running ngspice on step.sp", flush=True)
    subprocess.run(["ngspice", "-b", "step.sp"], cwd=HERE, check=True, stdout=subprocess.DEVNULL)
