# ------------------------------------------------------------------
# test_noise_shares.py  Noise shares by device from .noise summaries
# ------------------------------------------------------------------
import numpy as np
import pytest

from jialna import measure, sparam_post

MOS = "onoise.m.xcore.xinput.xmb.msky130_fd_pr__nfet_01v8_lvt"
BODY = "onoise_r.xcore.xinput.xrd.rbody"
HEAD = "onoise_r.xcore.xinput.xrd.rhead"


def summary(mos=(3.0, 1.0), body=(1.0, 2.0), head=(0.0, 1.0)):
    """Densities whose squares are the given powers at 0.8 and 2.4 GHz,
    with the parts that ngspice writes beside each whole generator."""
    root = lambda values: np.sqrt(np.array(values, dtype=float))
    total = np.array(mos) + np.array(body) + np.array(head)
    return {
        "frequency": np.array([0.8e9, 2.4e9]),
        "onoise_spectrum": root(total),
        MOS: root(mos),
        MOS + ".id": root(mos) * 0.9,
        MOS + ".1overf": root(mos) * 0.1,
        BODY: root(body),
        BODY + "_thermal": root(body),
        HEAD: root(head),
        HEAD + "_thermal": root(head),
    }


def test_shares_by_device_at_each_frequency():
    frequency, shares = sparam_post.device_shares(summary())
    assert set(shares) == {"xcore.xinput.xmb", "xcore.xinput.xrd"}
    assert shares["xcore.xinput.xmb"] == pytest.approx([0.75, 0.25])
    assert shares["xcore.xinput.xrd"] == pytest.approx([0.25, 0.75])


def test_unequal_devices_in_both_orders():
    _, shares = sparam_post.device_shares(summary(mos=(1.0, 3.0), body=(3.0, 0.0), head=(0.0, 1.0)))
    assert shares["xcore.xinput.xmb"] == pytest.approx([0.25, 0.75])
    assert shares["xcore.xinput.xrd"] == pytest.approx([0.75, 0.25])


def test_parts_are_not_counted_twice():
    table = summary()
    table[MOS + ".id"] = table[MOS] * 5
    _, shares = sparam_post.device_shares(table)
    assert shares["xcore.xinput.xmb"] == pytest.approx([0.75, 0.25])


def test_missing_generator_fails():
    table = summary()
    del table[BODY]
    del table[BODY + "_thermal"]
    with pytest.raises(measure.MeasurementError, match="adds up"):
        sparam_post.device_shares(table)


def test_no_generator_fails():
    table = {"frequency": np.array([0.8e9, 2.4e9]), "onoise_spectrum": np.ones(2)}
    with pytest.raises(measure.MeasurementError, match="no generator"):
        sparam_post.device_shares(table)
