# ------------------------------------------------------------------
# test_startup_post.py  Known answers for the startup figures
# ------------------------------------------------------------------
import math

import numpy as np
import pytest

from jialna import measure, startup_post

VDD = 1.8


def record(done_s=1.75e-6, rin=40.0, gain=4.0, code=0b10110, supply_a=11e-3):
    """A synthetic startup record: a resistive input of rin, a load voltage of
    gain times the EMF, done rising at done_s, and a fixed chosen code."""
    time = np.arange(0, 2.23e-6, 5e-12)
    tone = ((time < 80e-9) | (time >= 2.2e-6)).astype(float)
    emf = 0.01 * np.sin(2 * math.pi * 1.6e9 * time) * tone
    current = emf / (50 + rin)
    table = {
        "time": time,
        "v(emf)": emf,
        "v(src)": current * rin + 0.2,
        "i(vsense)": current,
        "v(load)": gain * emf / 2,
        "v(en)": np.where(time > 100.5e-9, VDD, 0.0),
        "v(done)": np.where(time > done_s, VDD, 0.0) if done_s else np.zeros_like(time),
        "i(vsupply)": np.full_like(time, -supply_a),
    }
    for bit in range(5):
        table[f"v(code{bit})"] = np.full_like(time, VDD * ((code >> bit) & 1))
    return table


def test_known_record():
    figures = startup_post.figures(record(), VDD)
    assert figures["rin_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["rin_untrimmed_ohm"] == pytest.approx(40.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert figures["cal_time_us"] == pytest.approx(1.75 - 0.1005, abs=0.001)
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
        startup_post.figures(record(done_s=2.15e-6), VDD)


def test_swapped_current_sign_is_seen():
    table = record()
    table["i(vsense)"] = -table["i(vsense)"]
    assert startup_post.figures(table, VDD)["rin_ohm"] == pytest.approx(-40.0, rel=1e-3)
