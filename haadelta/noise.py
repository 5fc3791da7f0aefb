"""Decimated noise estimate"""
import numpy as np

from .raw import read_raw

BOLTZMANN = 1.380649e-23
BLOCKS = ("xota", "xcmfb", "xbias")


class NoiseError(ValueError):
    """A noise analysis that cannot give the estimate."""


def filter_power(frequency, rate, clocks):
    """Return |W(f)|^2 of the normalised triangular filter of clocks taps at rate."""
    taps = np.arange(clocks)
    weights = np.minimum(taps, clocks - taps).astype(float)
    weights /= weights.sum()
    phase = np.exp(-2j * np.pi * np.outer(frequency / rate, taps))
    return np.abs(phase @ weights) ** 2


def device_spectra(vectors):
    """Return the output noise density of each device, keyed by its instance path."""
    names = [name.removeprefix("onoise_") for name in vectors if name.startswith("onoise_")]
    names = [name for name in names if name != "spectrum"]
    totals = [name for name in names if not any(name.startswith(other + "_") for other in names if other != name)]
    if not totals:
        raise NoiseError("the noise plot holds no device contributions (run .noise with a summary of 1)")
    return {name: np.asarray(vectors["onoise_" + name]) for name in totals}


def instance(name):
    """Return the instance path of a device noise name, such as xmod.xota.xm1 for n.xmod.xota.xm1.nsg13_lv_nmos."""
    parts = name.split(".")
    if len(parts[0]) == 1:
        parts = parts[1:]
    if parts and parts[-1].startswith("nsg13_"):
        parts = parts[:-1]
    return ".".join(parts)


def integrate(frequency, density_squared, low=0.0, high=np.inf):
    inside = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(inside) < 2:
        raise NoiseError(f"fewer than two noise points between {low:.3g} and {high:.3g} Hz")
    return float(np.trapezoid(density_squared[inside], frequency[inside]))


def network_ktc(vectors, blocks=BLOCKS):
    """Return the variance that the devices outside blocks leave across both Cs, from a .noise plot whose output
    is the difference of the voltages across the two Cs."""
    frequency = np.asarray(vectors["frequency"]).real
    squared = [density**2 for name, density in device_spectra(vectors).items()
               if not any(part in blocks for part in instance(name).split("."))]
    if not squared:
        raise NoiseError("no device outside the OTA blocks in the noise plot")
    return integrate(frequency, np.sum(squared, axis=0))


def ota_devices(ota, rate, blocks=BLOCKS):
    """Return the frequency and, for each device of blocks in the OTA plot, its white variance sampled each
    clock (its output noise above half the rate) and its density squared referred to the OTA's input."""
    frequency = np.asarray(ota["frequency"]).real
    output = np.asarray(ota["onoise_spectrum"])
    referred = np.asarray(ota["inoise_spectrum"])
    if np.any(referred <= 0):
        raise NoiseError("input-referred noise density is not positive")
    transfer = (output / referred) ** 2
    devices = {}
    for name, density in device_spectra(ota).items():
        path = instance(name)
        if any(part in blocks for part in path.split(".")):
            squared = density**2
            devices[path] = (integrate(frequency, squared, low=rate / 2), squared / transfer)
    if not devices:
        raise NoiseError(f"no device of {', '.join(blocks)} in the noise plot")
    return frequency, devices


def estimate(sampling, ota, rate, clocks=1024, blocks=BLOCKS):
    """Return the input-referred rms noise of the decimated output, and each source's variance in it as
    (sampled, baseband): white noise sampled each clock, and noise below half the rate through the filter.

    Both plots are .noise of the integrator with its output the difference of the voltages across the two Cs
    (each Cs leaves its phase with Cs times the noise across it, an input-referred error). sampling is held
    in p1 with its input at vin, ota in p2 with its input a source in series with the OTA's positive gate.
    """
    frequency, devices = ota_devices(ota, rate, blocks)
    frame = rate / clocks
    decimation = filter_power(frequency, rate, clocks)
    share = 4 / (3 * clocks)

    # kT/C of both halves, sampled at the end of each phase
    shares = {"kT/C of both halves in p1": (network_ktc(sampling, blocks) * share, 0.0),
              "kT/C of both halves in p2": (network_ktc(ota, blocks) * share, 0.0)}

    # OTA devices: sampled white noise above half the rate, filtered baseband noise below it
    for path, (sampled, referred) in devices.items():
        baseband = integrate(frequency, referred * decimation, low=frame / 100, high=rate / 2)
        shares[path] = (sampled * share, baseband)
    total = sum(sampled + baseband for sampled, baseband in shares.values())
    return float(np.sqrt(total)), shares


def read_spectra(sampling_path, ota_path):
    """Return the vectors of the sampling and OTA .noise plots, each checked for its spectra."""
    sampling = read_raw(sampling_path)
    ota = read_raw(ota_path)
    for vectors, path in ((sampling, sampling_path), (ota, ota_path)):
        for name in ("frequency", "onoise_spectrum", "inoise_spectrum"):
            if name not in vectors:
                raise NoiseError(f"{path}: no vector {name!r}")
    return sampling, ota


def report(sampling_path, ota_path, rate, clocks=1024):
    sampling, ota = read_spectra(sampling_path, ota_path)
    return estimate(sampling, ota, rate, clocks)
