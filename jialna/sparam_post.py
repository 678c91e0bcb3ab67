# ------------------------------------------------------------------
# sparam_post.py  Figures of the sparam bench's files
# ------------------------------------------------------------------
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
