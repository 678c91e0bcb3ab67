# ------------------------------------------------------------------
# sparam_post.py  Figures of the sparam bench's files
# ------------------------------------------------------------------
import numpy as np

from jialna import measure

# The bench's ports make no noise, so no source term is taken out.
SOURCE_OHM = 50.0
# port 1's series coupling capacitor in bench/sparam_measure.sp
COUPLING_F = 47e-12
MATCH_HZ = 1.6e9


def figures(network, frequency, inoise):
    return {
        "s21_min_db": measure.s21_min_db(network),
        "s11_max_db": measure.s11_max_db(network),
        "k_min": measure.k_min(network),
        "delta_max": measure.delta_max(network),
        "nf_max_db": measure.nf_max_db(frequency, inoise, SOURCE_OHM, None),
        "resonance_ghz": measure.input_resonance_hz(network, COUPLING_F) / 1e9,
        "rin_ohm": measure.input_resistance_ohm(network, COUPLING_F, MATCH_HZ),
    }


def untrimmed_rin_ohm(network):
    return measure.input_resistance_ohm(network, COUPLING_F, MATCH_HZ)



def device_shares(table):
    """Share of the output noise power that each device instance gives, at
    each frequency of a .noise run with a summary at every point. ngspice
    names a generator's parts after it (its .id, .1overf, _thermal), so an
    entry whose name extends another one's is a part, and the whole
    generators of one kit instance (a MOS, a resistor's body and heads) are
    summed under its instance path."""
    names = [name for name in table if name.startswith("onoise") and name != "onoise_spectrum"]
    if not names:
        raise measure.MeasurementError("the device noise file holds no generator")
    known = set(names)
    wholes = [name for name in names
              if not any(name[:cut] in known for cut in range(len(name)) if name[cut] in "._")]
    total = table["onoise_spectrum"] ** 2
    shares = {}
    for name in wholes:
        path = name.split(".", 1)[1].removeprefix("m.")
        device = path.rpartition(".")[0] or path
        shares[device] = shares.get(device, 0) + table[name] ** 2 / total
    summed = sum(shares.values())
    if np.any(np.abs(summed - 1) > 0.02):
        raise measure.MeasurementError(
            f"the device noise adds up to {np.max(np.abs(summed - 1)) * 100:.1f}% off the total")
    return table["frequency"], shares
