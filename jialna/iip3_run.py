# ------------------------------------------------------------------
# iip3_run.py  Calibrate, then the two-tone sweep at that code
# ------------------------------------------------------------------
# The calibration deck is the sparam bench's own, so both benches
# measure at the same calibrated code.
import pathlib
import sys

from jialna import iip3_post, measure
from jialna.sparam_run import calibrate, code_bits, expand, ngspice, run_folder

SWEEP_DECK = pathlib.Path.cwd() / "bench" / "iip3.sp"


def compute():
    folder = run_folder()
    code = calibrate(folder)
    ngspice(expand(SWEEP_DECK, folder, [f".param {code_bits(code)}"]), folder, "sweep")
    figures = iip3_post.figures(folder)
    figures["code"] = code
    return figures


def main():
    return measure.print_figures("iip3_run", compute)


if __name__ == "__main__":
    sys.exit(main())
