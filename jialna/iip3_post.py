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


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        table = measure.read_table(folder / "iip3.dat", ["time", "v(emf)", "v(load)"])
        value = measure.iip3_dbm(table["time"], table["v(emf)"], table["v(load)"],
                                 LOW_HZ, HIGH_HZ, START_S, STOP_S)
    except measure.MeasurementError as error:
        print(f"iip3_post: {error}", file=sys.stderr)
        return 1
    print(f"iip3_dbm = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
