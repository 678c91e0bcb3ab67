# ------------------------------------------------------------------
# test_noise_shares.py  Noise shares by device from .noise summaries
# ------------------------------------------------------------------
import numpy as np
import pytest

from jialna import measure, noise_table, sparam_post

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


EXTRACTED = """* two fingers of one device, a resistor on two lines with a sub-instance, another subcircuit
.subckt lna_core rf_in cg_out vss
X1 rf_in gate cg_out vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X2 cg_out gate rf_in vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15
X3 vdd_d cg_out vss
+ sky130_fd_pr__res_high_po w=4 l=5.5
.ends
.subckt other a b
X1 a b vss sky130_fd_pr__res_high_po w=1 l=1
.ends
"""


def test_extracted_fingers_sum_by_drawn_device(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    shares = {"xcore.x1": np.array([0.2, 0.1]), "xcore.x2": np.array([0.3, 0.1]),
              "xcore.x3.x0": np.array([0.4, 0.5]), "xbuffer.xm1": np.array([0.1, 0.3])}
    grouped = noise_table.group_core(shares, noise_table.core_cards(netlist))
    assert set(grouped) == {
        "lna_core nfet_01v8_lvt g=gate d/s=cg_out,rf_in (2 fingers)",
        "lna_core res_high_po cg_out,vdd_d", "xbuffer.xm1"}
    assert grouped["lna_core nfet_01v8_lvt g=gate d/s=cg_out,rf_in (2 fingers)"] == pytest.approx([0.5, 0.2])


def test_extracted_instance_missing_from_core_is_an_error(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED)
    with pytest.raises(measure.MeasurementError, match="xcore.x9"):
        noise_table.group_core({"xcore.x9": np.array([1.0, 1.0])}, noise_table.core_cards(netlist))
