# ------------------------------------------------------------------
# startup_ramp_run.py  Calibration after power-up against a settled start
# ------------------------------------------------------------------
# The logic's co-simulation cannot start a second analysis in the same
# ngspice session, so the power-up and the settled start are two runs of
# one deck under the same header, and so the same mismatch draw.
import os
import re
import sys
from typing import NamedTuple

import numpy as np

from jialna import measure, sparam_run, startup_post

DECK = sparam_run.ROOT / "bench" / "startup_ramp.sp"
BIAS_NODE = "v(xdut.i_cg)"
COLUMNS = ["time", "v(done)", "v(en)"] + startup_post.CODE_BITS + [BIAS_NODE]
DONE_LEAST_S = 50e-9
SPICE_TIME = re.compile(r"^\d+(\.\d*)?(e-?\d+)?[un]?$")


class Calibration(NamedTuple):
    code: int
    enable_s: float
    bias_at_enable_v: float


def calibrations(table, vdd, what):
    """One calibration for every rising edge of en: the code that its
    search ends on, read where en falls again or the run ends, and the
    input stage's bias node at the edge."""
    time = table["time"]
    half = vdd / 2
    enable = table["v(en)"]
    found = []
    start = measure.first_crossing(time, enable, half)
    if start is None:
        raise measure.MeasurementError(f"{what}: en never rises")
    while start is not None:
        number = len(found) + 1
        stop = measure.first_crossing(time, enable, half, after=start, rising=False)
        end = time[-1] if stop is None else stop
        done = measure.first_crossing(time, table["v(done)"], half, after=start)
        if done is None or done > end:
            raise measure.MeasurementError(f"{what}: done never rises after en edge {number}, "
                                           "so the calibration did not finish")
        if end - done < DONE_LEAST_S:
            raise measure.MeasurementError(
                f"{what}: en edge {number} leaves under {DONE_LEAST_S * 1e9:.0f} ns after done")
        code = startup_post.code_at(table, np.searchsorted(time, end - DONE_LEAST_S / 2), half)
        found.append(Calibration(code, start, float(np.interp(start, time, table[BIAS_NODE]))))
        start = None if stop is None else measure.first_crossing(time, enable, half, after=stop)
    return found


def figures(ramp, settled, vdd):
    """The search after power-up against the same die on a settled supply.
    The settled die is calibrated twice and judged by the second search,
    since the first starts from the operating point's idle replica."""
    after_ramp = calibrations(ramp, vdd, "ramped supply")
    from_settled = calibrations(settled, vdd, "settled supply")
    if len(after_ramp) != 1 or len(from_settled) != 2:
        raise measure.MeasurementError(
            f"en rises {len(after_ramp)} times after the ramp and {len(from_settled)} times on the settled "
            "supply, against 1 and 2")
    if abs(after_ramp[0].enable_s - from_settled[0].enable_s) > 2e-9:
        raise measure.MeasurementError("en rises at different times in the two runs")
    return {
        "code": after_ramp[0].code,
        "code_settled": from_settled[1].code,
        "code_settled_first": from_settled[0].code,
        "code_shift": abs(after_ramp[0].code - from_settled[1].code),
        "icg_at_en_v": after_ramp[0].bias_at_enable_v,
        "icg_settled_v": from_settled[0].bias_at_enable_v,
    }


def power_wait():
    """Wait from the end of the ramp to en, which the row power_up_code
    sets, or --at en_wait=... of signoff sim."""
    if "SIGNOFF_EN_WAIT" not in os.environ:
        raise sparam_run.RunError("en_wait is not set; the row power_up_code or --at en_wait=3u sets it")
    wait = os.environ["SIGNOFF_EN_WAIT"]
    if not SPICE_TIME.match(wait):
        raise sparam_run.RunError(f"en_wait={wait} is not a time such as 3u or 800n")
    return wait


def compute():
    wait = power_wait()
    vdd = float(sparam_run.environment("SIGNOFF_VDD"))
    folder = sparam_run.run_folder()
    cells = f".include {sparam_run.standard_cells(folder)}"
    tables = {}
    for name, ramp in (("ramp", 1), ("settled", 0)):
        run = folder / name
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text(sparam_run.SPICEINIT)
        extra = [cells, f".param ramp={ramp} power_wait={wait}"]
        sparam_run.ngspice(sparam_run.expand(DECK, run, extra), run, "power_up")
        tables[name] = measure.read_table(run / "power_up.dat", COLUMNS)
    return figures(tables["ramp"], tables["settled"], vdd)


def main():
    return measure.print_figures("startup_ramp_run", compute)


if __name__ == "__main__":
    sys.exit(main())
