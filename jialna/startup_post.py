# ------------------------------------------------------------------
# startup_post.py  Figures of the startup bench
# ------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

from jialna import measure

TONE_HZ = 1.6e9
ENABLE_S = 100e-9
UNTRIMMED_START_S = 50e-9
TONE_START_S = 2.2e-6
TRIMMED_START_S = 2.21e-6
QUIET_LEAST_S = 100e-9
CODE_BITS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
COLUMNS = ["time", "v(src)", "i(vsense)", "v(emf)", "v(load)", "v(done)", "v(en)", "i(vsupply)"] + CODE_BITS


def figures(table, vdd):
    time = table["time"]
    half = vdd / 2

    # enable and done
    enable = measure.first_crossing(time, table["v(en)"], half, after=ENABLE_S / 2)
    if enable is None:
        raise measure.MeasurementError("en never rises")
    done = measure.first_crossing(time, table["v(done)"], half, after=enable)
    if done is None:
        raise measure.MeasurementError("done never rises, so the calibration did not finish")
    quiet_stop = TONE_START_S - 1e-9
    if quiet_stop - done < QUIET_LEAST_S:
        raise measure.MeasurementError(
            f"done rose at {done * 1e6:.3f} us, leaving under {QUIET_LEAST_S * 1e9:.0f} ns of quiet window")
    if TRIMMED_START_S < done:
        raise measure.MeasurementError("the trimmed tone window starts before done")

    # chosen code, read at the end of the quiet window
    end = np.searchsorted(time, quiet_stop)
    code = 0
    for name in CODE_BITS:
        code = 2 * code + int(table[name][end] > half)

    supply = -table["i(vsupply)"]
    return {
        "gain_db": measure.gain_db(time, table["v(load)"], table["v(emf)"], TONE_HZ, TRIMMED_START_S),
        "rin_ohm": measure.real_impedance_ohm(time, table["v(src)"], table["i(vsense)"], TONE_HZ, TRIMMED_START_S),
        "rin_untrimmed_ohm": measure.real_impedance_ohm(
            time, table["v(src)"], table["i(vsense)"], TONE_HZ, UNTRIMMED_START_S),
        "cal_time_us": (done - enable) * 1e6,
        "quiet_out_mvpp": measure.peak_to_peak(time, table["v(load)"], done, quiet_stop) * 1e3,
        "power_mw": vdd * measure.mean_over(time, supply, done, quiet_stop) * 1e3,
        "code": code,
    }


def compute():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if "SIGNOFF_VDD" not in os.environ:
        raise measure.MeasurementError("SIGNOFF_VDD is not set, so the logic threshold is unknown")
    table = measure.read_table(folder / "startup.dat", COLUMNS)
    return figures(table, float(os.environ["SIGNOFF_VDD"]))


def main():
    return measure.print_figures("startup_post", compute)


if __name__ == "__main__":
    sys.exit(main())
