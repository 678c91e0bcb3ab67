# ------------------------------------------------------------------
# startup_post.py  Figures of the startup bench
# ------------------------------------------------------------------
import os
import pathlib
import sys

import numpy as np

from jialna import measure

TONE_HZ = measure.MATCH_HZ
ENABLE_S = 1000e-9
UNTRIMMED_START_S = 950e-9
TONE_START_S = 3.1e-6
TRIMMED_START_S = 3.11e-6
QUIET_LEAST_S = 100e-9
CODE_BITS = ["v(code4)", "v(code3)", "v(code2)", "v(code1)", "v(code0)"]
REF_VOLTAGE = "v(xdut.vref)"
REF_CURRENT = "@m.xdut.xreplica.xms2.msky130_fd_pr__pfet_01v8[id]"
COLUMNS = (["time", "v(src)", "i(vsense)", "v(emf)", "v(load)", "v(done)", "v(en)", "i(vsupply)"]
           + CODE_BITS + [REF_VOLTAGE, REF_CURRENT])
CODE_TOP = 31

# Trimmed Re(Zin) that R_ref asks for, against R_ref itself. The design
# puts 50.7 ohm at tt on an R_ref of 51.55 ohm, and the calibration makes
# Re(Zin) follow R_ref over the corners.
TARGET_TT_OHM = 50.7
R_REF_TT_OHM = 51.55
TEST_ON_FRACTION = 0.3
SETTLED_FRACTION = 0.02


def reference_ohm(table, start, stop):
    """R_ref from its own test current and voltage between start and stop,
    median over the samples where the test current is on and within 2% of
    its median, so the switching edges are left out."""
    time = table["time"]
    inside = (time >= start) & (time <= stop)
    current = np.abs(table[REF_CURRENT][inside])
    voltage = table[REF_VOLTAGE][inside]
    if current.size == 0 or current.max() <= 0:
        raise measure.MeasurementError("no test current reached R_ref during the calibration")
    on = current >= TEST_ON_FRACTION * current.max()
    level = np.median(current[on])
    settled = on & (np.abs(current - level) <= SETTLED_FRACTION * level)
    if np.count_nonzero(settled) < 3:
        raise measure.MeasurementError("the test current through R_ref never settled")
    return float(np.median(voltage[settled] / current[settled]))


def code_at(table, index, half):
    """The code that the logic drives at one sample, MSB first."""
    code = 0
    for name in CODE_BITS:
        code = 2 * code + int(table[name][index] > half)
    return code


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
    code = code_at(table, np.searchsorted(time, quiet_stop), half)

    supply = -table["i(vsupply)"]
    rin = measure.real_impedance_ohm(time, table["v(src)"], table["i(vsense)"], TONE_HZ, TRIMMED_START_S)
    rref = reference_ohm(table, enable, done)
    target = TARGET_TT_OHM * rref / R_REF_TT_OHM
    return {
        "gain_db": measure.gain_db(time, table["v(load)"], table["v(emf)"], TONE_HZ, TRIMMED_START_S),
        "rin_ohm": rin,
        "rin_untrimmed_ohm": measure.real_impedance_ohm(
            time, table["v(src)"], table["i(vsense)"], TONE_HZ, UNTRIMMED_START_S),
        "cal_time_us": (done - enable) * 1e6,
        "quiet_out_mvpp": measure.peak_to_peak(time, table["v(load)"], done, quiet_stop) * 1e3,
        "power_mw": vdd * measure.mean_over(time, supply, done, quiet_stop) * 1e3,
        "code": code,
        "code_margin": min(code, CODE_TOP - code),
        "rref_ohm": rref,
        "rin_target_ohm": target,
        "rin_error_pct": (rin / target - 1) * 100,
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
