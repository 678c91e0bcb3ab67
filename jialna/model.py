# ------------------------------------------------------------------
# model.py  Match, gain and noise of jialna against code
# ------------------------------------------------------------------
# Equivalent circuits fitted to block runs at one corner (jialna.model_fit)
# give Yin, S11, S21 and the noise factor at any code. The source is 50 ohm
# behind the port's 47 pF, with the 300 fF pad on the input node, as in
# bench/sparam_measure.sp.
import dataclasses
import json
import math
import pathlib

import numpy as np

from jialna.measure import BOLTZMANN, MATCH_HZ, PAD_F, PORT_COUPLING_F, T0_KELVIN, Z0_OHM, db
CODES = 32
FORMAT = "jialna model parameters 1"


def two_poles(frequency, pole1_hz, pole2_hz):
    """Denominator of a response with two real poles."""
    return (1 + 1j * frequency / pole1_hz) * (1 + 1j * frequency / pole2_hz)


class ParameterError(Exception):
    pass


# ------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------

@dataclasses.dataclass
class Inductor:
    """Gyrator-C active inductor behind its coupling capacitor.

    The gyrator is L with its series loss rs, in parallel with its port
    capacitance cp and parallel loss rp, after A gm-boosted common-gate
    current-reused UWB LNA with active-inductor input matching, section II.B
    (equivalent circuit of the gyrator-C inductor). cc and rc are the
    coupling capacitor and the series part of the phase advance.
    """
    l_h: float
    rs_ohm: float
    cp_f: float
    rp_ohm: float
    cc_f: float
    rc_ohm: float

    def impedance(self, frequency):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        gyrator = 1 / (1 / (self.rs_ohm + 1j * omega * self.l_h) + 1j * omega * self.cp_f + 1 / self.rp_ohm)
        return self.rc_ohm + 1 / (1j * omega * self.cc_f) + gyrator

    def quality(self, frequency):
        return 2 * np.pi * frequency * self.l_h / self.rs_ohm


@dataclasses.dataclass
class InputStage:
    """Boosted common-gate stage seen from the input node, loaded by the gain stage.

    The booster drives the CG gate with -A times the input, so the input
    conductance is (1+A)·gm (A gm-boosted common-gate current-reused UWB LNA,
    section II.A). boosted_s is that conductance at low frequency, and the
    booster loop's zero and pole move it across the band. h0 and the two
    poles are the voltage gain from the input node to the CG drain.
    """
    boosted_s: float
    zero_hz: float
    pole_hz: float
    cin_f: float
    booster_gain: float
    h0: float
    pole1_hz: float
    pole2_hz: float

    def admittance(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        boosted = self.boosted_s * (1 + 1j * frequency / self.zero_hz) / (1 + 1j * frequency / self.pole_hz)
        return boosted + 1j * 2 * np.pi * frequency * self.cin_f

    def gain(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        return self.h0 / two_poles(frequency, self.pole1_hz, self.pole2_hz)

    @property
    def gm_s(self):
        return self.boosted_s / (1 + self.booster_gain)


@dataclasses.dataclass
class GainChain:
    """Gain stage and buffer into the 50 ohm port through 47 pF: an inverting
    gain with two poles and the output coupling's high-pass corner."""
    gain: float
    pole1_hz: float
    pole2_hz: float
    highpass_hz: float

    def transfer(self, frequency):
        frequency = np.asarray(frequency, dtype=float)
        highpass = (1j * frequency / self.highpass_hz) / (1 + 1j * frequency / self.highpass_hz)
        return -self.gain * highpass / two_poles(frequency, self.pole1_hz, self.pole2_hz)


@dataclasses.dataclass
class Noise:
    """Noise sources on the band's grid at a few codes.

    inductor: short-circuit noise current of the inductor (A^2/Hz).
    a, b, cr, ci: the input stage as a noiseless two-port behind a noise
    current i and a noise voltage v, with a = |i|^2, b = |v|^2 and
    cr + j·ci = i·conj(v). chain: input-referred noise voltage of the gain
    chain (V^2/Hz).
    """
    frequency_hz: np.ndarray
    codes: np.ndarray
    inductor: np.ndarray
    a: np.ndarray
    b: np.ndarray
    cr: np.ndarray
    ci: np.ndarray
    chain: np.ndarray

    def at_code(self, name, code):
        table = getattr(self, name)
        return np.array([np.interp(code, self.codes, table[:, k]) for k in range(table.shape[1])])


@dataclasses.dataclass
class Replica:
    """Settled test steps of the replica and of R_ref at a few codes, and R_ref."""
    codes: np.ndarray
    step_replica_v: np.ndarray
    step_reference_v: np.ndarray
    rref_ohm: float

    def steps(self, code):
        return (float(np.interp(code, self.codes, self.step_replica_v)),
                float(np.interp(code, self.codes, self.step_reference_v)))


@dataclasses.dataclass
class Parameters:
    corner: str
    temp_c: float
    inductor: list
    input_stage: list
    chain: GainChain
    noise: Noise
    replica: Replica
    sink_codes: np.ndarray
    sink_current_a: np.ndarray
    fit_error: dict


# ------------------------------------------------------------------
# Match and gain
# ------------------------------------------------------------------

def source_admittance(frequency):
    """50 ohm behind the port's coupling capacitor."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return 1 / (Z0_OHM + 1 / (1j * omega * PORT_COUPLING_F))


def node_admittance(parameters, code, frequency):
    """Pad, inductor and input stage in parallel on the input node (A gm-boosted
    common-gate current-reused UWB LNA, section III.A.1)."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    return (1j * omega * PAD_F
            + 1 / parameters.inductor[code].impedance(frequency)
            + parameters.input_stage[code].admittance(frequency))


def input_impedance(parameters, code, frequency):
    """Zin behind the port's coupling capacitor, as the Re(Zin) row reads it."""
    return 1 / node_admittance(parameters, code, frequency)


def rin_ohm(parameters, code, frequency=MATCH_HZ):
    return float(np.real(input_impedance(parameters, code, frequency)))


def s11(parameters, code, frequency):
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    z = 1 / (1j * omega * PORT_COUPLING_F) + input_impedance(parameters, code, frequency)
    return (z - Z0_OHM) / (z + Z0_OHM)


def s21(parameters, code, frequency):
    """2·V(port 2)/V(source): the source's current divides into the node,
    and the input stage and the gain chain carry the node voltage out."""
    source = source_admittance(frequency)
    node = source / (source + node_admittance(parameters, code, frequency))
    return 2 * node * parameters.input_stage[code].gain(frequency) * parameters.chain.transfer(frequency)


# ------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------

def noise_factor(parameters, code):
    """Noise factor against a 290 K source on the noise grid.

    Every source is an equivalent current on the input node, except the
    gain chain's voltage at the CG drain, which is referred back through
    the input stage's gain and the node's admittance. The input stage's
    current depends on the admittance that it sees: source, pad and
    inductor.
    """
    noise = parameters.noise
    frequency = noise.frequency_hz
    omega = 2 * np.pi * frequency
    source = source_admittance(frequency)
    seen = source + 1j * omega * PAD_F + 1 / parameters.inductor[code].impedance(frequency)
    node = seen + parameters.input_stage[code].admittance(frequency)

    stage = (noise.at_code("a", code) + np.abs(seen) ** 2 * noise.at_code("b", code)
             + 2 * (seen.real * noise.at_code("cr", code) + seen.imag * noise.at_code("ci", code)))
    chain = noise.chain * np.abs(node / parameters.input_stage[code].gain(frequency)) ** 2
    added = noise.at_code("inductor", code) + stage + chain
    return 1 + added / (4 * BOLTZMANN * T0_KELVIN * source.real)


def noise_figure_db(parameters, code):
    return 10 * np.log10(noise_factor(parameters, code))


# ------------------------------------------------------------------
# Calibration search
# ------------------------------------------------------------------

def comparator_input_v(parameters, code, replica_error=0.0):
    """Replica step less the reference step at a code. A replica whose
    conductance is high by replica_error (relative) gives a smaller step."""
    step_replica, step_reference = parameters.replica.steps(code)
    return step_replica / (1 + replica_error) - step_reference


def search(parameters, replica_error=0.0, offset_v=0.0, noise_v=None):
    """Successive approximation as in logic/jialna_cal.sv: each bit is tried
    high and kept where the comparator finds the replica's step the larger,
    so the search ends on the code whose replica conductance meets R_ref's.
    noise_v is one decision-noise draw a bit, MSB first."""
    code = 0
    for index, bit in enumerate(range(4, -1, -1)):
        trial = code | (1 << bit)
        decision = comparator_input_v(parameters, trial, replica_error) + offset_v
        if noise_v is not None:
            decision += noise_v[index]
        if decision > 0:
            code = trial
    return code


def lsb_v(parameters, code=16):
    """Change of the comparator's input for one code at code."""
    return abs(comparator_input_v(parameters, code + 1) - comparator_input_v(parameters, code))


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

def _vector(data, key, length=None, where="parameters"):
    if key not in data:
        raise ParameterError(f"{where}: {key} is missing")
    try:
        values = np.asarray(data[key], dtype=float)
    except (TypeError, ValueError) as error:
        raise ParameterError(f"{where}: {key} is not numeric ({error})") from error
    if length is not None and values.shape[:1] != (length,):
        raise ParameterError(f"{where}: {key} has {values.shape[:1]} entries, expected {length}")
    if not np.all(np.isfinite(values)):
        raise ParameterError(f"{where}: {key} holds a value that is not finite")
    return values


def _block(cls, data, where):
    names = [field.name for field in dataclasses.fields(cls)]
    missing = [name for name in names if name not in data]
    if missing:
        raise ParameterError(f"{where}: {', '.join(missing)} missing")
    values = {}
    for name in names:
        value = data[name]
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ParameterError(f"{where}: {name} is not a finite number")
        values[name] = float(value)
    return cls(**values)


def to_dict(parameters):
    noise = parameters.noise
    return {
        "format": FORMAT,
        "corner": parameters.corner,
        "temp_c": parameters.temp_c,
        "inductor": [dataclasses.asdict(block) for block in parameters.inductor],
        "input_stage": [dataclasses.asdict(block) for block in parameters.input_stage],
        "chain": dataclasses.asdict(parameters.chain),
        "noise": {name: np.asarray(getattr(noise, name)).tolist()
                  for name in ("frequency_hz", "codes", "inductor", "a", "b", "cr", "ci", "chain")},
        "replica": {"codes": parameters.replica.codes.tolist(),
                    "step_replica_v": parameters.replica.step_replica_v.tolist(),
                    "step_reference_v": parameters.replica.step_reference_v.tolist(),
                    "rref_ohm": parameters.replica.rref_ohm},
        "sink": {"codes": parameters.sink_codes.tolist(), "current_a": parameters.sink_current_a.tolist()},
        "fit_error": parameters.fit_error,
    }


def save(parameters, path):
    pathlib.Path(path).write_text(json.dumps(to_dict(parameters), indent=1) + "\n")


def load(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such parameter file")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: not a parameter file ({error})") from error
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise ParameterError(f"{path}: not a parameter file of format '{FORMAT}'")
    try:
        return from_dict(data, str(path))
    except (KeyError, TypeError, AttributeError) as error:
        raise ParameterError(f"{path}: malformed ({error!r})") from error


def from_dict(data, where="parameters"):
    for key in ("corner", "temp_c", "inductor", "input_stage", "chain", "noise", "replica", "sink"):
        if key not in data:
            raise ParameterError(f"{where}: {key} is missing")
    for key in ("inductor", "input_stage"):
        if not isinstance(data[key], list) or len(data[key]) != CODES:
            raise ParameterError(f"{where}: {key} must list {CODES} codes")
    inductor = [_block(Inductor, block, f"{where}: inductor[{code}]") for code, block in enumerate(data["inductor"])]
    stage = [_block(InputStage, block, f"{where}: input_stage[{code}]") for code, block in enumerate(data["input_stage"])]
    chain = _block(GainChain, data["chain"], f"{where}: chain")

    table = data["noise"]
    frequency = _vector(table, "frequency_hz", where=f"{where}: noise")
    codes = _vector(table, "codes", where=f"{where}: noise")
    grid = {}
    for name in ("inductor", "a", "b", "cr", "ci"):
        grid[name] = _vector(table, name, len(codes), f"{where}: noise")
        if grid[name].shape != (len(codes), len(frequency)):
            raise ParameterError(f"{where}: noise {name} must be codes x frequencies")
    chain_noise = _vector(table, "chain", len(frequency), f"{where}: noise")
    for name in ("inductor", "a", "b"):
        if np.any(grid[name] < 0):
            raise ParameterError(f"{where}: noise {name} holds a negative power")
    noise = Noise(frequency, codes, grid["inductor"], grid["a"], grid["b"], grid["cr"], grid["ci"], chain_noise)

    replica_data = data["replica"]
    replica_codes = _vector(replica_data, "codes", where=f"{where}: replica")
    replica = Replica(replica_codes,
                      _vector(replica_data, "step_replica_v", len(replica_codes), f"{where}: replica"),
                      _vector(replica_data, "step_reference_v", len(replica_codes), f"{where}: replica"),
                      float(_vector(replica_data, "rref_ohm", where=f"{where}: replica")))
    if replica.rref_ohm <= 0 or np.any(replica.step_reference_v <= 0) or np.any(replica.step_replica_v <= 0):
        raise ParameterError(f"{where}: replica steps and R_ref must be positive")
    sink_codes = _vector(data["sink"], "codes", where=f"{where}: sink")
    sink_current = _vector(data["sink"], "current_a", len(sink_codes), f"{where}: sink")
    return Parameters(str(data["corner"]), float(data["temp_c"]), inductor, stage, chain, noise, replica,
                      sink_codes, sink_current, dict(data.get("fit_error", {})))
