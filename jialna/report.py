# ------------------------------------------------------------------
# report.py  One-line summary of a make sim or make cal run
# ------------------------------------------------------------------
import re
import sys

RESULT = re.compile(r"^(?P<bench>\w+) (?P<where>[^:]+): (?P<figures>\w+=.*)$")
CODE_BITS = 5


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


def summary(text, bench):
    where, values = figures_of(text, bench)
    for name in ("code", "rin_untrimmed_ohm", "rin_ohm"):
        if name not in values:
            raise ValueError(f"{bench}: no figure {name}, so the simulation failed")
    code = int(round(values["code"]))
    if not 0 <= code < 2 ** CODE_BITS:
        raise ValueError(f"{bench}: code {code} is outside 0 to {2 ** CODE_BITS - 1}")
    return (f"{bench} {where}: code {code:0{CODE_BITS}b} ({code}), "
            f"Re(Zin) at 1.6 GHz {values['rin_untrimmed_ohm']:.1f} ohm before trim (code 10000), "
            f"{values['rin_ohm']:.1f} ohm after")


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m jialna.report BENCH LOG", file=sys.stderr)
        return 2
    try:
        with open(argv[2]) as log:
            print(summary(log.read(), argv[1]))
    except (OSError, ValueError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
