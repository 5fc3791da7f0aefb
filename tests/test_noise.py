"""Noise estimate tests"""
import numpy as np
import pytest

from haadelta.noise import BOLTZMANN, NoiseError, device_spectra, estimate, filter_power, instance, network_ktc

RATE = 64e3
CLOCKS = 1024
KELVIN = 358.15


def rc_spectrum(frequency, resistance, capacitance):
    return np.sqrt(4 * BOLTZMANN * KELVIN * resistance / (1 + (2 * np.pi * frequency * resistance * capacitance) ** 2))


def test_filter_passes_dc_and_nulls_even_frame_harmonics():
    # the triangle is two boxcars of N/2 taps, so its nulls fall at 2 fs/N and its multiples
    power = filter_power(np.array([0.0, RATE / CLOCKS, 2 * RATE / CLOCKS, 4 * RATE / CLOCKS]), RATE, CLOCKS)
    assert power[0] == pytest.approx(1.0)
    assert power[1] == pytest.approx((2 / np.pi) ** 4, rel=0.01)
    assert power[2] < 1e-20 and power[3] < 1e-20


def test_filter_passes_four_thirds_over_n_of_white_noise():
    frequency = np.linspace(0, RATE, 20001)
    white = np.trapezoid(filter_power(frequency, RATE, CLOCKS), frequency) / RATE
    assert white == pytest.approx(4 / (3 * CLOCKS), rel=1e-3)


def rc_vectors(frequency, capacitance):
    # a source resistor and a switch in series with the capacitor, and an OTA device that must be left out
    series = 110e3
    source = rc_spectrum(frequency, series, capacitance) * np.sqrt(100e3 / series)
    switch = rc_spectrum(frequency, series, capacitance) * np.sqrt(10e3 / series)
    ota = np.full_like(frequency, 1e-6)
    return {"frequency": frequency, "onoise_spectrum": np.sqrt(source**2 + switch**2 + ota**2),
            "onoise_r.rin": source, "onoise_n.xnet.xs1p.xmn.nsg13_lv_nmos": switch,
            "onoise_n.xota.xm1.nsg13_lv_nmos": ota}


def test_network_ktc_of_an_rc():
    frequency = np.logspace(-1, 12, 2001)
    vectors = rc_vectors(frequency, 200e-15)
    assert network_ktc(vectors) == pytest.approx(BOLTZMANN * KELVIN / 200e-15, rel=0.01)
    with pytest.raises(NoiseError):
        network_ktc(vectors, blocks=("xota", "xnet", "rin"))


def ota_vectors(frequency, first, second, switch):
    # two OTA devices and one switch, with a flat transfer of 2 from the OTA input
    total = np.sqrt(first**2 + second**2 + switch**2)
    return {"frequency": frequency, "onoise_spectrum": total, "inoise_spectrum": total / 2,
            "onoise_n.xota.xm1.nsg13_lv_nmos": first, "onoise_n.xota.xm1.nsg13_lv_nmos_flicker": first,
            "onoise_n.xota.xm2.nsg13_lv_nmos": second, "onoise_n.xnet.xs2p.xmn.nsg13_lv_nmos": switch}


def test_estimate_sums_kt_c_of_both_phases_and_ota_devices():
    frequency = np.logspace(-1, 12, 4001)
    sampling = rc_vectors(frequency, 200e-15)
    white = np.where(frequency <= 1e9, 1e-7, 0.0)
    louder = 2 * white
    switch = rc_spectrum(frequency, 10e3, 400e-15)
    total, shares = estimate(sampling, ota_vectors(frequency, white, louder, switch), RATE, CLOCKS)

    # check each share against its closed form
    share = 4 / (3 * CLOCKS)
    assert set(shares) == {"kT/C of both halves in p1", "kT/C of both halves in p2", "xota.xm1", "xota.xm2"}
    assert shares["kT/C of both halves in p1"][0] == pytest.approx(BOLTZMANN * KELVIN / 200e-15 * share, rel=0.01)
    assert shares["kT/C of both halves in p2"][0] == pytest.approx(BOLTZMANN * KELVIN / 400e-15 * share, rel=0.01)
    assert shares["kT/C of both halves in p2"][1] == 0
    sampled, baseband = shares["xota.xm2"]
    assert sampled == pytest.approx(4e-14 * (1e9 - RATE / 2) * share, rel=0.01)
    assert baseband == pytest.approx(4e-14 / 4 * RATE * share, rel=0.05)
    assert shares["xota.xm2"][0] == pytest.approx(4 * shares["xota.xm1"][0], rel=1e-6)
    assert total**2 == pytest.approx(sum(sum(pair) for pair in shares.values()))


def test_device_names():
    assert instance("n.xi.xota.xm1.nsg13_lv_nmos") == "xi.xota.xm1"
    assert instance("r.xbias.r1") == "xbias.r1"
    assert list(device_spectra({"onoise_spectrum": [1], "onoise_r.x.r1": [1], "onoise_r.x.r1_thermal": [1]})) == ["r.x.r1"]


def test_missing_devices_fail():
    frequency = np.logspace(-1, 9, 101)
    sampling = rc_vectors(frequency, 200e-15)
    with pytest.raises(NoiseError):
        estimate(sampling, {"frequency": frequency, "onoise_spectrum": frequency * 0 + 1e-7,
                            "inoise_spectrum": frequency * 0 + 1e-7}, RATE, CLOCKS)
    flat = frequency * 0 + 1e-7
    with pytest.raises(NoiseError):
        estimate(sampling, ota_vectors(frequency, flat, flat, flat), RATE, CLOCKS, blocks=("xcmfb",))
