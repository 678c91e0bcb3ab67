# ------------------------------------------------------------------
# test_report.py  The summary lines of make sim, cal, iip3 and extract
# ------------------------------------------------------------------
import pytest

from jialna import report

NAMED = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    "ff_cold": {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": -40},
    "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85},
}

RUN = """startup ff_cold temp=85.0: gain_db=20.33, rin_ohm=45.807, rin_untrimmed_ohm=52.526, code=6, code_margin=6
Not a sign-off. Schematic of bias_dac, gm_bias and 5 more; runs in build/cal/spec
"""


def line(text=RUN, bench="startup"):
    return report.summary("cal", text, bench, "extracted core", NAMED)


def test_code_in_binary_with_both_impedances():
    text = line()
    assert "code 00110 (6)" in text
    assert "52.5 ohm before trim" in text
    assert "45.8 ohm after" in text


def test_condition_that_ran_is_named():
    assert line().startswith("cal ff_cold, 1.98 V, 85 C, extracted core:")
    moved = RUN.replace("ff_cold temp=85.0", "ff_hot temp=-10.0 vdd=1.7")
    assert line(moved).startswith("cal ff_hot, 1.7 V, -10 C,")


def test_bench_of_the_impedance_is_named():
    assert "tone (startup bench)" in line()
    sparam = RUN.replace("startup ff_cold", "sparam ff_cold")
    assert "from S11 (sparam bench)" in line(sparam, "sparam")


def test_msb_first():
    assert "code 10000 (16)" in line(RUN.replace("code=6,", "code=16,"))


def test_missing_result_line_fails():
    with pytest.raises(ValueError, match="0 result lines"):
        line("startup tt: the post of bench startup exited with 1\n")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="no figure rin_ohm"):
        line(RUN.replace("rin_ohm=45.807, ", ""))


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        line(RUN.replace("code=6", "code=six"))


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="not in the limits file"):
        line(RUN.replace("ff_cold", "nokit_corner"))


def test_mismatch_line_is_not_the_run():
    text = RUN + "startup tt mismatch: rin_ohm=40..50(sigma 1), code=3..9(sigma 2)\n"
    assert "code 00110" in line(text)


@pytest.mark.parametrize("name, expected", [("lna_core.spice", "extracted core"),
                                            ("lna_core.schematic.spice", "schematic core")])
def test_core_source_from_netlists(tmp_path, name, expected):
    (tmp_path / "netlists").mkdir()
    (tmp_path / "netlists" / name).write_text("* netlist\n")
    assert report.core_source(tmp_path) == expected


def test_core_source_unknown_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot tell"):
        report.core_source(tmp_path)


TWO_TONE = ("iip3 tt: iip3_dbm=-18.659, oip3_dbm=5.0032, iip3_fundamental_slope=0.97732, "
            "iip3_product_slope=3.0166, iip3_fit_low_dbm=-50, iip3_fit_high_dbm=-38, iip3_core_dbm=-16.452, "
            "iip3_core_fundamental_slope=0.98721, iip3_core_product_slope=3.0122, code=13\n")


def test_intercept_line_names_both_outputs_and_slopes():
    text = report.summary("iip3", TWO_TONE, "iip3", "extracted core", NAMED)
    assert text.startswith("iip3 tt, 1.8 V, 27 C, extracted core: code 01101 (13), IIP3 -18.7 dBm at rf_out")
    assert "slope 0.98 and 3.02 fitted from -50 to -38 dBm a tone" in text
    assert "-16.5 dBm at the gain stage's output" in text


def test_intercept_without_its_fit_fails():
    with pytest.raises(ValueError, match="no figure iip3_product_slope"):
        report.summary("iip3", TWO_TONE.replace("iip3_product_slope=3.0166, ", ""), "iip3", "extracted core", NAMED)
