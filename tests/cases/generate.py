"""Synthetic modulator test cases"""
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
GAIN = 1 / 3
VREFN = 0.4
VREFP = 0.8
VCM = 0.5
KICK = 0.007
EDGE = 5e-9
SAVED = "v(clk) v(reset) v(bit) v(outp) v(outn) v(vin_src) v(vrefp_src) v(vrefn_src)"


def modulate(vin, clocks, offset):
    """Return the bits and integrator voltages of an ideal first-order modulator."""
    voltage = 0.0
    bits, voltages = [], [0.0]
    for _ in range(clocks):
        bit = 1 if voltage > 0 else 0
        voltage += GAIN * (vin + offset - (VREFP if bit else VREFN))
        bits.append(bit)
        voltages.append(voltage)
    return bits, voltages


def pwl(points):
    return "PWL(" + " ".join(f"{time!r} {value!r}" for time, value in points) + ")"


def bit_wave(bits, voltages, period, supply):
    """Return the PWL points of bit, which changes just after each rising edge, in clock N+1 too."""
    final_bit = 1 if voltages[-1] > 0 else 0
    points = [(0.0, 0.0)]
    level = 0
    for k, bit in enumerate(bits + [final_bit], start=1):
        if bit != level:
            points += [(k * period + EDGE, level * supply), (k * period + 2 * EDGE, bit * supply)]
            level = bit
    return points


def integrator_wave(voltages, period, moves=None):
    """Return the PWL points of V, which integrates in the low half of each clock.

    moves maps a clock k to a change of V in the middle of its p1.
    """
    moves = moves or {}
    points = [(0.0, 0.0)]
    for k in range(1, len(voltages)):
        held = voltages[k - 1] + moves.get(k, 0.0)
        if k in moves:
            middle = k * period + period / 4
            points += [(middle, voltages[k - 1]), (middle + EDGE, held)]
        start = k * period + period / 2 + EDGE
        points += [(start, held), (start + EDGE, voltages[k])]
    return points


def deck(name, vin, period, clocks, supply, offset, ascii=False, glitch=None):
    """Write one deck whose run holds a reset clock, clocks 1..N and a quarter clock more.

    glitch = (k, volts) moves the integrator by volts in the middle of the p1 of clock k, as a wrong clock
    would, and every later voltage with it.
    """
    bits, voltages = modulate(vin, clocks, offset)
    moves = {}
    if glitch:
        clock, volts = glitch
        moves[clock] = volts
        voltages = voltages[:clock] + [value + volts for value in voltages[clock:]]

    bit_points = bit_wave(bits, voltages, period, supply)

    # integrate in the low half, and kick the integrator after clock N
    integrator = integrator_wave(voltages, period, moves)
    end = (clocks + 1) * period
    integrator += [(end + EDGE, voltages[-1]), (end + 2 * EDGE, voltages[-1] + KICK)]
    outp = [(time, VCM - value / 2) for time, value in integrator]
    outn = [(time, VCM + value / 2) for time, value in integrator]

    # put the operating point ahead of the transient in an ascii file
    base = Path(name).name
    writes = [f"write {base}.raw {SAVED}"]
    if ascii:
        writes += ["set filetype=ascii", "setplot op1", f"write {base}_ascii.raw", "set appendwrite",
                   "setplot tran1", f"write {base}_ascii.raw {SAVED}"]
    lines = [
        f"{base}.sp: synthetic modulator run, {sum(bits)} ones of {clocks}, V_N {voltages[-1]!r}",
        f"Vclk clk 0 PULSE(0 {supply} 0 {EDGE!r} {EDGE!r} {period / 2 - EDGE!r} {period!r})",
        f"Vreset reset 0 PWL(0 {supply} {period + EDGE!r} {supply} {period + 2 * EDGE!r} 0)",
        f"Vbit bit 0 {pwl(bit_points)}",
        f"Voutp outp 0 {pwl(outp)}",
        f"Voutn outn 0 {pwl(outn)}",
        f"Vvin vin_src 0 {vin!r}",
        f"Vvrefp vrefp_src 0 {VREFP!r}",
        f"Vvrefn vrefn_src 0 {VREFN!r}",
        ".control",
        "set num_threads=1",
        "op",
        f"tran {period / 4!r} {end + period / 4!r}",
        *writes,
        ".endc",
        ".end",
    ]
    (HERE / name).parent.mkdir(parents=True, exist_ok=True)
    (HERE / f"{name}.sp").write_text("\n".join(lines) + "\n")
    return sum(bits), voltages[-1]


def run(name):
    print(f"running ngspice on {name}.sp", flush=True)
    subprocess.run(["ngspice", "-b", f"{Path(name).name}.sp"], cwd=(HERE / name).parent,
                   check=True, stdout=subprocess.DEVNULL)


if __name__ == "__main__":
    fast = 1 / 1.024e6
    cases = [(f"density/input_{percent}", round(VREFN + fraction * (VREFP - VREFN), 6), fast, 8, 1.2, 0.0, False)
             for percent, fraction in ((10, 0.1), (20, 0.202), (50, 0.5), (90, 0.904))]
    cases += [("offset/offset", 0.6, 1 / 64e3, 8, 1.08, 0.005, False),
              ("ascii/short", 0.7, fast, 4, 1.32, -0.002, True),
              ("glitch/input_60", 0.64, 1 / 64e3, 8, 1.2, 0.0, False, (4, 0.02))]
    wanted = sys.argv[1:]
    for name, *settings in cases:
        if wanted and name not in wanted:
            continue
        ones, final = deck(name, *settings)
        print(f"{name}: {ones} ones, V_N {final:.6f} V")
        run(name)
