# ------------------------------------------------------------------
# test_datasheet.py  Readers and margins of the datasheet generator
# ------------------------------------------------------------------
import pytest

from jialna import datasheet

LIMITS = """
kind = "models"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
figure = "top.gain_db"
min = 10
unit = "dB"

[[spec]]
name = "s11"
figure = "top.s11_db"
max = -7
unit = "dB"

[[spec]]
name = "gain_mismatch"
figure = "top.gain_db"
min = 10
samples = 2
"""

CONFIG = """
include = "signoff/t.limits.toml"
[library]
cells = ["core", "bias"]
schematic = "circuit/{cell}.spice"
[[cell]]
name = "core"
layout = "build/{cell}.gds"
schematic = ["circuit/core.spice", "circuit/block.spice"]
[[bench]]
name = "top"
deck = "bench/top.sp"
[[bench]]
name = "block"
deck = "bench/block.sp"
[[bench]]
name = "whole"
command = "python3 whole.py"
cell = ["core", "bias"]
[[bench]]
name = "model"
command = "python3 model.py"
cell = ["core"]
[[spec]]
name = "block_gain"
figure = "block.gain_db"
min = 1
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "bench").mkdir()
    (tmp_path / "signoff" / "t.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "t.toml").write_text(CONFIG)
    (tmp_path / "bench" / "top.sp").write_text("* top\n.include circuit/core.spice\nxcore a b core\n.end\n")
    (tmp_path / "bench" / "block.sp").write_text("* block\n.include circuit/block.spice\nxb a b block\n.end\n")
    return tmp_path


def lines_of(project, values):
    path = project / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + values)
    config = datasheet.load_config("signoff/t.toml", project)
    return {(line.row["name"], line.where): line
            for line in datasheet.characteristics(config, datasheet.read_values(path), [], project)}


# ------------------------------------------------------------------
# Margin sign
# ------------------------------------------------------------------

@pytest.mark.parametrize("value, expected, status", [(12.5, 2.5, "met"), (8.0, -2.0, "unmet")])
def test_min_row_margin(project, value, expected, status):
    line = lines_of(project, f"gain,tt,{value},dB,schematic\n")[("gain", "tt")]
    assert line.margin == pytest.approx(expected)
    assert line.status == status


@pytest.mark.parametrize("value, expected, status", [(-9.0, 2.0, "met"), (-5.5, -1.5, "unmet")])
def test_max_row_margin(project, value, expected, status):
    line = lines_of(project, f"s11,ss,{value},dB,schematic\n")[("s11", "ss")]
    assert line.margin == pytest.approx(expected)
    assert line.status == status


def test_two_limits_take_the_nearer():
    assert datasheet.margin(58.0, 40, 62) == pytest.approx(4.0)
    assert datasheet.margin(41.0, 40, 62) == pytest.approx(1.0)
    assert datasheet.margin(63.0, 40, 62) == pytest.approx(-1.0)


def test_absent_corner_is_said_so(project):
    lines = lines_of(project, "gain,tt,12,dB,schematic\n")
    assert lines[("gain", "ss")].status == "not in this run"
    assert lines[("gain", "ss")].value is None


@pytest.mark.parametrize("first, second", [(12.0, 11.0), (11.0, 12.0)])
def test_worst_sample_in_both_orders(project, first, second):
    lines = lines_of(project, f"gain_mismatch,tt sample 1,{first},dB,schematic\n"
                              f"gain_mismatch,tt sample 2,{second},dB,schematic\n")
    line = next(line for key, line in lines.items() if key[0] == "gain_mismatch")
    assert line.value == 11.0
    assert line.margin == pytest.approx(1.0)
    assert "worst of 2 samples" in line.where


# ------------------------------------------------------------------
# Source of a figure
# ------------------------------------------------------------------

def test_sources(project):
    config = datasheet.load_config("signoff/t.toml", project)
    assert datasheet.source_of("top.gain_db", config, project) == "extracted"
    assert datasheet.source_of("whole.s21_db", config, project) == "extracted"
    assert datasheet.source_of("block.gain_db", config, project) == "schematic"
    assert datasheet.source_of("model.s21_error_db", config, project) == "model"
    assert datasheet.source_of("logic.icarus_failures", config, project) == "RTL"


def test_rows_keep_their_origin(project):
    config = datasheet.load_config("signoff/t.toml", project)
    origins = {row["name"]: row["origin"] for row in config["rows"]}
    assert origins == {"gain": "specification", "s11": "specification",
                       "gain_mismatch": "specification", "block_gain": "design"}


# ------------------------------------------------------------------
# Broken inputs
# ------------------------------------------------------------------

def test_missing_values_fail(tmp_path):
    with pytest.raises(datasheet.InputError, match="values.csv: no such"):
        datasheet.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("body, message", [
    ("gain,tt,twelve,dB,schematic\n", r"values.csv:2: value 'twelve'"),
    ("gain,tt,12\n", r"values.csv:2: 3 fields"),
    ("gain,tt at 1.62 V,12,dB,schematic\n", r"values.csv:2: unparsed"),
])
def test_garbled_values_fail(tmp_path, body, message):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + body)
    with pytest.raises(datasheet.InputError, match=message):
        datasheet.read_values(path)


def test_pending_reasons_kept_as_written(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open\n\nt:spec:gain     12% short; see `signoff sim`\nmodel  not built\n")
    items = datasheet.read_pending(path)
    assert items == [("t:spec:gain", "12% short; see `signoff sim`"), ("model", "not built")]
    assert datasheet.is_pending("t", "gain", items)
    assert not datasheet.is_pending("t", "s11", items)


def _flat(text):
    return " ".join(" ".join(text).split())


def _lines(values):
    return [datasheet.Line({"name": "row"}, where, value, "", None, "met", "extracted")
            for where, value in values]


@pytest.mark.parametrize("order", [1, -1])
def test_reference_tracking_spans_in_both_orders(order):
    rin = _lines([("tt", 50.0), ("ss_hot", 58.5), ("ff_cold", 42.4)][::order])
    untrimmed = _lines([("tt", 48.0), ("ss_hot", 54.1), ("ff_cold", 43.7),
                        ("tt, 8 samples", 30.0)][::order])
    text = datasheet.reference_tracking({"rin": rin, "rin_untrimmed": untrimmed})
    flat = _flat(text)
    assert "42.4 to 58.5 ohm after calibration against 43.7 to 54.1 ohm before" in flat
    assert "a wider spread" in flat


def test_reference_tracking_narrower_spread_not_called_wider():
    rin = _lines([("tt", 50.0), ("ss_hot", 51.0)])
    untrimmed = _lines([("tt", 45.0), ("ss_hot", 55.0)])
    text = datasheet.reference_tracking({"rin": rin, "rin_untrimmed": untrimmed})
    assert "wider" not in _flat(text)
    assert "50 to 51 ohm after calibration against 45 to 55 ohm before" in _flat(text)


def test_reference_tracking_without_corners_says_so():
    text = datasheet.reference_tracking({"rin": _lines([("tt", 50.0)])})
    assert "is not given" in _flat(text)


# ------------------------------------------------------------------
# Conditions of a row and the wait from power-up
# ------------------------------------------------------------------

def test_row_conditions_are_kept_in_where(project):
    lines = lines_of(project, "gain,ss en_wait=3u,12,dB,schematic\n")
    line = lines[("gain", "ss, en_wait=3u")]
    assert line.value == 12.0
    assert line.margin == pytest.approx(2.0)


def test_two_row_conditions_parse():
    assert datasheet.parse_where("ss_cold en_wait=3u vdd=1.8") == {"corner": "ss_cold", "at": "en_wait=3u vdd=1.8"}


def _wait_config(at):
    row = {"name": datasheet.POWER_UP_ROW, "figure": "startup_ramp.code_shift", "max": 1}
    if at is not None:
        row["at"] = at
    return {"rows": [row]}


def test_power_up_wait_from_the_row():
    text = _flat(datasheet.power_up_wait(_wait_config({"en_wait": "3u"})))
    assert "After power-up, en must rise at least 3 us after vdd and iref reach their final values" in text


@pytest.mark.parametrize("at", [None, {}, {"en_wait": "3000n"}, {"en_wait": 3e-6}, {"en_wait": "3 u"}])
def test_power_up_wait_missing_or_unread_fails(at):
    with pytest.raises(datasheet.InputError, match="must set en_wait in microseconds"):
        datasheet.power_up_wait(_wait_config(at))


def test_power_up_wait_without_the_row_fails():
    with pytest.raises(datasheet.InputError, match="power_up_code"):
        datasheet.power_up_wait({"rows": []})
