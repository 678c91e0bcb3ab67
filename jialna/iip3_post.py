# ------------------------------------------------------------------
# iip3_post.py  Two-tone intercept of the iip3 bench
# ------------------------------------------------------------------
import math
import os
import pathlib
import sys

from jialna import measure

TONES_HZ = (1.58e9, 1.62e9)
BACKOFFS_DB = (50, 46, 42, 38, 34, 30)
START_S = 50e-9
STOP_S = 100e-9
LOAD_OHM = 50.0
LEVEL_TOLERANCE_DB = 0.05
COLUMNS = ["time", "v(emf)", "v(core_out)", "v(load)"]
TABLE = "levels.txt"


def load_dbm(dbv):
    """Peak amplitude in dBV as power into the load in dBm."""
    return dbv - 10 * math.log10(2 * LOAD_OHM * 1e-3)


def sweep(folder):
    """TwoTone levels at rf_out and at core_out for every run of the sweep."""
    at_load, at_core = [], []
    for backoff in BACKOFFS_DB:
        path = folder / f"iip3_{backoff}.dat"
        table = measure.read_table(path, COLUMNS)
        load = measure.two_tone_levels(table["time"], table["v(emf)"], table["v(load)"], TONES_HZ, START_S, STOP_S)
        if abs(load.available_dbm + backoff) > LEVEL_TOLERANCE_DB:
            raise measure.MeasurementError(f"{path}: the tones are {load.available_dbm:.3f} dBm, "
                                           f"not {-backoff} dBm")
        at_load.append(load)
        at_core.append(measure.two_tone_levels(table["time"], table["v(emf)"], table["v(core_out)"],
                                               TONES_HZ, START_S, STOP_S))
    return at_load, at_core


def level_table(at_load, at_core):
    low, high = sorted(TONES_HZ)
    spacing = high - low
    head = (f"{'tone':>8} {'rf_out, dBm into 50 ohm':^39} {'core_out, dBV':^39}\n"
            f"{'dBm':>8}" + 2 * (f" {low / 1e9:9.3f} {(low - spacing) / 1e9:9.3f}"
                                 f" {high / 1e9:9.3f} {(high + spacing) / 1e9:9.3f}") + "  GHz\n")
    rows = []
    for load, core in zip(at_load, at_core):
        values = [load_dbm(value) for value in load.lower + load.upper] + list(core.lower + core.upper)
        rows.append(f"{load.available_dbm:8.2f}" + "".join(f" {value:9.2f}" for value in values))
    return head + "\n".join(rows) + "\n"


def figures(folder):
    folder = pathlib.Path(folder)
    at_load, at_core = sweep(folder)
    (folder / TABLE).write_text(level_table(at_load, at_core))
    load, _ = measure.iip3(at_load)
    core, _ = measure.iip3(at_core)
    return {
        "iip3_dbm":                    load.input_dbm,
        "oip3_dbm":                    load_dbm(load.output_db),
        "iip3_fundamental_slope":      load.fundamental_slope,
        "iip3_product_slope":          load.product_slope,
        "iip3_fit_low_dbm":            load.first_dbm,
        "iip3_fit_high_dbm":           load.last_dbm,
        "iip3_core_dbm":               core.input_dbm,
        "iip3_core_fundamental_slope": core.fundamental_slope,
        "iip3_core_product_slope":     core.product_slope,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    return measure.print_figures("iip3_post", lambda: figures(folder))


if __name__ == "__main__":
    sys.exit(main())
