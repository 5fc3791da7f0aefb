"""Bench post scripts"""
import argparse
import os
import sys
from fractions import Fraction
from pathlib import Path

from .bitstream import MeasureError, load, loop_report
from .decimation import TAPS, decimate
from .noise import NoiseError, report
from .raw import RawFileError

RATES = {0: 64e3, 1: 1.024e6}


def positive_fraction(text):
    try:
        value = float(Fraction(text))
    except (ValueError, ZeroDivisionError):
        raise argparse.ArgumentTypeError(f"{text!r} is not a number") from None
    if value <= 0:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def positive_integer(text):
    value = int(text)
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not positive")
    return value


def convert(directory, clocks, gain):
    path = directory / "convert.raw"
    print(f"reading {path}", flush=True)
    conversion = load(path, clocks)
    print("bits " + "".join(str(bit) for bit in conversion.bits))
    print(f"input {1000 * conversion.vin:.2f} mV, {100 * conversion.ideal:.3f}% of span: {conversion.ones} ones "
          f"of {clocks}, final integrator voltage {1000 * conversion.final:+.3f} mV", flush=True)
    print(f"density_pct = {100 * conversion.density:.4f}")
    print(f"estimate_pct = {100 * conversion.estimate(gain):.4f}")
    print(f"estimate_error_pct = {100 * (conversion.estimate(gain) - conversion.ideal):.4f}")
    loop_report([conversion], gain)


def frame(directory, gain):
    path = directory / "frame.raw"
    print(f"reading {path}", flush=True)
    conversion = load(path, TAPS - 1)
    word = int(decimate([0] + list(conversion.bits))[0])
    print(f"input {1000 * conversion.vin:.2f} mV, {100 * conversion.ideal:.3f}% of span: {conversion.ones} ones "
          f"of {TAPS - 1}, final integrator voltage {1000 * conversion.final:+.3f} mV", flush=True)
    print(f"density_pct = {100 * conversion.density:.4f}")
    print(f"estimate_pct = {100 * conversion.estimate(gain):.4f}")
    print(f"decimated_pct = {100 * word / 2**18:.4f}")
    loop_report([conversion], gain)


def offset(directory, clocks, gain):
    path = directory / "offset.raw"
    print(f"reading {path}", flush=True)
    conversion = load(path, clocks)
    print(f"input {1000 * conversion.vin:.2f} mV: {conversion.ones} ones of {clocks}, "
          f"final integrator voltage {1000 * conversion.final:+.3f} mV", flush=True)
    print(f"offset_mv = {conversion.offset_mv(gain):.4f}")
    loop_report([conversion], gain)


def noise(directory, rate):
    if rate is None:
        text = os.environ.get("SIGNOFF_RANGE")
        if text is None:
            raise NoiseError("no --rate given and SIGNOFF_RANGE is not set")
        rate = RATES[round(float(text))]
    print(f"reading {directory}/noise_sampling.raw and {directory}/noise_ota.raw at {rate / 1e3:g} kHz", flush=True)
    total, shares = report(directory / "noise_sampling.raw", directory / "noise_ota.raw", rate)
    print("share   total uV  sampled uV  baseband uV  source")
    for name, (sampled, baseband) in sorted(shares.items(), key=lambda item: -sum(item[1])):
        print(f"{100 * (sampled + baseband) / total**2:5.1f}%  {1e6 * (sampled + baseband)**0.5:8.2f}  "
              f"{1e6 * sampled**0.5:10.2f}  {1e6 * baseband**0.5:11.2f}  {name}")
    print(f"noise_uv = {1e6 * total:.4f}")


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m haadelta",
                                     description="Measure the modulator bitstream in ngspice raw files.")
    parser.add_argument("bench", choices=("convert", "frame", "offset", "noise"))
    parser.add_argument("directory", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder of the raw files (default $SIGNOFF_DIR)")
    parser.add_argument("--clocks", type=positive_integer, default=128, help="clocks after reset (default 128)")
    parser.add_argument("--gain", type=positive_fraction, default=1 / 3, help="Cs/Ci (default 1/3)")
    parser.add_argument("--rate", type=positive_fraction, help="clock rate in Hz (default from SIGNOFF_RANGE)")
    options = parser.parse_args(arguments)
    if not options.directory:
        parser.error("no directory given and SIGNOFF_DIR is not set")

    directory = Path(options.directory)
    try:
        if options.bench == "convert":
            convert(directory, options.clocks, options.gain)
        elif options.bench == "frame":
            frame(directory, options.gain)
        elif options.bench == "offset":
            offset(directory, options.clocks, options.gain)
        else:
            noise(directory, options.rate)
    except (MeasureError, RawFileError, NoiseError) as error:
        print(f"haadelta: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
