# ------------------------------------------------------------------
# model_fit.py  Model parameters from the block runs
# ------------------------------------------------------------------
# Reads the files that bench/model_blocks.sp writes and fits the
# equivalent circuits of jialna.model, code by code.
import pathlib
import re

import numpy as np
from scipy.optimize import least_squares

from jialna import measure, model
from jialna.measure import MeasurementError, read_matrix

# the block deck's source network for the input stage's noise runs
BLOCK_F = 1e-9
SOURCES = {1: (50.0, 0.0), 2: (25.0, 0.0), 3: (100.0, 0.0), 4: (50.0, 1e-12)}
# the inductor's port and the input stage's source carry 50 ohm in the AC runs
SHUNT_OHM = 50.0
STRAY_F = 1e-18
FIT_SPAN_HZ = (0.4e9, 3.0e9)


def _load(path):
    _, table = read_matrix(path)
    return path, table


def read_complex(path, columns):
    """A wrdata file of complex vectors: frequency, then real and imaginary
    parts of each vector."""
    path, table = _load(path)
    if table.shape[1] != 1 + 2 * columns:
        raise MeasurementError(f"{path}: expected {1 + 2 * columns} columns")
    return table[:, 0], table[:, 1::2] + 1j * table[:, 2::2]


def read_real(path):
    path, table = _load(path)
    if table.shape[1] != 2:
        raise MeasurementError(f"{path}: expected two columns")
    return table[:, 0], table[:, 1]


def printed_rows(log, tag, fields):
    rows = {}
    for line in log.splitlines():
        words = line.split()
        if words and words[0] == tag:
            if len(words) != fields + 2:
                raise MeasurementError(f"block run: unparsed line '{line}'")
            rows[int(words[1])] = [float(word) for word in words[2:]]
    if not rows:
        raise MeasurementError(f"block run: no '{tag}' lines")
    return rows


def printed_value(log, name):
    return measure.printed_value(log, name, "block run")


def _relative(residual, reference):
    scaled = residual / np.abs(reference)
    return np.concatenate([scaled.real, scaled.imag])


# ------------------------------------------------------------------
# Equivalent circuits
# ------------------------------------------------------------------

def fit_inductor(frequency, impedance):
    keep = (frequency >= FIT_SPAN_HZ[0]) & (frequency <= FIT_SPAN_HZ[1])
    scale = np.array([1e-9, 1.0, 1e-15, 1e3, 1e-12, 1.0])

    def build(p):
        return model.Inductor(*(p * scale))

    def residual(p):
        return _relative(build(p).impedance(frequency[keep]) - impedance[keep], impedance[keep])

    result = least_squares(residual, [50, 10, 50, 10, 3.7, 30],
                           bounds=([1, -500, 1, 0.1, 0.5, -500], [1000, 500, 1000, 1000, 50, 500]))
    return build(result.x), float(np.max(np.abs(residual(result.x))))


def fit_input_stage(frequency, admittance, gain, booster):
    keep = (frequency >= FIT_SPAN_HZ[0]) & (frequency <= FIT_SPAN_HZ[1])
    match = int(np.argmin(np.abs(frequency - model.MATCH_HZ)))

    def stage(p, q):
        return model.InputStage(p[0] * 1e-3, p[1] * 1e9, p[2] * 1e9, p[3] * 1e-15,
                                float(np.abs(booster[match])), q[0], q[1] * 1e9, q[2] * 1e9)

    def y_residual(p):
        return _relative(stage(p, [1, 1, 1]).admittance(frequency[keep]) - admittance[keep], admittance[keep])

    y_fit = least_squares(y_residual, [20, 3, 4, 100],
                          bounds=([1, 0.05, 0.05, -2000], [200, 100, 100, 5000]))

    def h_residual(q):
        return _relative(stage(y_fit.x, q).gain(frequency[keep]) - gain[keep], gain[keep])

    h_fit = least_squares(h_residual, [np.abs(gain[0]), 2, 8],
                          bounds=([0.1, 0.05, 0.05], [1000, 100, 100]))
    error = max(np.max(np.abs(y_residual(y_fit.x))), np.max(np.abs(h_residual(h_fit.x))))
    return stage(y_fit.x, h_fit.x), float(error)


def fit_chain(frequency, transfer):
    keep = (frequency >= FIT_SPAN_HZ[0]) & (frequency <= FIT_SPAN_HZ[1])

    def build(p):
        return model.GainChain(p[0], p[1] * 1e9, p[2] * 1e9, p[3] * 1e6)

    def residual(p):
        return _relative(build(p).transfer(frequency[keep]) - transfer[keep], transfer[keep])

    result = least_squares(residual, [np.abs(transfer[0]), 3, 10, 60],
                           bounds=([0.01, 0.05, 0.05, 1], [100, 100, 100, 1000]))
    return build(result.x), float(np.max(np.abs(residual(result.x))))


# ------------------------------------------------------------------
# Noise sources
# ------------------------------------------------------------------

def source_network(frequency, resistance, capacitance):
    """Admittance on the input stage's input in its noise runs."""
    omega = 2 * np.pi * frequency
    return 1 / (resistance + 1 / (1j * omega * BLOCK_F)) + 1j * omega * (capacitance + STRAY_F)


def two_port_noise(folder, code):
    """a, b, cr and ci of the input stage from four source admittances.

    The output noise of each run, divided by the gain from a current on the
    input node to the output, is the power of i + Y·v with Y the source's
    admittance: a + |Y|^2·b + 2·(G·cr + B·ci), linear in the four."""
    rows, powers = [], []
    for source, (resistance, capacitance) in SOURCES.items():
        frequency, ac = read_complex(folder / f"model_is_src{source}_ac_{code}.dat", 2)
        noise_frequency, output = read_real(folder / f"model_is_src{source}_noise_{code}.dat")
        if not np.allclose(noise_frequency, frequency):
            raise MeasurementError(f"{folder}: noise and AC grids differ at code {code}")
        y = source_network(frequency, resistance, capacitance)
        rows.append(np.stack([np.ones_like(frequency), np.abs(y) ** 2, 2 * y.real, 2 * y.imag], axis=1))
        powers.append(output ** 2 / np.abs(ac[:, 1]) ** 2)
    rows, powers = np.array(rows), np.array(powers)
    solved = np.array([np.linalg.solve(rows[:, k, :], powers[:, k]) for k in range(rows.shape[1])])
    return frequency, solved.T


def inductor_noise(folder, code):
    frequency, ac = read_complex(folder / f"model_ai_ac_{code}.dat", 1)
    noise_frequency, output = read_real(folder / f"model_ai_noise_{code}.dat")
    voltage = np.interp(noise_frequency, frequency, ac[:, 0].real) + 1j * np.interp(noise_frequency, frequency, ac[:, 0].imag)
    return noise_frequency, output ** 2 / np.abs(voltage) ** 2


# ------------------------------------------------------------------
# Whole set
# ------------------------------------------------------------------

def parameters(folder, log, corner, temp_c):
    folder = pathlib.Path(folder)
    inductor, stage = [], []
    inductor_error = stage_error = 0.0
    for code in range(model.CODES):
        frequency, port = read_complex(folder / f"model_ai_ac_{code}.dat", 1)
        impedance = 1 / (1 / port[:, 0] - 1 / SHUNT_OHM)
        block, error = fit_inductor(frequency, impedance)
        inductor.append(block)
        inductor_error = max(inductor_error, error)

        frequency, nodes = read_complex(folder / f"model_is_ac_{code}.dat", 3)
        admittance = 1 / nodes[:, 0] - source_network(frequency, SHUNT_OHM, 0.0)
        block, error = fit_input_stage(frequency, admittance, nodes[:, 1] / nodes[:, 0], -nodes[:, 2] / nodes[:, 0])
        stage.append(block)
        stage_error = max(stage_error, error)

    frequency, transfer = read_complex(folder / "model_gain_ac.dat", 1)
    chain, chain_error = fit_chain(frequency, transfer[:, 0])

    noise_codes = [0, 16, 31]
    grids = {name: [] for name in ("inductor", "a", "b", "cr", "ci")}
    for code in noise_codes:
        grid, current = inductor_noise(folder, code)
        grids["inductor"].append(current)
        stage_grid, (a, b, cr, ci) = two_port_noise(folder, code)
        if not np.allclose(stage_grid, grid):
            raise MeasurementError(f"{folder}: noise grids differ at code {code}")
        for name, values in zip(("a", "b", "cr", "ci"), (a, b, cr, ci)):
            grids[name].append(values)
    chain_grid, chain_voltage = read_real(folder / "model_gain_noise.dat")
    if not np.allclose(chain_grid, grid):
        raise MeasurementError(f"{folder}: the gain chain's noise grid differs")
    noise = model.Noise(grid, np.array(noise_codes, dtype=float),
                        *(np.array(grids[name]) for name in ("inductor", "a", "b", "cr", "ci")),
                        chain_voltage ** 2)

    steps = printed_rows(log, "replica", 2)
    codes = sorted(steps)
    replica = model.Replica(np.array(codes, dtype=float),
                            np.array([steps[code][0] for code in codes]),
                            np.array([steps[code][1] for code in codes]),
                            printed_value(log, "rref_ohm"))
    sink = printed_rows(log, "sink", 1)
    sink_codes = sorted(sink)
    return model.Parameters(corner, temp_c, inductor, stage, chain, noise, replica,
                            np.array(sink_codes, dtype=float), np.array([sink[code][0] for code in sink_codes]),
                            {"inductor": inductor_error, "input_stage": stage_error, "chain": chain_error})
