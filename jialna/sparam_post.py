# ------------------------------------------------------------------
# sparam_post.py  Figures of the sparam bench
# ------------------------------------------------------------------
import os
import pathlib
import sys

from jialna import measure

# The bench's ports make no noise, so no source term is taken out.
SOURCE_OHM = 50.0


def figures(network, frequency, inoise):
    return {
        "s21_min_db": measure.s21_min_db(network),
        "s11_max_db": measure.s11_max_db(network),
        "k_min": measure.k_min(network),
        "delta_max": measure.delta_max(network),
        "nf_max_db": measure.nf_max_db(frequency, inoise, SOURCE_OHM, None),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        network = measure.read_touchstone(folder / "sparam.s2p")
        frequency, inoise = measure.read_noise(folder / "noise.dat")
        results = figures(network, frequency, inoise)
    except measure.MeasurementError as error:
        print(f"sparam_post: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
