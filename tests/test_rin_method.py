# ------------------------------------------------------------------
# test_rin_method.py  Known answers for the Re(Zin) method bench
# ------------------------------------------------------------------
import math
import pathlib

import numpy as np
import pytest
import skrf

from jialna import measure, rin_method_post, startup_post

ROOT = pathlib.Path(__file__).resolve().parent.parent

# A shunt 51 ohm with 0.4 pF behind 47 pF: Zin = 48.95 - j9.87 ohm at 1.6 GHz.
RESISTANCE = 51.0
CAPACITANCE = 0.4e-12


def network_impedance(frequency):
    return 1 / (1 / RESISTANCE + 2j * math.pi * frequency * CAPACITANCE)


def tone_table(scale=1.0):
    time = np.arange(0, 3.121e-6, 10e-12)
    phase = 2 * math.pi * startup_post.TONE_HZ * time
    zin = network_impedance(startup_post.TONE_HZ) + 1 / (2j * math.pi * startup_post.TONE_HZ * 47e-12)
    current = 1e-5 * np.cos(phase)
    voltage = 1e-5 * scale * (zin.real * np.cos(phase) - zin.imag * np.sin(phase))
    return {"time": time, "v(src)": voltage, "i(vsense)": current}


def band_network(scale=1.0):
    frequency = np.linspace(0.8e9, 2.4e9, 33)
    zin = scale * network_impedance(frequency) + 1 / (2j * np.pi * frequency * 47e-12)
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = (zin - 50) / (zin + 50)
    return skrf.Network(frequency=frequency, s=s, f_unit="Hz")


TRUTH = network_impedance(1.6e9).real


def test_known_network_reads_true_by_both_methods():
    figures = rin_method_post.figures(tone_table(), band_network(), TRUTH)
    assert TRUTH == pytest.approx(48.95, abs=0.01)
    assert figures["startup_error_ohm"] == pytest.approx(0.0, abs=0.02)
    assert figures["startup_untrimmed_error_ohm"] == pytest.approx(0.0, abs=0.02)
    assert figures["sparam_error_ohm"] == pytest.approx(0.0, abs=1e-6)


def test_factor_of_two_is_seen_by_each_method():
    figures = rin_method_post.figures(tone_table(scale=2.0), band_network(), TRUTH)
    assert figures["startup_error_ohm"] == pytest.approx(TRUTH, rel=1e-3)
    figures = rin_method_post.figures(tone_table(), band_network(scale=2.0), TRUTH)
    assert figures["sparam_error_ohm"] == pytest.approx(TRUTH, rel=1e-6)
    assert figures["startup_error_ohm"] == pytest.approx(0.0, abs=0.02)


def test_truth_read_at_the_tone(tmp_path):
    path = tmp_path / "truth.dat"
    path.write_text(" frequency       truth\n 1.5e9  49.6\n 1.6e9  49.3\n 1.7e9  49.0\n")
    assert rin_method_post.truth_ohm(path, 1.6e9) == pytest.approx(49.3)


def test_truth_without_the_tone_fails(tmp_path):
    path = tmp_path / "truth.dat"
    path.write_text(" frequency       truth\n 1.5e9  49.6\n 1.7e9  49.0\n")
    with pytest.raises(measure.MeasurementError, match="no sample at 1.6e"):
        rin_method_post.truth_ohm(path, 1.6e9)


def test_garbled_truth_fails(tmp_path):
    path = tmp_path / "truth.dat"
    path.write_text(" frequency       truth\n 1.5e9  49.6\n 1.6e9  4x.3\n 1.7e9  49.0\n")
    with pytest.raises(measure.MeasurementError, match="unparsed"):
        rin_method_post.truth_ohm(path, 1.6e9)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(measure.MeasurementError, match="no such"):
        rin_method_post.compute()


# ------------------------------------------------------------------
# The bench copies the two benches' stimulus exactly
# ------------------------------------------------------------------

def deck_lines(path, names):
    lines = {}
    for line in (ROOT / path).read_text().splitlines():
        words = line.split()
        if words and words[0] in names:
            lines[words[0]] = " ".join(words)
    return lines


def test_transient_stimulus_is_the_startup_bench_own():
    names = {"vgate", "btone", "rsource", "vsense", "csource", "cpad", "vpace", "bpace", "rpace", "cpace", "tran"}
    startup = deck_lines("bench/startup.sp", names)
    assert set(startup) == names
    assert deck_lines("bench/rin_method.sp", names) == startup


def sweeps(path):
    return [" ".join(line.split()) for line in (ROOT / path).read_text().splitlines() if line.split()[:1] == ["sp"]]


def test_band_sweep_and_port_are_the_sparam_bench_own():
    band = [line for line in sweeps("bench/sparam_measure.sp") if " lin " in line]
    assert len(band) == 1
    assert sweeps("bench/rin_method.sp") == band
    assert deck_lines("bench/rin_method.sp", {"cport1"})["cport1"].split()[-1] == "47p"
    assert deck_lines("bench/sparam_measure.sp", {"cport1"})["cport1"].split()[-1] == "47p"
