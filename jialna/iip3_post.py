# ------------------------------------------------------------------
# iip3_post.py  Two-tone intercept of the iip3 bench
# ------------------------------------------------------------------
import os
import pathlib
import sys

from jialna import measure

LOW_HZ = 1.595e9
HIGH_HZ = 1.605e9
START_S = 30e-9
STOP_S = 230e-9


def compute():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "iip3.dat", ["time", "v(emf)", "v(load)"])
    return {"iip3_dbm": measure.iip3_dbm(table["time"], table["v(emf)"], table["v(load)"],
                                         LOW_HZ, HIGH_HZ, START_S, STOP_S)}


def main():
    return measure.print_figures("iip3_post", compute)


if __name__ == "__main__":
    sys.exit(main())
