# ------------------------------------------------------------------
# noise_table.py  Largest noise contributions by device, from runs
# ------------------------------------------------------------------
import pathlib
import sys

from jialna import measure, sparam_post

SHOWN = 8
CORE = "xcore."


def core_cards(netlist):
    """Instance cards of the subcircuit lna_core in a run's netlist, by
    instance name in lower case: Magic's extraction names each finger X1,
    X2, ... so its nets and model say which device of the schematic it is."""
    cards, inside, last = {}, False, None
    for line in pathlib.Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head.startswith("+"):
            if last is not None:
                cards[last] += [word for word in [head[1:]] + words[1:] if word]
            continue
        last = None
        if head == ".subckt":
            inside = len(words) > 1 and words[1] == "lna_core"
        elif head == ".ends":
            inside = False
        elif inside and head.startswith("x"):
            cards[head] = words[1:]
            last = head
    return cards


def device_group(card):
    """Label shared by the fingers of one drawn device: the kit model and
    its nets, drain and source in either order for a MOS."""
    pins = [word for word in card if "=" not in word]
    model = pins[-1].removeprefix("sky130_fd_pr__")
    nets = pins[:-1]
    if model.startswith(("nfet", "pfet")) and len(nets) == 4:
        drain, gate, source, _ = nets
        return f"{model} g={gate} d/s={','.join(sorted((drain, source)))}"
    return f"{model} {','.join(sorted(nets[:2]))}"


def group_core(shares, cards):
    """Sums the shares of the extracted core's fingers by drawn device; an
    instance under xcore that the netlist does not hold is an error."""
    grouped, count = {}, {}
    for device, values in shares.items():
        if device.startswith(CORE):
            name = device[len(CORE):].split(".")[0]
            if name not in cards:
                raise measure.MeasurementError(f"{device}: no such card in lna_core")
            device = "lna_core " + device_group(cards[name])
        grouped[device] = grouped.get(device, 0) + values
        count[device] = count.get(device, 0) + 1
    return {(f"{name} ({count[name]} fingers)" if count[name] > 1 else name): values
            for name, values in grouped.items()}


def table(folder):
    """Shares of the output noise by device at 0.8 and 2.4 GHz for every
    corner folder of a sparam run; the extracted core's fingers are summed
    by drawn device."""
    rows = {}
    corners = sorted(path.parent.name for path in pathlib.Path(folder).glob("*/noise_devices.dat"))
    if not corners:
        raise measure.MeasurementError(f"{folder}: no corner folder holds noise_devices.dat")
    for corner in corners:
        path = pathlib.Path(folder) / corner / "noise_devices.dat"
        names = path.read_text().split("\n", 1)[0].split()
        frequency, shares = sparam_post.device_shares(measure.read_table(path, names))
        if any(device.startswith(CORE) for device in shares):
            shares = group_core(shares, core_cards(path.parent / "cells.spice"))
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
            print(f"  {device:66s}" + "".join(f"{v * 100:9.1f}" for v in values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
