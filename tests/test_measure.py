# ------------------------------------------------------------------
# test_measure.py  Known answers for the RF measurement code
# ------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest
import skrf

from jialna import measure

CASES = pathlib.Path(__file__).resolve().parent / "cases"
BAND = (0.8e9, 2.4e9)


def network_from(frequency, s11, s21, s12, s22):
    s = np.zeros((len(frequency), 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = s11, s21, s12, s22
    return skrf.Network(frequency=frequency, s=s, f_unit="Hz")


# ------------------------------------------------------------------
# Known resistive two-port: 30 ohm series, 100 ohm shunt
# ------------------------------------------------------------------
# By hand: Zin1 = 30 + 100||50 = 63.33 ohm, so S11 = 0.1176 (-18.59 dB).
# Zin2 = 100||80 = 44.44 ohm, so S22 = -0.0588. S21 = 2*33.33/113.33 = 0.5882
# (-4.609 dB). delta = S11*S22 - S21^2 = -0.3529, K = 1.600.

def test_s11_of_known_load():
    network = measure.read_touchstone(CASES / "resistive_two_port.s2p")
    assert measure.s11_max_db(network, BAND) == pytest.approx(-18.59, abs=0.01)


def test_s21_of_known_load():
    network = measure.read_touchstone(CASES / "resistive_two_port.s2p")
    assert measure.s21_min_db(network, BAND) == pytest.approx(-4.609, abs=0.005)


def test_rollett_of_known_load():
    network = measure.read_touchstone(CASES / "resistive_two_port.s2p")
    span = (0.5e9, 10e9)
    assert measure.k_min(network, span) == pytest.approx(1.600, abs=0.002)
    assert measure.delta_max(network, span) == pytest.approx(0.3529, abs=0.0005)


def test_s11_is_port_one_not_port_two():
    network = measure.read_touchstone(CASES / "resistive_two_port.s2p")
    swapped = network_from(network.f, network.s[:, 1, 1], network.s[:, 1, 0],
                           network.s[:, 0, 1], network.s[:, 0, 0])
    assert measure.s11_max_db(swapped, BAND) == pytest.approx(-24.61, abs=0.02)


# ------------------------------------------------------------------
# Worst over the band, values in both orders
# ------------------------------------------------------------------

FREQUENCY = np.linspace(0.5e9, 10.5e9, 41)
RISING = np.linspace(0.1, 0.5, 41)


@pytest.mark.parametrize("profile", [RISING, RISING[::-1]])
def test_worst_picks_extreme_in_both_orders(profile):
    network = network_from(FREQUENCY, profile, 10 * profile, 0.01 * np.ones(41), 0.1 * np.ones(41))
    keep = (FREQUENCY >= BAND[0]) & (FREQUENCY <= BAND[1])
    assert measure.s11_max_db(network, BAND) == pytest.approx(20 * math.log10(profile[keep].max()))
    assert measure.s21_min_db(network, BAND) == pytest.approx(20 * math.log10(10 * profile[keep].min()))


@pytest.mark.parametrize("profile", [RISING, RISING[::-1]])
def test_stability_worst_in_both_orders(profile):
    network = network_from(FREQUENCY, profile, 2 * np.ones(41), 0.05 * np.ones(41), 0.2 * np.ones(41))
    k, delta = measure.rollett(network)
    span = (0.5e9, 10.5e9)
    assert measure.k_min(network, span) == pytest.approx(k.min())
    assert measure.delta_max(network, span) == pytest.approx(delta.max())
    assert k.min() != pytest.approx(k.max())


def test_band_not_covered_fails():
    network = network_from(np.linspace(1e9, 2e9, 5), *(0.1 * np.ones((4, 5))))
    with pytest.raises(measure.MeasurementError, match="not the whole"):
        measure.s21_min_db(network, BAND)


# ------------------------------------------------------------------
# Noise figure of a matched 6.02 dB pad
# ------------------------------------------------------------------
# A matched pad of loss L at temperature T has F = 1 + (L - 1)*T/290.
# L = 4: F = 4 (6.021 dB) at 290 K, 1 + 3*358.15/290 (6.726 dB) at 85 C.

def test_nf_of_pad_at_290_k():
    frequency, inoise = measure.read_noise(CASES / "pad_6db_290k.dat")
    assert measure.nf_max_db(frequency, inoise, 50, 16.85, BAND) == pytest.approx(6.021, abs=0.005)


def test_nf_of_pad_at_85_c():
    frequency, inoise = measure.read_noise(CASES / "pad_6db_358k.dat")
    assert measure.nf_max_db(frequency, inoise, 50, 85, BAND) == pytest.approx(6.726, abs=0.005)


def test_nf_from_noiseless_port():
    frequency, inoise = measure.read_noise(CASES / "pad_6db_port_358k.dat")
    assert measure.nf_max_db(frequency, inoise, 50, None, BAND) == pytest.approx(6.726, abs=0.005)


def test_nf_port_case_not_read_as_noisy_source():
    frequency, inoise = measure.read_noise(CASES / "pad_6db_port_358k.dat")
    wrong = measure.nf_max_db(frequency, inoise, 50, 85, BAND)
    assert wrong != pytest.approx(6.726, abs=0.05)


def test_nf_temperature_is_used():
    frequency, inoise = measure.read_noise(CASES / "pad_6db_358k.dat")
    wrong = measure.nf_max_db(frequency, inoise, 50, 16.85, BAND)
    assert wrong != pytest.approx(6.726, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_nf_worst_in_both_orders(order):
    frequency = np.linspace(0.5e9, 2.5e9, 21)
    source = 4 * measure.BOLTZMANN * 290 * 50
    factor = np.linspace(2, 4, 21)[::order]
    inoise = np.sqrt(source * factor)
    assert measure.nf_max_db(frequency, inoise, 50, 16.85, BAND) == pytest.approx(
        10 * math.log10(factor[(frequency >= BAND[0]) & (frequency <= BAND[1])].max()))


def test_noise_below_source_fails():
    frequency = np.linspace(0.5e9, 2.5e9, 5)
    with pytest.raises(measure.MeasurementError, match="below zero"):
        measure.nf_max_db(frequency, np.full(5, 1e-10), 50, 27, BAND)


# ------------------------------------------------------------------
# Transient windows
# ------------------------------------------------------------------

def tone(resistance, reactance_ohm, frequency=1.6e9, current=1e-3):
    time = np.sort(np.concatenate([np.linspace(0, 20e-9, 3001), np.random.default_rng(7).uniform(0, 20e-9, 500)]))
    phase = 2 * math.pi * frequency * time
    i = 0.2e-3 + current * np.cos(phase)
    v = 0.5 + current * (resistance * np.cos(phase) - reactance_ohm * np.sin(phase))
    return time, v, i


def test_real_impedance_of_known_load():
    time, v, i = tone(47.0, 30.0)
    assert measure.real_impedance_ohm(time, v, i, 1.6e9, 5e-9) == pytest.approx(47.0, rel=2e-3)


def test_gain_of_known_amplitudes():
    time = np.linspace(0, 20e-9, 8001)
    emf = 0.01 * np.sin(2 * math.pi * 1.6e9 * time)
    out = 0.9 + 0.05 * np.sin(2 * math.pi * 1.6e9 * time + 1.0)
    assert measure.gain_db(time, out, emf, 1.6e9, 5e-9) == pytest.approx(20 * math.log10(10), abs=0.01)


def test_window_outside_run_fails():
    time, v, i = tone(50.0, 0.0)
    with pytest.raises(measure.MeasurementError, match="outside"):
        measure.real_impedance_ohm(time, v, i, 1.6e9, 15e-9)


def test_first_crossing_direction():
    time = np.linspace(0, 10, 1001)
    values = np.where(time < 3, 0.0, np.where(time < 6, 1.0, 0.0))
    assert measure.first_crossing(time, values, 0.5, rising=True) == pytest.approx(2.995, abs=0.01)
    assert measure.first_crossing(time, values, 0.5, rising=False) == pytest.approx(5.995, abs=0.01)
    assert measure.first_crossing(time, values, 0.5, after=7) is None


# ------------------------------------------------------------------
# Missing, truncated and garbled files
# ------------------------------------------------------------------

def test_missing_touchstone_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such"):
        measure.read_touchstone(tmp_path / "absent.s2p")


def test_empty_touchstone_fails(tmp_path):
    path = tmp_path / "empty.s2p"
    path.write_text("")
    with pytest.raises(measure.MeasurementError, match="empty"):
        measure.read_touchstone(path)


def test_truncated_touchstone_fails(tmp_path):
    text = (CASES / "resistive_two_port.s2p").read_text()
    path = tmp_path / "cut.s2p"
    path.write_text(text[: len(text) // 2 - 20])
    with pytest.raises(measure.MeasurementError):
        network = measure.read_touchstone(path)
        measure.s21_min_db(network, (0.5e9, 10.5e9))


def test_garbled_touchstone_fails(tmp_path):
    path = tmp_path / "garbled.s2p"
    path.write_text("# Hz S RI R 50\n1e9 0.1 zero 0.5 0 0.5 0 0.1 0\n2e9 0.1 0 0.5 0 0.5 0 0.1 0\n")
    with pytest.raises(measure.MeasurementError):
        measure.read_touchstone(path)


def test_missing_noise_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such"):
        measure.read_noise(tmp_path / "absent.dat")


def test_noise_without_header_fails(tmp_path):
    path = tmp_path / "bare.dat"
    path.write_text("1e9 1e-9 1e-10\n2e9 1e-9 1e-10\n")
    with pytest.raises(measure.MeasurementError, match="header"):
        measure.read_noise(path)


def test_truncated_noise_fails(tmp_path):
    lines = (CASES / "pad_6db_290k.dat").read_text().splitlines()
    path = tmp_path / "cut.dat"
    path.write_text("\n".join(lines[:10] + [lines[10][:20]]) + "\n")
    with pytest.raises(measure.MeasurementError, match="fields"):
        measure.read_noise(path)


def test_garbled_noise_fails(tmp_path):
    lines = (CASES / "pad_6db_290k.dat").read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path = tmp_path / "garbled.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasurementError, match="unparsed"):
        measure.read_noise(path)


# ------------------------------------------------------------------
# Input resonance behind the port's coupling capacitor
# ------------------------------------------------------------------
# A shunt L of 40 nH with 0.5 pF and 50 ohm, behind 47 pF in series,
# resonates at 1/(2 pi sqrt(LC)) = 1.1254 GHz.

def input_network(inductance, capacitance, coupling=47e-12, frequency=None):
    if frequency is None:
        frequency = np.linspace(0.1e9, 4e9, 400)
    omega = 2 * np.pi * frequency
    yin = 1 / 50 + 1j * omega * capacitance + 1 / (1j * omega * inductance)
    zin = 1 / yin + 1 / (1j * omega * coupling)
    s11 = (zin - 50) / (zin + 50)
    return network_from(frequency, s11, np.full_like(s11, 0.1), np.full_like(s11, 0.01), np.zeros_like(s11))


def test_input_resonance_of_known_lc():
    f0 = measure.input_resonance_hz(input_network(40e-9, 0.5e-12), 47e-12)
    assert f0 == pytest.approx(1 / (2 * math.pi * math.sqrt(40e-9 * 0.5e-12)), rel=2e-3)


def test_input_resonance_quarter_capacitance_doubles():
    low = measure.input_resonance_hz(input_network(40e-9, 0.5e-12), 47e-12)
    high = measure.input_resonance_hz(input_network(40e-9, 0.125e-12), 47e-12)
    assert high == pytest.approx(2 * low, rel=5e-3)


def test_input_resonance_keeps_the_coupling_out():
    # Left in, 47 pF in series would move the zero crossing well away.
    f0 = measure.input_resonance_hz(input_network(40e-9, 0.5e-12, coupling=5e-12), 5e-12)
    assert f0 == pytest.approx(1.1254e9, rel=2e-3)


def test_input_never_resonating_fails():
    frequency = np.linspace(0.1e9, 4e9, 400)
    omega = 2 * np.pi * frequency
    zin = 1 / (1 / 50 + 1j * omega * 0.5e-12) + 1 / (1j * omega * 47e-12)
    s11 = (zin - 50) / (zin + 50)
    network = network_from(frequency, s11, np.full_like(s11, 0.1), np.full_like(s11, 0.01), np.zeros_like(s11))
    with pytest.raises(measure.MeasurementError, match="never crosses zero"):
        measure.input_resonance_hz(network, 47e-12)


def test_input_resistance_of_known_network():
    frequency = np.linspace(0.1e9, 4e9, 391)
    omega = 2 * np.pi * 1.6e9
    yin = 1 / 50 + 1j * omega * 0.5e-12 + 1 / (1j * omega * 40e-9)
    expected = (1 / yin).real
    rin = measure.input_resistance_ohm(input_network(40e-9, 0.5e-12, frequency=frequency), 47e-12, 1.6e9)
    assert rin == pytest.approx(expected, rel=1e-3)
    assert rin < 50


def test_input_resistance_outside_data_fails():
    with pytest.raises(measure.MeasurementError, match="outside the data"):
        measure.input_resistance_ohm(input_network(40e-9, 0.5e-12), 47e-12, 5e9)


# ------------------------------------------------------------------
# Re(Zin) from a sample, and sampled band edges
# ------------------------------------------------------------------
# Behind 47 pF in series, a shunt R of 50 or 100 ohm with 0.1 pF has
# Re(Zin) = R/(1 + (w R C)^2) at 1.6 GHz: 49.87 and 99.00 ohm.

def rc_network(resistance, frequency):
    omega = 2 * np.pi * frequency
    zin = 1 / (1 / resistance + 1j * omega * 0.1e-12) + 1 / (1j * omega * 47e-12)
    s11 = (zin - 50) / (zin + 50)
    return network_from(frequency, s11, np.full_like(s11, 0.1), np.full_like(s11, 0.01), np.zeros_like(s11))


def rc_expected(resistance):
    return resistance / (1 + (2 * math.pi * 1.6e9 * resistance * 0.1e-12) ** 2)


BAND_SWEEP = np.linspace(0.8e9, 2.4e9, 33)


def test_sampled_input_resistance_of_known_network():
    rin = measure.input_resistance_ohm(rc_network(50, BAND_SWEEP), 47e-12, 1.6e9, sampled=True)
    assert rin == pytest.approx(rc_expected(50), rel=1e-6)
    assert rin == pytest.approx(49.87, abs=0.01)


def test_sampled_input_resistance_doubles_with_resistance():
    low = measure.input_resistance_ohm(rc_network(50, BAND_SWEEP), 47e-12, 1.6e9, sampled=True)
    high = measure.input_resistance_ohm(rc_network(100, BAND_SWEEP), 47e-12, 1.6e9, sampled=True)
    assert high == pytest.approx(rc_expected(100), rel=1e-6)
    assert high / low == pytest.approx(1.985, abs=0.002)


def test_sampled_input_resistance_without_sample_fails():
    network = rc_network(50, np.linspace(0.8e9, 2.4e9, 42))
    assert measure.input_resistance_ohm(network, 47e-12, 1.6e9) == pytest.approx(rc_expected(50), rel=1e-3)
    with pytest.raises(measure.MeasurementError, match="no sample at 1.6e"):
        measure.input_resistance_ohm(network, 47e-12, 1.6e9, sampled=True)


def test_band_edges_sampled():
    measure.require_edges(BAND_SWEEP, BAND, "band")
    measure.require_edges(BAND_SWEEP[::-1], BAND, "band")


@pytest.mark.parametrize("frequency", [np.linspace(0.85e9, 2.4e9, 32), np.linspace(0.8e9, 2.35e9, 32),
                                       np.geomspace(0.7e9, 2.5e9, 40)])
def test_band_edge_without_sample_fails(frequency):
    with pytest.raises(measure.MeasurementError, match="no sample at"):
        measure.require_edges(frequency, BAND, "band")
