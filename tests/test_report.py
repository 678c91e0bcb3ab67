# ------------------------------------------------------------------
# test_report.py  The make sim and make cal summary line
# ------------------------------------------------------------------
import pytest

from jialna import report

RUN = """startup ff_cold temp=85.0: gain_db=20.33, rin_ohm=45.807, rin_untrimmed_ohm=52.526, code=6, code_margin=6
Not a sign-off. Schematic of bias_dac, gm_bias and 5 more; runs in build/cal/spec
"""


def test_code_in_binary_with_both_impedances():
    line = report.summary(RUN, "startup")
    assert "code 00110 (6)" in line
    assert "52.5 ohm before trim" in line
    assert "45.8 ohm after" in line
    assert line.startswith("startup ff_cold temp=85.0:")


def test_msb_first():
    assert "code 10000 (16)" in report.summary(RUN.replace("code=6,", "code=16,"), "startup")


def test_missing_result_line_fails():
    with pytest.raises(ValueError, match="0 result lines"):
        report.summary("startup tt: the post of bench startup exited with 1\n", "startup")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no figure rin_ohm"):
        report.summary(RUN.replace("rin_ohm=45.807, ", ""), "startup")


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        report.summary(RUN.replace("code=6", "code=six"), "startup")


def test_mismatch_line_is_not_the_run():
    text = RUN + "startup tt mismatch: rin_ohm=40..50(sigma 1), code=3..9(sigma 2)\n"
    assert "code 00110" in report.summary(text, "startup")
