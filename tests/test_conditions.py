# ------------------------------------------------------------------
# test_conditions.py  Checks of the make targets' inputs
# ------------------------------------------------------------------
import pytest

from jialna import conditions

NAMED = {
    "tt": {"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27},
    "ss_cold": {"name": "ss_cold", "process": "ss", "vdd": 1.62, "temp": -40},
    "ss_hot": {"name": "ss_hot", "process": "ss", "vdd": 1.62, "temp": 85},
    "ff_cold": {"name": "ff_cold", "process": "ff", "vdd": 1.98, "temp": -40},
    "ff_hot": {"name": "ff_hot", "process": "ff", "vdd": 1.98, "temp": 85},
}


def test_letter_and_conditions_of_a_named_corner():
    assert conditions.choose("ss", "1.62", "-40", NAMED) == ("ss_cold", 1.62, -40.0, {})


@pytest.mark.parametrize("temp, expected", [("85", "ff_hot"), ("-40", "ff_cold"), ("60", "ff_hot"), ("0", "ff_cold")])
def test_letter_takes_the_nearest_temperature(temp, expected):
    assert conditions.choose("ff", "", temp, NAMED)[0] == expected


def test_letter_alone_is_the_cold_corner():
    assert conditions.choose("ss", "", "", NAMED) == ("ss_cold", 1.62, -40, {})


def test_moved_supply_is_passed():
    name, vdd, temp, moved = conditions.choose("ff_hot", "1.62", "", NAMED)
    assert (name, vdd, temp, moved) == ("ff_hot", 1.62, 85, {"vdd": 1.62})


@pytest.mark.parametrize("corner, vdd, temp, message", [
    ("ss", "3", "", "VDD=3 is outside"),
    ("ss", "1.61", "", "VDD=1.61 is outside"),
    ("tt", "", "200", "TEMP=200 is outside"),
    ("tt", "", "-41", "TEMP=-41 is outside"),
    ("tt", "high", "", "VDD=high is not a number"),
    ("nokit", "", "", "CORNER=nokit is not a corner"),
    ("", "", "", "CORNER=\\(empty\\) is not a corner"),
])
def test_bad_input_is_refused(corner, vdd, temp, message):
    with pytest.raises(conditions.InputError, match=message):
        conditions.choose(corner, vdd, temp, NAMED)


@pytest.mark.parametrize("text", ["0", "-5", "2.5", "many", ""])
def test_count_must_be_positive_whole(text):
    with pytest.raises(conditions.InputError, match="positive whole number"):
        conditions.count("SEEDS", text)


def test_count_accepts_whole_numbers():
    assert conditions.count("SEEDS", "200") == 200


def test_main_prints_one_line(capsys):
    assert conditions.main(["conditions", "corner", "ff", "", "85"]) == 0
    assert capsys.readouterr().out.strip() == "ok --corner ff_hot"
    assert conditions.main(["conditions", "corner", "ss", "3", ""]) == 1
    output = capsys.readouterr().out.strip()
    assert len(output.splitlines()) == 1 and output.startswith("VDD=3")


def test_limits_file_has_the_five_corners():
    assert set(conditions.corners()) == set(NAMED)
