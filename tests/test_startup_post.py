# ------------------------------------------------------------------
# test_startup_post.py  Known answers for the startup figures
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from jialna import measure, startup_post

VDD = 1.8


def record(done_s=2.65e-6, rin=40.0, gain=4.0, code=0b10110, supply_a=11e-3, rref=50.38):
    """A synthetic startup record: a resistive input of rin, a load voltage of
    gain times the EMF, done rising at done_s, a fixed chosen code, and a
    100 uA test current through rref in five windows with switching spikes."""
    time = np.arange(0, 3.121e-6, 10e-12)
    tone = (((time >= 940e-9) & (time < 962e-9)) | (time >= 3.1e-6)).astype(float)
    emf = 0.001 * np.sin(2 * math.pi * 1.6e9 * time) * tone
    current = emf / (50 + rin)
    table = {
        "time": time,
        "v(emf)": emf,
        "v(src)": current * rin + 0.2,
        "i(vsense)": current,
        "v(load)": gain * emf / 2,
        "v(en)": np.where(time > 1000.5e-9, VDD, 0.0),
        "v(done)": np.where(time > done_s, VDD, 0.0) if done_s else np.zeros_like(time),
        "i(vsupply)": np.full_like(time, -supply_a),
    }
    for bit in range(5):
        table[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    test = np.zeros_like(time)
    for start in (1.5e-6, 1.7e-6, 1.9e-6, 2.1e-6, 2.3e-6):
        test[(time >= start) & (time < start + 50e-9)] = 100e-6
        test[(time >= start) & (time < start + 0.2e-9)] = 250e-6
    table[startup_post.REF_CURRENT] = -test
    table[startup_post.REF_VOLTAGE] = np.where(test > 0, 100e-6 * rref, 0.0)
    return table


def test_known_record():
    figures = startup_post.figures(record(), VDD)
    assert figures["rin_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["rin_untrimmed_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert figures["cal_time_us"] == pytest.approx(2.65 - 1.0005, abs=0.001)
    assert figures["power_mw"] == pytest.approx(11e-3 * VDD * 1e3, rel=1e-6)
    assert figures["quiet_out_mvpp"] == pytest.approx(0.0, abs=1e-9)
    assert figures["code"] == 0b10110


def test_factor_of_two_in_gain_is_seen():
    assert startup_post.figures(record(gain=8.0), VDD)["gain_db"] == pytest.approx(
        startup_post.figures(record(gain=4.0), VDD)["gain_db"] + 6.02, abs=0.01)


def test_code_bit_order():
    assert startup_post.figures(record(code=0b00001), VDD)["code"] == 1
    assert startup_post.figures(record(code=0b10000), VDD)["code"] == 16


def test_done_never_rising_fails():
    with pytest.raises(measure.MeasurementError, match="done never rises"):
        startup_post.figures(record(done_s=None), VDD)


def test_late_done_fails():
    with pytest.raises(measure.MeasurementError, match="quiet window"):
        startup_post.figures(record(done_s=3.05e-6), VDD)


def test_swapped_current_sign_is_seen():
    table = record()
    table["i(vsense)"] = -table["i(vsense)"]
    assert startup_post.figures(table, VDD)["rin_ohm"] == pytest.approx(-40.0, rel=1e-3)


def test_reference_and_target():
    figures = startup_post.figures(record(rref=60.0), VDD)
    assert figures["rref_ohm"] == pytest.approx(60.0, rel=1e-6)
    assert figures["rin_target_ohm"] == pytest.approx(
        startup_post.TARGET_TT_OHM * 60.0 / startup_post.R_REF_TT_OHM, rel=1e-6)
    assert figures["rin_error_pct"] == pytest.approx(
        (40.0 / figures["rin_target_ohm"] - 1) * 100, rel=1e-6)


def test_centring_error_sign():
    low = startup_post.figures(record(rin=45.0), VDD)["rin_error_pct"]
    high = startup_post.figures(record(rin=55.0), VDD)["rin_error_pct"]
    assert low < 0 < high


@pytest.mark.parametrize("code, margin", [(2, 2), (29, 2), (0, 0), (31, 0), (16, 15), (15, 15)])
def test_code_margin_from_both_ends(code, margin):
    assert startup_post.figures(record(code=code), VDD)["code_margin"] == margin


def test_no_test_current_fails():
    table = record()
    table[startup_post.REF_CURRENT] = np.zeros_like(table["time"])
    with pytest.raises(measure.MeasurementError, match="no test current"):
        startup_post.figures(table, VDD)


def test_missing_reference_column_fails(tmp_path):
    columns = [c for c in startup_post.COLUMNS if c != startup_post.REF_VOLTAGE]
    table = record()
    path = tmp_path / "startup.dat"
    data = np.column_stack([table[c] for c in columns])
    np.savetxt(path, data, header=" ".join(columns), comments="")
    with pytest.raises(measure.MeasurementError):
        measure.read_table(path, startup_post.COLUMNS)
