# ------------------------------------------------------------------
# test_sparam_post.py  Band sweep of the sparam bench's figures
# ------------------------------------------------------------------
import math

import numpy as np
import pytest
import skrf

from jialna import measure, sparam_post


def input_impedance(frequency, resistance):
    omega = 2 * np.pi * frequency
    return 1 / (1 / resistance + 1j * omega * 0.5e-12 + 1 / (1j * omega * 40e-9))


def two_port(frequency, s21_db_per_ghz=-1.0, resistance=50.0):
    """A shunt resistance, 0.5 pF and 40 nH (resonant at 1.125 GHz) behind
    the port's 47 pF, and an S21 that moves by a fixed number of dB a GHz
    from 20 dB at 0 Hz."""
    zin = input_impedance(frequency, resistance) + 1 / (2j * np.pi * frequency * measure.PORT_COUPLING_F)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (zin - 50) / (zin + 50)
    s[:, 1, 0] = 10 ** ((20 + s21_db_per_ghz * frequency / 1e9) / 20)
    s[:, 0, 1] = 1e-4
    s[:, 1, 1] = 0.1
    return skrf.Network(frequency=frequency, s=s, f_unit="Hz")


WIDE = np.geomspace(10e6, 10e9, 121)
NOISE_HZ = np.linspace(0.8e9, 2.4e9, 17)
NOISE = np.full(17, 1.3e-9)


def figures(band_frequency, s21_db_per_ghz=-1.0, resistance=50.0):
    return sparam_post.figures(two_port(WIDE), two_port(band_frequency, s21_db_per_ghz, resistance),
                               NOISE_HZ, NOISE)


@pytest.mark.parametrize("slope, worst_hz", [(-1.0, 2.4e9), (1.0, 0.8e9)])
def test_s21_judged_at_either_edge(slope, worst_hz):
    result = figures(np.linspace(0.8e9, 2.4e9, 33), slope)
    assert result["s21_min_db"] == pytest.approx(20 + slope * worst_hz / 1e9, abs=1e-6)


def test_rin_from_the_sample_at_the_tone():
    band = np.linspace(0.8e9, 2.4e9, 33)
    low = figures(band)["rin_ohm"]
    high = figures(band, resistance=100.0)["rin_ohm"]
    assert low == pytest.approx(input_impedance(1.6e9, 50.0).real, rel=1e-6)
    assert high == pytest.approx(input_impedance(1.6e9, 100.0).real, rel=1e-6)
    assert high / low > 1.8


@pytest.mark.parametrize("band_frequency", [np.linspace(0.85e9, 2.4e9, 32), np.linspace(0.8e9, 2.35e9, 32),
                                            np.geomspace(10e6, 10e9, 121)])
def test_band_sweep_without_an_edge_fails(band_frequency):
    with pytest.raises(measure.MeasurementError, match="no sample at|not the whole"):
        figures(band_frequency)


def test_band_sweep_without_the_tone_fails():
    with pytest.raises(measure.MeasurementError, match="no sample at 1.6e"):
        figures(np.concatenate([np.linspace(0.8e9, 1.55e9, 16), np.linspace(1.65e9, 2.4e9, 16)]))
