# ------------------------------------------------------------------
# noise_table.py  Largest noise contributions by device, from runs
# ------------------------------------------------------------------
import pathlib
import sys

from jialna import measure, sparam_post

SHOWN = 8


def table(folder):
    """Shares of the output noise by device at 0.8 and 2.4 GHz for every
    corner folder of a sparam run, largest first."""
    rows = {}
    corners = sorted(path.parent.name for path in pathlib.Path(folder).glob("*/noise_devices.dat"))
    if not corners:
        raise measure.MeasurementError(f"{folder}: no corner folder holds noise_devices.dat")
    for corner in corners:
        path = pathlib.Path(folder) / corner / "noise_devices.dat"
        names = path.read_text().split("\n", 1)[0].split()
        frequency, shares = sparam_post.device_shares(measure.read_table(path, names))
        rows[corner] = (frequency, shares)
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m jialna.noise_table build/FOLDER/spec/sparam", file=sys.stderr)
        return 2
    try:
        rows = table(argv[1])
    except (OSError, measure.MeasurementError) as error:
        print(f"noise_table: {error}", file=sys.stderr)
        return 1
    for corner, (frequency, shares) in rows.items():
        ranked = sorted(shares.items(), key=lambda item: -max(item[1]))[:SHOWN]
        heads = "  ".join(f"{f / 1e9:.1f} GHz" for f in frequency)
        print(f"{corner}: share of output noise, {heads}")
        for device, values in ranked:
            print(f"  {device:32s}" + "".join(f"{v * 100:9.1f}" for v in values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
