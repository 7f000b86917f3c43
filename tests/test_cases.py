import cmath
import json
import math
import pathlib

import pytest

from trim.cases import LEAKAGE_EMF_10DBM, emf_phase_deg, tx_for_emf, tx_for_norton

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NETWORK = json.loads((CASES / "leakage_network.json").read_text())
HAND = NETWORK["hand_worked"]


def phasor(entry):
    return cmath.rect(entry["magnitude"], math.radians(entry["phase_deg"]))


def angle_error(got, want):
    return abs((got - want + 180) % 360 - 180)


def network():
    omega = 2 * math.pi * NETWORK["frequency_hz"]
    impedance = NETWORK["antenna"]["ohms"] + 1 / (1j * omega * NETWORK["antenna"]["farads"])
    emf_per_volt = phasor(NETWORK["emf_per_volt"])
    return emf_per_volt, emf_per_volt / impedance


def test_antenna_branch_is_capacitive_as_specified():
    emf_per_volt, norton_per_volt = network()
    impedance = emf_per_volt / norton_per_volt
    assert impedance.real == pytest.approx(50.0, rel=1e-12)
    assert impedance.imag == pytest.approx(-48.2287706339, rel=1e-9)


@pytest.mark.parametrize("replica", NETWORK["replicas"], ids=["replica_0deg", "replica_40deg"])
@pytest.mark.parametrize("phase", NETWORK["phases_deg"])
@pytest.mark.parametrize("fraction", NETWORK["fractions"])
def test_tx_for_norton_sets_norton_size_and_emf_phase(fraction, phase, replica):
    emf_per_volt, norton_per_volt = network()
    full_scale = NETWORK["full_scale_a"]
    tx = tx_for_norton(fraction, phase, full_scale, norton_per_volt, emf_per_volt, phasor(replica))
    assert abs(tx * norton_per_volt) == pytest.approx(fraction * full_scale, rel=1e-9)
    assert angle_error(emf_phase_deg(tx * emf_per_volt, phasor(replica)), phase) < 1e-9


@pytest.mark.parametrize("replica", NETWORK["replicas"], ids=["replica_0deg", "replica_40deg"])
@pytest.mark.parametrize("phase", NETWORK["phases_deg"])
def test_tx_for_emf_sets_emf_size_and_phase(phase, replica):
    emf_per_volt, _ = network()
    tx = tx_for_emf(LEAKAGE_EMF_10DBM, phase, emf_per_volt, phasor(replica))
    assert abs(tx * emf_per_volt) == pytest.approx(LEAKAGE_EMF_10DBM, rel=1e-9)
    assert angle_error(emf_phase_deg(tx * emf_per_volt, phasor(replica)), phase) < 1e-9


def test_phases_45_and_315_give_mirrored_emfs():
    emf_per_volt, norton_per_volt = network()
    replica = phasor(NETWORK["replicas"][0])
    up = tx_for_norton(1.0, 45, NETWORK["full_scale_a"], norton_per_volt, emf_per_volt, replica) * emf_per_volt
    down = tx_for_norton(1.0, 315, NETWORK["full_scale_a"], norton_per_volt, emf_per_volt, replica) * emf_per_volt
    assert up == pytest.approx(down.conjugate(), rel=1e-12)
    assert up.imag > 0 > down.imag


def test_half_scale_is_half_the_tx_of_full_scale():
    emf_per_volt, norton_per_volt = network()
    replica = phasor(NETWORK["replicas"][1])
    half = tx_for_norton(0.5, 135, NETWORK["full_scale_a"], norton_per_volt, emf_per_volt, replica)
    full = tx_for_norton(1.0, 135, NETWORK["full_scale_a"], norton_per_volt, emf_per_volt, replica)
    assert full == pytest.approx(2 * half, rel=1e-12)


@pytest.mark.parametrize("entry", HAND["tx_for_norton"], ids=lambda entry: f"{entry['fraction']}fs_{entry['phase_deg']}deg")
def test_tx_for_norton_matches_hand_worked_phasor(entry):
    tx = tx_for_norton(entry["fraction"], entry["phase_deg"], HAND["full_scale_a"], complex(*HAND["norton_per_volt"]),
                       complex(*HAND["emf_per_volt"]), complex(*HAND["replica"]))
    assert tx.real == pytest.approx(entry["tx"][0], abs=1e-12)
    assert tx.imag == pytest.approx(entry["tx"][1], abs=1e-12)


@pytest.mark.parametrize("entry", HAND["tx_for_emf"], ids=lambda entry: f"{entry['phase_deg']}deg")
def test_tx_for_emf_matches_hand_worked_phasor(entry):
    tx = tx_for_emf(entry["emf_volts"], entry["phase_deg"], complex(*HAND["emf_per_volt"]), complex(*HAND["replica"]))
    assert tx.real == pytest.approx(entry["tx"][0], abs=1e-12)
    assert tx.imag == pytest.approx(entry["tx"][1], abs=1e-12)


@pytest.mark.parametrize("entry", HAND["emf_phase_deg"], ids=lambda entry: f"{entry['phase_deg']}deg_{entry['emf']}")
def test_emf_phase_is_measured_against_the_replica_from_0_to_360(entry):
    got = emf_phase_deg(complex(*entry["emf"]), complex(*entry["replica"]))
    assert 0 <= got < 360
    assert angle_error(got, entry["phase_deg"]) < 1e-9


def test_leakage_emf_is_minus_10_dbm_available_at_50_ohm():
    assert LEAKAGE_EMF_10DBM ** 2 / (8 * 50) == pytest.approx(1e-4, rel=1e-12)


def test_zero_transfer_raises():
    with pytest.raises((ValueError, ArithmeticError)):
        tx_for_norton(1.0, 45, 1e-3, 0j, 0.5j, 1.78)
    with pytest.raises((ValueError, ArithmeticError)):
        tx_for_emf(0.2, 45, 0j, 1.78)


def test_nan_transfer_raises():
    with pytest.raises((ValueError, ArithmeticError)):
        tx_for_norton(1.0, 45, 1e-3, complex(math.nan, 0.0), 0.5j, 1.78)
