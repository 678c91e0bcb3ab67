# ------------------------------------------------------------------
# report.py  One-line summary of a make sim, cal, iip3 or extract run
# ------------------------------------------------------------------
import pathlib
import re
import sys

from jialna import conditions

RESULT = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>\w+=.*)$")
CODE_BITS = 5
CORE = "lna_core"

# How each bench measures Re(Zin) at 1.6 GHz
METHODS = {
    "sparam": "from S11 (sparam bench)",
    "startup": "from a 1.6 GHz tone (startup bench)",
}


def figures_of(text, bench):
    """The figures of the one run of bench that signoff sim printed."""
    found = []
    for line in text.splitlines():
        match = RESULT.match(line.strip())
        if match and match.group("bench") == bench and "mismatch" not in match.group("where"):
            values = {}
            for item in match.group("figures").split(", "):
                name, _, value = item.partition("=")
                try:
                    values[name] = float(value)
                except ValueError as error:
                    raise ValueError(f"{bench}: figure {name} reads {value!r}, not a number") from error
            found.append((match.group("where"), values))
    if len(found) != 1:
        raise ValueError(f"{bench}: {len(found)} result lines where one was expected, so the simulation failed")
    return found[0]


def condition(where, named=None):
    """Corner name, supply and temperature of a result line's
    "ss_cold" or "ff_cold temp=85.0 vdd=1.7"."""
    named = conditions.corners() if named is None else named
    name, *moved = where.split()
    if name not in named:
        raise ValueError(f"the run's corner {name} is not in the limits file")
    values = {"vdd": float(named[name]["vdd"]), "temp": float(named[name]["temp"])}
    for item in moved:
        key, _, value = item.partition("=")
        if key not in values:
            raise ValueError(f"the run's condition {item} is not a supply or temperature")
        try:
            values[key] = float(value)
        except ValueError as error:
            raise ValueError(f"the run's condition {item} is not a number") from error
    return name, values["vdd"], values["temp"]


def core_source(folder):
    """'extracted core' or 'schematic core', from the netlists that
    signoff sim wrote for the run."""
    netlists = pathlib.Path(folder) / "netlists"
    extracted = (netlists / f"{CORE}.spice").is_file()
    schematic = (netlists / f"{CORE}.schematic.spice").is_file()
    if extracted == schematic:
        raise ValueError(f"{netlists}: cannot tell whether {CORE} ran extracted or from its schematic")
    return "extracted core" if extracted else "schematic core"


def needed(bench, values, names):
    for name in names:
        if name not in values:
            raise ValueError(f"{bench}: no figure {name}, so the simulation failed")


def intercept(values):
    """The two-tone bench's intercepts, at rf_out and at the gain stage's
    output, with the slopes of the lines fitted."""
    needed("iip3", values, ("iip3_dbm", "iip3_fundamental_slope", "iip3_product_slope", "iip3_fit_low_dbm",
                            "iip3_fit_high_dbm", "iip3_core_dbm"))
    return (f"IIP3 {values['iip3_dbm']:.1f} dBm at rf_out from lines of slope "
            f"{values['iip3_fundamental_slope']:.2f} and {values['iip3_product_slope']:.2f} fitted from "
            f"{values['iip3_fit_low_dbm']:g} to {values['iip3_fit_high_dbm']:g} dBm a tone, "
            f"{values['iip3_core_dbm']:.1f} dBm at the gain stage's output")


def summary(target, text, bench, source, named=None):
    where, values = figures_of(text, bench)
    needed(bench, values, ("code",))
    code = int(round(values["code"]))
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"{bench}: code {code} is outside 0 to {2 ** CODE_BITS - 1}")
    corner, vdd, temp = condition(where, named)
    head = f"{target} {corner}, {vdd:g} V, {temp:g} C, {source}: code {code:0{CODE_BITS}b} ({code}), "
    if bench == "iip3":
        return head + intercept(values)
    needed(bench, values, ("rin_untrimmed_ohm", "rin_ohm"))
    line = (head + f"Re(Zin) at 1.6 GHz {METHODS.get(bench, f'({bench} bench)')} "
            f"{values['rin_untrimmed_ohm']:.1f} ohm before trim (code 10000), {values['rin_ohm']:.1f} ohm after")
    extras = []
    if "s21_min_db" in values and "s11_max_db" in values and "nf_max_db" in values:
        extras.append(f"S21 {values['s21_min_db']:.1f} dB, S11 {values['s11_max_db']:.1f} dB and "
                      f"NF {values['nf_max_db']:.2f} dB at their worst over 0.8 to 2.4 GHz")
    if "k_min" in values:
        extras.append(f"K at least {values['k_min']:.3g}")
    if "gain_db" in values:
        extras.append(f"gain {values['gain_db']:.1f} dB")
    if "cal_time_us" in values:
        extras.append(f"done {values['cal_time_us']:.2f} us after en")
    return "; ".join([line] + extras)


def main(argv):
    if len(argv) != 5:
        print("usage: python3 -m jialna.report TARGET BENCH LOG RUN_FOLDER", file=sys.stderr)
        return 2
    target, bench, log, folder = argv[1:]
    try:
        text = pathlib.Path(log).read_text()
        print(summary(target, text, bench, core_source(folder)))
    except (OSError, ValueError, conditions.InputError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
