# ------------------------------------------------------------------
# sparam_post.py  Figures of the sparam bench's files
# ------------------------------------------------------------------
import numpy as np

from jialna import measure

# The bench's ports make no noise, so no source term is taken out.
SOURCE_OHM = measure.Z0_OHM


def figures(network, band, frequency, inoise):
    """Figures from the wide sweep (stability, input resonance), the band
    sweep (S21, S11, Re(Zin)) and the noise sweep."""
    measure.require_edges(band.f, measure.BAND_HZ, "band sweep")
    return {
        "s21_min_db": measure.s21_min_db(band),
        "s11_max_db": measure.s11_max_db(band),
        "k_min": measure.k_min(network),
        "delta_max": measure.delta_max(network),
        "nf_max_db": measure.nf_max_db(frequency, inoise, SOURCE_OHM, None),
        "resonance_ghz": measure.input_resonance_hz(network, measure.PORT_COUPLING_F) / 1e9,
        "rin_ohm": rin_ohm(band),
    }


def rin_ohm(band):
    return measure.input_resistance_ohm(band, measure.PORT_COUPLING_F, measure.MATCH_HZ, sampled=True)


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
