# ------------------------------------------------------------------
# test_startup_ramp.py  Known answers for the power-up figures
# ------------------------------------------------------------------
import numpy as np
import pytest

from jialna import measure, startup_ramp_run

VDD = 1.62


def record(codes, enable_s=4.0005e-6, cal_s=1.78e-6, gap_s=0.3e-6, stop_s=2.2e-6, bias_at_enable=0.9):
    """A synthetic run: one calibration for every code given, each starting
    with a rising en, ending with done and its code, and followed by en low
    for gap_s; a bias node that steps to its level at 1 us. done and the
    code are held while en is low, as the logic holds them."""
    span = enable_s + len(codes) * (2e-6 + gap_s) - gap_s - 2e-6 + stop_s
    time = np.arange(0, span, 1e-9)
    enable = np.zeros_like(time)
    done = np.zeros_like(time)
    code_now = np.full_like(time, 16, dtype=int)
    for number, code in enumerate(codes):
        start = enable_s + number * (2e-6 + gap_s)
        stop = start + 2e-6 if number < len(codes) - 1 else span
        enable[(time > start) & (time <= stop)] = VDD
        done[time > start + 0.1e-6] = 0.0
        if cal_s is not None:
            done[time > start + cal_s] = VDD
            code_now[time > start + cal_s] = code
    table = {
        "time": time,
        "v(en)": enable,
        "v(done)": done,
        startup_ramp_run.BIAS_NODE: np.where(time > 1e-6, bias_at_enable, 0.0),
    }
    for bit in range(5):
        table[f"v(code{bit})"] = VDD * ((code_now >> bit) & 1)
    return table


def test_same_code_gives_no_shift():
    figures = startup_ramp_run.figures(record([13]), record([12, 13]), VDD)
    assert figures["code"] == 13
    assert figures["code_settled"] == 13
    assert figures["code_settled_first"] == 12
    assert figures["code_shift"] == 0


@pytest.mark.parametrize("ramped, settled, shift", [(16, 12, 4), (13, 12, 1), (11, 12, 1), (0, 31, 31)])
def test_shift_either_way(ramped, settled, shift):
    assert startup_ramp_run.figures(record([ramped]), record([20, settled]), VDD)["code_shift"] == shift


def test_bias_at_enable_of_each_run():
    figures = startup_ramp_run.figures(record([12], bias_at_enable=0.04), record([12, 12], bias_at_enable=0.98),
                                       VDD)
    assert figures["icg_at_en_v"] == pytest.approx(0.04)
    assert figures["icg_settled_v"] == pytest.approx(0.98)


def test_done_never_rising_fails():
    with pytest.raises(measure.MeasurementError, match="ramped supply: done never rises after en edge 1"):
        startup_ramp_run.figures(record([12], cal_s=None), record([12, 12]), VDD)


def test_second_search_not_finishing_fails():
    with pytest.raises(measure.MeasurementError, match="settled supply: en edge 2 leaves under"):
        startup_ramp_run.figures(record([12]), record([12, 12], stop_s=1.8e-6), VDD)


def test_done_held_from_first_search_is_not_taken_for_the_second():
    settled = record([12, 13])
    held = settled["time"] > 4.0005e-6 + 1.78e-6
    settled["v(done)"] = np.where(held, VDD, 0.0)
    with pytest.raises(measure.MeasurementError, match="settled supply: done never rises after en edge 2"):
        startup_ramp_run.figures(record([13]), settled, VDD)


def test_wrong_number_of_searches_fails():
    with pytest.raises(measure.MeasurementError, match="against 1 and 2"):
        startup_ramp_run.figures(record([12]), record([12]), VDD)


def test_different_enable_times_fail():
    with pytest.raises(measure.MeasurementError, match="different times"):
        startup_ramp_run.figures(record([12]), record([12, 12], enable_s=4.5e-6), VDD)


@pytest.mark.parametrize("wait", ["3u", "800n", "2.5u", "1e-6"])
def test_wait_taken_from_signoff(monkeypatch, wait):
    monkeypatch.setenv("SIGNOFF_EN_WAIT", wait)
    assert startup_ramp_run.power_wait() == wait


@pytest.mark.parametrize("wait", ["", "3us", "-1u", "3u; .end", "abc"])
def test_bad_wait_is_refused(monkeypatch, wait):
    monkeypatch.setenv("SIGNOFF_EN_WAIT", wait)
    with pytest.raises(measure.MeasurementError, match="not a time"):
        startup_ramp_run.power_wait()


def test_missing_wait_is_refused(monkeypatch):
    monkeypatch.delenv("SIGNOFF_EN_WAIT", raising=False)
    with pytest.raises(measure.MeasurementError, match="en_wait is not set"):
        startup_ramp_run.power_wait()
