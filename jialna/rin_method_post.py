# ------------------------------------------------------------------
# rin_method_post.py  Re(Zin) methods against a known network
# ------------------------------------------------------------------
import os
import pathlib
import sys

from jialna import measure, sparam_post, startup_post


def truth_ohm(path, at_hz):
    """Re of the voltage that a 1 A AC drive raises on the network, at at_hz."""
    table = measure.read_table(path, ["frequency", "truth"])
    return float(table["truth"][measure.sample_index(table["frequency"], at_hz, str(path))])


def figures(table, band, truth):
    time, voltage, current = table["time"], table["v(src)"], table["i(vsense)"]
    trimmed = measure.real_impedance_ohm(time, voltage, current, startup_post.TONE_HZ,
                                         startup_post.TRIMMED_START_S)
    untrimmed = measure.real_impedance_ohm(time, voltage, current, startup_post.TONE_HZ,
                                           startup_post.UNTRIMMED_START_S)
    sparam = sparam_post.rin_ohm(band)
    return {
        "truth_ohm": truth,
        "startup_error_ohm": trimmed - truth,
        "startup_untrimmed_error_ohm": untrimmed - truth,
        "sparam_error_ohm": sparam - truth,
    }


def compute():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    table = measure.read_table(folder / "rin_method.dat", ["time", "v(src)", "i(vsense)"])
    band = measure.read_touchstone(folder / "band.s2p")
    return figures(table, band, truth_ohm(folder / "truth.dat", measure.MATCH_HZ))


def main():
    return measure.print_figures("rin_method_post", compute)


if __name__ == "__main__":
    sys.exit(main())
