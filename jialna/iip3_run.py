# ------------------------------------------------------------------
# iip3_run.py  Calibrate, then the two-tone sweep at that code
# ------------------------------------------------------------------
# The calibration deck is the sparam bench's own, so both benches
# measure at the same calibrated code.
import pathlib
import sys

from jialna import iip3_post, measure
from jialna.sparam_run import RunError, code_bits, environment, expand, ngspice, printed, standard_cells

ROOT = pathlib.Path.cwd()
CAL_DECK = ROOT / "bench" / "sparam_cal.sp"
SWEEP_DECK = ROOT / "bench" / "iip3.sp"
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def main():
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(SPICEINIT)
        cells = f".include {standard_cells(folder)}"

        calibration = ngspice(expand(CAL_DECK, folder, [cells]), folder, "calibration")
        if printed(calibration, "done") != 1:
            raise RunError("done never rose in the calibration run, so no code was chosen")
        code = int(printed(calibration, "code"))
        ngspice(expand(SWEEP_DECK, folder, [f".param {code_bits(code)}"]), folder, "sweep")
        figures = iip3_post.figures(folder)
    except (RunError, measure.MeasurementError) as error:
        print(f"iip3_run: {error}", file=sys.stderr)
        return 1
    figures["code"] = code
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
