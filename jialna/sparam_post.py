# ------------------------------------------------------------------
# sparam_post.py  Figures of the sparam bench
# ------------------------------------------------------------------
import os
import pathlib
import sys

from jialna import measure

SOURCE_OHM = 50.0


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_c = float(os.environ["SIGNOFF_TEMP"]) if "SIGNOFF_TEMP" in os.environ else None
    try:
        if temp_c is None:
            raise measure.MeasurementError("SIGNOFF_TEMP is not set, so the noise run's temperature is unknown")
        network = measure.read_touchstone(folder / "sparam.s2p")
        frequency, inoise = measure.read_noise(folder / "noise.dat")
        figures = {
            "s21_min_db": measure.s21_min_db(network),
            "s11_max_db": measure.s11_max_db(network),
            "k_min": measure.k_min(network),
            "delta_max": measure.delta_max(network),
            "nf_max_db": measure.nf_max_db(frequency, inoise, SOURCE_OHM, temp_c),
        }
    except measure.MeasurementError as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
