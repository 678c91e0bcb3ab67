# ------------------------------------------------------------------
# conditions.py  Checks the make targets' CORNER, VDD, TEMP and counts
# ------------------------------------------------------------------
# The Makefile calls this before anything runs. It prints "ok" and the
# arguments for signoff sim, or one line that says what is wrong, and
# exits non-zero.
import pathlib
import sys
import tomllib

LIMITS = pathlib.Path(__file__).resolve().parent.parent / "signoff" / "jialna.limits.toml"
VDD_RANGE = (1.62, 1.98)
TEMP_RANGE = (-40.0, 85.0)
PROCESSES = ("tt", "ss", "ff")


class InputError(Exception):
    pass


def corners(path=LIMITS):
    """The named corners of the limits file, by name."""
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read the corners of {path} ({error})") from error
    found = {corner["name"]: corner for corner in data.get("corner", [])}
    if not found:
        raise InputError(f"{path} names no corner")
    return found


def number(name, text, low, high, unit):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{name}={text} is not a number") from None
    if not low <= value <= high:
        raise InputError(f"{name}={text} is outside the specification's range of {low:g} to {high:g} {unit}")
    return value


def choose(corner, vdd_text="", temp_text="", named=None):
    """The named corner to run and the conditions moved from it.

    A process letter picks the named corner of that process whose
    temperature lies nearest TEMP (the cold one where TEMP is not given).
    Returns (name, vdd, temp, moved), where moved holds the conditions
    that differ from the named corner's own."""
    named = corners() if named is None else named
    vdd = number("VDD", vdd_text, *VDD_RANGE, "V") if vdd_text else None
    temp = number("TEMP", temp_text, *TEMP_RANGE, "C") if temp_text else None

    if corner in named:
        name = corner
    elif corner in PROCESSES:
        same = [entry for entry in named.values() if entry["process"] == corner]
        if not same:
            raise InputError(f"CORNER={corner}: the limits file has no corner of process {corner}")
        aim = TEMP_RANGE[0] if temp is None else temp
        name = min(same, key=lambda entry: (abs(entry["temp"] - aim), entry["temp"]))["name"]
    else:
        choices = ", ".join(list(PROCESSES) + [name for name in named if name not in PROCESSES])
        raise InputError(f"CORNER={corner or '(empty)'} is not a corner of jialna: use one of {choices}")

    entry = named[name]
    moved = {}
    if vdd is not None and abs(vdd - entry["vdd"]) > 1e-9:
        moved["vdd"] = vdd
    if temp is not None and abs(temp - entry["temp"]) > 1e-9:
        moved["temp"] = temp
    return name, moved.get("vdd", entry["vdd"]), moved.get("temp", entry["temp"]), moved


def count(name, text):
    if not text.isdigit() or int(text) < 1:
        raise InputError(f"{name}={text or '(empty)'} is not a positive whole number")
    return int(text)


def main(argv):
    try:
        if len(argv) == 5 and argv[1] == "corner":
            name, _, _, moved = choose(argv[2], argv[3], argv[4])
            words = ["--corner", name] + [f"--at {key}={value:g}" for key, value in moved.items()]
        elif len(argv) >= 4 and argv[1] == "count" and len(argv) % 2 == 0:
            pairs = list(zip(argv[2::2], argv[3::2]))
            words = [str(count(key, value)) for key, value in pairs]
        else:
            raise InputError("usage: python3 -m jialna.conditions corner CORNER VDD TEMP | count NAME VALUE ...")
    except InputError as error:
        print(error)
        return 1
    print(" ".join(["ok"] + words))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
