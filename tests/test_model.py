# ------------------------------------------------------------------
# test_model.py  Known answers of the model's equations
# ------------------------------------------------------------------
import json
import math

import numpy as np
import pytest

from jialna import model, model_fit, yield_sweep

KT0 = 4 * model.BOLTZMANN * model.T0_KELVIN
GRID = np.linspace(0.8e9, 2.4e9, 5)


def short_coupling():
    """An inductor with no coupling capacitor, series part or gyrator loss."""
    return dict(cc_f=1.0, rc_ohm=0.0, cp_f=0.0, rp_ohm=1e300)


def conductance_stage(conductance, capacitance=0.0, gain=1.0):
    return model.InputStage(boosted_s=conductance, zero_hz=1e15, pole_hz=1e15, cin_f=capacitance,
                            booster_gain=0.0, h0=gain, pole1_hz=1e15, pole2_hz=1e15)


def build(inductor, stage, noise=None, chain=None, replica=None):
    zeros = np.zeros((2, len(GRID)))
    noise = noise or model.Noise(GRID, np.array([0.0, 31.0]), zeros, zeros, zeros, zeros, zeros, np.zeros(len(GRID)))
    chain = chain or model.GainChain(1.0, 1e15, 1e15, 1.0)
    replica = replica or model.Replica(np.array([0.0, 31.0]), np.array([1e-3, 1e-3]), np.array([1e-3, 1e-3]), 50.0)
    return model.Parameters("tt", 27.0, [inductor] * model.CODES, [stage] * model.CODES, chain, noise, replica,
                            np.array([0.0, 31.0]), np.array([1e-5, 3e-5]), {})


@pytest.fixture
def bare_source(monkeypatch):
    """50 ohm straight onto the input node, no coupling capacitor or pad."""
    monkeypatch.setattr(model, "PORT_COUPLING_F", 1.0)
    monkeypatch.setattr(model, "PAD_F", 0.0)


# ------------------------------------------------------------------
# Match
# ------------------------------------------------------------------

def test_lossless_lc_resonates_at_its_frequency_with_50_ohm():
    inductance, capacitance = 40e-9, 200e-15
    total = capacitance + model.PAD_F
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * total))
    parameters = build(model.Inductor(l_h=inductance, rs_ohm=0.0, **short_coupling()),
                       conductance_stage(0.02, capacitance))
    zin = model.input_impedance(parameters, 5, resonance)
    assert zin.real == pytest.approx(50.0, rel=1e-6)
    assert zin.imag == pytest.approx(0.0, abs=1e-6)

    # only the port's series capacitor is left to reflect
    omega = 2 * math.pi * resonance
    reactance = 1 / (omega * model.PORT_COUPLING_F)
    expected = abs(-1j * reactance / (100 - 1j * reactance))
    assert abs(model.s11(parameters, 5, resonance)) == pytest.approx(expected, rel=1e-6)

    # below resonance the node is inductive, above it capacitive
    assert model.input_impedance(parameters, 5, 0.8 * resonance).imag > 0
    assert model.input_impedance(parameters, 5, 1.2 * resonance).imag < 0


def test_boosted_conductance_sets_rin(bare_source):
    inductor = model.Inductor(l_h=1.0, rs_ohm=0.0, **short_coupling())
    assert model.rin_ohm(build(inductor, conductance_stage(0.02)), 0) == pytest.approx(50.0, rel=1e-6)
    # twice the conductance halves Re(Zin)
    assert model.rin_ohm(build(inductor, conductance_stage(0.04)), 0) == pytest.approx(25.0, rel=1e-6)


def test_matched_s21_is_the_stage_gains(bare_source):
    inductor = model.Inductor(l_h=1.0, rs_ohm=0.0, **short_coupling())
    chain = model.GainChain(2.0, 1e15, 1e15, 1.0)
    parameters = build(inductor, conductance_stage(0.02, gain=5.0), chain=chain)
    # matched node: half the source's EMF, times 5, times -2, times 2
    s21 = model.s21(parameters, 0, 1.6e9)
    assert s21.real == pytest.approx(-10.0, rel=1e-6)
    assert model.db(s21) == pytest.approx(20.0, rel=1e-6)


# ------------------------------------------------------------------
# Noise
# ------------------------------------------------------------------

def test_matched_pi_attenuator_has_its_loss_as_noise_factor(bare_source):
    loss_db = 6.0
    k = 10 ** (loss_db / 20)
    shunt = 50.0 * (k + 1) / (k - 1)
    series = 50.0 * (k * k - 1) / (2 * k)

    # first shunt arm in the inductor's place; series arm and second shunt
    # arm as the input stage, open at its output
    inductor = model.Inductor(l_h=0.0, rs_ohm=shunt, **short_coupling())
    stage = conductance_stage(1 / (series + shunt), gain=shunt / (series + shunt))
    ones = np.ones((2, len(GRID)))
    noise = model.Noise(GRID, np.array([0.0, 31.0]),
                        inductor=KT0 / shunt * ones,
                        a=KT0 / shunt * ones,
                        b=KT0 * series * (series + shunt) / shunt * ones,
                        cr=KT0 * series / shunt * ones,
                        ci=0.0 * ones,
                        chain=np.zeros(len(GRID)))
    parameters = build(inductor, stage, noise=noise)
    # open at its output, the pad is no longer matched at its input, but its
    # available gain from a 50 ohm source, and so its noise factor, stay
    assert model.rin_ohm(parameters, 7) > 50.0
    factor = model.noise_factor(parameters, 7)
    assert factor == pytest.approx(np.full(len(GRID), 10 ** (loss_db / 10)), rel=1e-9)


def test_chain_noise_is_referred_through_the_stage_gain(bare_source):
    inductor = model.Inductor(l_h=1.0, rs_ohm=0.0, **short_coupling())
    zeros = np.zeros((2, len(GRID)))
    # the chain's noise voltage equals the matched source's at its input
    gain = 4.0
    source_at_drain = KT0 * 50.0 / 4 * gain ** 2
    noise = model.Noise(GRID, np.array([0.0, 31.0]), zeros, zeros, zeros, zeros, zeros,
                        np.full(len(GRID), source_at_drain))
    parameters = build(inductor, conductance_stage(0.02, gain=gain), noise=noise)
    assert model.noise_factor(parameters, 0) == pytest.approx(np.full(len(GRID), 2.0), rel=1e-9)


# ------------------------------------------------------------------
# Calibration search
# ------------------------------------------------------------------

def balance_replica(balance):
    """Replica steps that fall through the reference's at code balance + 0.5."""
    codes = np.arange(32.0)
    reference = np.full(32, 4e-3)
    replica = reference * (1 + 0.02 * (balance + 0.5 - codes))
    return model.Replica(codes, replica, reference, 50.0)


@pytest.mark.parametrize("balance", [3, 13, 19, 28])
def test_search_ends_on_the_balancing_code(balance):
    inductor = model.Inductor(l_h=1.0, rs_ohm=0.0, **short_coupling())
    parameters = build(inductor, conductance_stage(0.02), replica=balance_replica(balance))
    assert model.search(parameters) == balance


def test_search_follows_replica_error_and_offset():
    inductor = model.Inductor(l_h=1.0, rs_ohm=0.0, **short_coupling())
    parameters = build(inductor, conductance_stage(0.02), replica=balance_replica(13))
    # a replica that reads 5% high ends lower, and an offset that favours
    # the replica's step ends higher
    assert model.search(parameters, replica_error=0.05) < 13
    assert model.search(parameters, offset_v=0.2e-3) > 13


# ------------------------------------------------------------------
# Fits and the yield's worst seed
# ------------------------------------------------------------------

def test_inductor_fit_recovers_its_circuit():
    truth = model.Inductor(l_h=48e-9, rs_ohm=12.0, cp_f=45e-15, rp_ohm=15e3, cc_f=4e-12, rc_ohm=20.0)
    frequency = np.linspace(0.2e9, 4e9, 39)
    fitted, error = model_fit.fit_inductor(frequency, truth.impedance(frequency))
    assert error < 1e-4
    assert fitted.l_h == pytest.approx(truth.l_h, rel=1e-3)


def test_chain_fit_recovers_gain_and_pole():
    truth = model.GainChain(1.9, 3.5e9, 9e9, 60e6)
    frequency = np.linspace(0.2e9, 4e9, 39)
    fitted, error = model_fit.fit_chain(frequency, truth.transfer(frequency))
    assert error < 1e-4
    assert fitted.gain == pytest.approx(1.9, rel=1e-3)
    assert fitted.pole1_hz == pytest.approx(3.5e9, rel=1e-2)


@pytest.mark.parametrize("order", [1, -1])
def test_sweep_reports_the_worst_seed_in_either_order(order, bare_source):
    inductor = model.Inductor(l_h=1.0, rs_ohm=0.0, **short_coupling())
    parameters = build(inductor, conductance_stage(0.02), replica=balance_replica(13))
    result = yield_sweep.sweep_corner(parameters, 0, 40, 1, 0.05, 0.0, 0.0)
    codes = np.array(result["codes"])
    margin = next(row for row in result["rows"] if row["name"] == "code_margin")
    assert margin["worst"] == np.min(np.minimum(codes, 31 - codes))
    assert codes[margin["worst_seed"] - 1] in (margin["worst"], 31 - margin["worst"])
    assert len(set(codes)) > 1


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

def saved(tmp_path):
    inductor = model.Inductor(l_h=48e-9, rs_ohm=12.0, cp_f=45e-15, rp_ohm=15e3, cc_f=4e-12, rc_ohm=20.0)
    path = tmp_path / "parameters.json"
    model.save(build(inductor, conductance_stage(0.02)), path)
    return path


def test_saved_parameters_load_back(tmp_path):
    parameters = model.load(saved(tmp_path))
    assert parameters.inductor[3].l_h == 48e-9


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no such parameter file"):
        model.load(tmp_path / "absent.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = saved(tmp_path)
    path.write_text(path.read_text()[:200])
    with pytest.raises(model.ParameterError, match="not a parameter file"):
        model.load(path)


@pytest.mark.parametrize("damage, message", [
    (lambda data: data["inductor"][4].pop("l_h"), "inductor\\[4\\]: l_h missing"),
    (lambda data: data["input_stage"].pop(), "must list 32 codes"),
    (lambda data: data["chain"].update(gain="high"), "chain: gain is not a finite number"),
    (lambda data: data["noise"]["a"][0].__setitem__(0, -1.0), "negative power"),
    (lambda data: data.pop("replica"), "replica is missing"),
])
def test_damaged_parameter_file_fails(tmp_path, damage, message):
    path = saved(tmp_path)
    data = json.loads(path.read_text())
    damage(data)
    path.write_text(json.dumps(data))
    with pytest.raises(model.ParameterError, match=message):
        model.load(path)


def test_block_files_that_are_missing_or_garbled_fail(tmp_path):
    with pytest.raises(model_fit.MeasurementError, match="no such data file"):
        model_fit.read_complex(tmp_path / "absent.dat", 1)
    path = tmp_path / "model_gain_ac.dat"
    path.write_text(" frequency v(pc) v(pc)\n 1e9 1.0 0.5\n 2e9 1.0 oops\n")
    with pytest.raises(model_fit.MeasurementError, match="unparsed line"):
        model_fit.read_complex(path, 1)
    path.write_text(" frequency v(pc) v(pc)\n 1e9 1.0 0.5\n 2e9 1.0 0.4\n")
    with pytest.raises(model_fit.MeasurementError, match="expected 5 columns"):
        model_fit.read_complex(path, 2)
