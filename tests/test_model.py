import cmath
import json
import math
import pathlib

import numpy as np
import pytest

from conftest import load_bench
from trim.model_target import (PARAMETERS, ParameterError, code_of, code_word, read_parameters, run_model,
                               write_parameters)

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNER = ROOT / "tests" / "cases" / "model_parameters_slow.txt"

# hand case: 31 R units of 950 + 50 ohm, C units and every stray capacitance negligible, 50 ohm
# replica sides at +-1 V, 50 ohm antenna (cs a short) and 50 ohm y_in at rfp, g_m 1 S
HAND = dict(frequency=1.1e9, r_unit=950.0, c_unit=1e-27, r_switch=50.0, c_inner_r=0.0, c_inner_c=0.0,
            c_fixed=0.0, g_fixed=0.0, c_txp=0.0, c_txm=0.0, c_tx_cross=0.0, sigma_r=0.01, sigma_c=0.01,
            r_replica=50.0, e_replica=2.0, r_antenna=50.0, c_series=1.0, y_in_re=0.02, y_in_im=0.0,
            g_m_re=1.0, g_m_im=0.0, mixer_gain=0.5, z_tia=1000.0, v_range=10.0)
# (+31, 0): txp (0.02 + 0.031) v_p - 0.031 v_r = 0.02, rfp (0.031 + 0.04) v_r = 0.031 v_p
HAND_X = 0.02 * 0.031 / (0.051 * 0.071 - 0.031 ** 2)
HAND_NORTON = 0.031 * 0.02 / 0.051
# (+1, 0): one unit to rfp, reading = z_tia mixer_gain |x| / 2
HAND_READING_1 = 1000 * 0.5 * (0.02 * 0.001 / (0.051 * 0.041 - 0.001 ** 2)) / 2


@pytest.fixture(scope="module")
def outcome(tmp_path_factory):
    folder = tmp_path_factory.mktemp("model")
    write_parameters(folder / "hand.txt", HAND)
    run_model("model_cases", "model_cases", folder / "build",
              {"MODEL_HAND": str(folder / "hand.txt"), "MODEL_CORNER": str(CORNER),
               "MODEL_RESULTS": str(folder / "outcome.json")}, search_path=[ROOT / "tests"])
    return json.loads((folder / "outcome.json").read_text())


def phasor(value):
    return complex(*value)


# node solution: a known answer, and the general case against a plain 3 x 3 solve

def test_hand_case_full_scale_r(outcome):
    assert HAND_X == pytest.approx(0.2330827, rel=1e-6)
    assert phasor(outcome["hand"]["31 0"]) == pytest.approx(HAND_X, rel=1e-9, abs=1e-12)


def test_hand_case_minus_branches_flip_the_sign(outcome):
    assert phasor(outcome["hand"]["-31 0"]) == pytest.approx(-HAND_X, rel=1e-9, abs=1e-12)


def test_hand_case_code_zero_injects_nothing(outcome):
    assert abs(phasor(outcome["hand"]["0 0"])) < 1e-12


def test_hand_case_norton_current(outcome):
    assert phasor(outcome["hand_norton"]) == pytest.approx(HAND_NORTON, rel=1e-9)


def branch(y_unit, c_inner, r_switch, omega):
    """(at the replica node, at rfp when steered, between the two) of one unit branch."""
    g, y_n = 1 / r_switch, 1j * omega * c_inner
    s = y_unit + g + y_n
    return y_unit * (y_n + g) / s, g * (y_unit + y_n) / s, -y_unit * g / s


def plain_solve(values, code, leakage, hold_rfp=False):
    omega = 2 * math.pi * values["frequency"]
    units = {"r": branch(1 / values["r_unit"], values["c_inner_r"], values["r_switch"], omega),
             "c": branch(1j * omega * values["c_unit"], values["c_inner_c"], values["r_switch"], omega)}
    g = 1 / values["r_replica"]
    y_ant = 1 / (values["r_antenna"] + 1 / (1j * omega * values["c_series"]))
    matrix = np.zeros((3, 3), complex)
    matrix[0, 0] = g + 1j * omega * values["c_txp"]
    matrix[1, 1] = g + 1j * omega * values["c_txm"]
    for a, b in ((0, 0), (1, 1), (0, 1), (1, 0)):
        matrix[a, b] += (1 if a == b else -1) * 1j * omega * values["c_tx_cross"]
    matrix[2, 2] = values["g_fixed"] + 1j * omega * values["c_fixed"] + y_ant + complex(values["y_in_re"], values["y_in_im"])
    for axis, setting in zip("rc", code):
        at_replica, at_rfp, between = units[axis]
        matrix[0, 0] += 31 * at_replica
        matrix[1, 1] += 31 * at_replica
        side = 1 if setting < 0 else 0
        matrix[2, 2] += abs(setting) * at_rfp
        matrix[side, 2] += abs(setting) * between
        matrix[2, side] += abs(setting) * between
    sources = np.array([g * values["e_replica"] / 2, -g * values["e_replica"] / 2, y_ant * leakage])
    if hold_rfp:
        tx = np.linalg.solve(matrix[:2, :2], sources[:2])
        return -(matrix[2, 0] * tx[0] + matrix[2, 1] * tx[1])
    return complex(values["g_m_re"], values["g_m_im"]) * np.linalg.solve(matrix, sources)[2]


@pytest.mark.parametrize("code", [(31, 0), (0, -31), (-7, 19), (22, 22), (0, 0)])
def test_general_case_matches_a_plain_three_node_solve(outcome, code):
    values = read_parameters(CORNER)
    leakage = 0.12 * cmath.exp(0.7j)
    got = phasor(outcome["general"][f"{code[0]} {code[1]}"])
    assert got == pytest.approx(plain_solve(values, code, leakage), rel=1e-9)
    norton = phasor(outcome["general_norton"][f"{code[0]} {code[1]}"])
    assert norton == pytest.approx(plain_solve(values, code, leakage, hold_rfp=True), rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("change", [{"r_replica": 1e-6}, {"c_fixed": 0.0}])
def test_replica_nodes_and_fixed_capacitance_matter_beyond_the_limits(change):
    values = read_parameters(CORNER)
    for code in ((31, 0), (0, 31)):
        ratio = plain_solve(dict(values, **change), code, 0) / plain_solve(values, code, 0)
        assert abs(20 * math.log10(abs(ratio))) > 0.5 or abs(math.degrees(cmath.phase(ratio))) > 3


# draws and the exhaustive search

def test_draws_are_repeatable_by_seed_and_differ_between_seeds(outcome):
    first, other, again = (phasor(value) for value in outcome["draws"])
    assert again == first
    assert abs(other / first - 1) > 1e-5
    assert abs(first / phasor(outcome["general"]["31 0"]) - 1) < 0.02


def test_seed_zero_is_the_nominal_canceller_again(outcome):
    assert phasor(outcome["nominal_again"]) == pytest.approx(phasor(outcome["general"]["-7 19"]), rel=1e-12)


def test_exhaustive_search_in_the_simulator_finds_the_lowest_code(outcome):
    assert outcome["exhaustive"] == outcome["every_code"]


# the clip, and review case S1

def test_reading_below_the_range_is_the_baseband_amplitude(outcome):
    assert outcome["clip_small"] == pytest.approx(HAND_READING_1, rel=1e-9)


def test_reading_beyond_the_range_raises_clipped_reading(outcome):
    assert outcome["clip_large"].startswith("ClippedReading")


def test_search_without_the_backoff_clips(outcome):
    assert outcome["s1_without_backoff"].startswith("ClippedReading")


def test_search_with_the_backoff_lands_within_one_lsb(outcome):
    found, best = outcome["s1_with_backoff"], outcome["s1_exhaustive"]
    assert abs(found[0] - best[0]) <= 1 and abs(found[1] - best[1]) <= 1


# code words

@pytest.mark.parametrize("code, word", [((31, 0), 0b0_11111_0_00000), ((0, 31), 0b0_00000_0_11111),
                                        ((-1, 2), 0b1_00001_0_00010), ((16, -8), 0b0_10000_1_01000)])
def test_code_word_follows_the_pin_order(code, word):
    assert code_word(code) == word
    assert code_of(word) == code


def test_code_outside_full_scale_fails():
    with pytest.raises(ValueError):
        code_word((32, 0))


# the parameter file

def test_parameter_file_round_trip(tmp_path):
    write_parameters(tmp_path / "p.txt", HAND)
    assert read_parameters(tmp_path / "p.txt") == HAND


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "none.txt")


@pytest.mark.parametrize("change", ["drop", "garble", "twice", "unknown", "nan", "no_equals"])
def test_garbled_parameter_file_fails(tmp_path, change):
    lines = [f"{name} = {value}" for name, value in HAND.items()]
    if change == "drop":
        lines.pop(3)
    elif change == "garble":
        lines[2] = "c_unit = 3.1e-14f"
    elif change == "twice":
        lines.append(lines[0])
    elif change == "unknown":
        lines.append("r_units = 5")
    elif change == "nan":
        lines[0] = "frequency = nan"
    else:
        lines[1] = "r_unit 950"
    (tmp_path / "p.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(ParameterError):
        read_parameters(tmp_path / "p.txt")


def test_every_parameter_has_a_unit_or_a_meaning():
    assert all(PARAMETERS.values()) and len(PARAMETERS) == len(HAND)


# the bench's arithmetic

@pytest.fixture(scope="module")
def bench():
    return load_bench("model")


def synthetic_canceller(omega):
    """Admittances of a canceller with known units, as the block simulations measure them."""
    known = dict(r_unit=4700.0, c_unit=30e-15, r_switch=80.0, c_inner_r=18e-15, c_inner_c=17e-15,
                 c_fixed=1.2e-12, g_fixed=2e-4, c_tx_cross=80e-15, c_txp=150e-15, c_txm=160e-15)
    r = branch(1 / known["r_unit"], known["c_inner_r"], known["r_switch"], omega)
    c = branch(1j * omega * known["c_unit"], known["c_inner_c"], known["r_switch"], omega)
    feed = 9e-6 - 1.4e-5j
    zero = {"pp": 31 * (r[0] + c[0]) + 1j * omega * (known["c_txp"] + known["c_tx_cross"]),
            "mm": 31 * (r[0] + c[0]) + 1j * omega * (known["c_txm"] + known["c_tx_cross"]),
            "pm": -1j * omega * known["c_tx_cross"], "pr": feed,
            "rr": known["g_fixed"] + 1j * omega * known["c_fixed"]}
    lsb = {"r": {"pr": feed + r[2], "rr": zero["rr"] + r[1]}, "c": {"pr": feed + c[2], "rr": zero["rr"] + c[1]}}
    return known, zero, lsb


def test_unit_parameters_recover_known_units(bench):
    omega = 2 * math.pi * 1.1e9
    known, zero, lsb = synthetic_canceller(omega)
    values = bench.unit_parameters(zero, lsb, omega)
    for name, value in known.items():
        assert values[name] == pytest.approx(value, rel=1e-9), name


def test_unit_parameters_with_a_swapped_lsb_fail(bench):
    omega = 2 * math.pi * 1.1e9
    _, zero, lsb = synthetic_canceller(omega)
    lsb["r"], lsb["c"] = lsb["c"], lsb["r"]
    with pytest.raises(ValueError):
        bench.unit_parameters(zero, lsb, omega)


def test_output_range_of_a_soft_clip(bench):
    current = np.linspace(-1e-3, 1e-3, 201)
    output = 0.8 * np.tanh(2400 * current / 0.8)
    # tanh(u) / u = 0.99 at u = 0.1737; output there is 0.8 tanh(0.1737)
    expected = 0.8 * math.tanh(0.1737)
    assert bench.output_range(list(current), list(output)) == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("order", [1, -1])
def test_output_range_takes_the_smaller_side(bench, order):
    current = np.linspace(-1e-3, 1e-3, 201)
    output = np.where(order * current > 0, 0.5 * np.tanh(2400 * current / 0.5), 0.8 * np.tanh(2400 * current / 0.8))
    assert bench.output_range(list(current), list(output)) == pytest.approx(0.5 * math.tanh(0.1737), abs=0.03)


def test_output_range_of_a_straight_line_fails(bench):
    current = list(np.linspace(-1e-3, 1e-3, 201))
    with pytest.raises(ValueError):
        bench.output_range(current, [2400 * value for value in current])


def test_output_range_of_a_garbled_sweep_fails(bench):
    current = list(np.linspace(-1e-3, 1e-3, 201))
    with pytest.raises(ValueError):
        bench.output_range(current, [2400 * value for value in current][:-1])
    with pytest.raises(ValueError):
        bench.output_range(current, [math.nan] + [2400 * value for value in current][1:])


def test_errors_known_answer(bench):
    gain, phase = bench.errors(2 * cmath.exp(1j * math.radians(10)), 1.0)
    assert gain == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert phase == pytest.approx(10, abs=1e-12)


@pytest.mark.parametrize("first, second", [((1.1, 2.0), (0.9, -4.0)), ((0.9, -4.0), (1.1, 2.0))])
def test_worst_errors_in_both_orders(bench, first, second):
    transistors = {(31, 0): 1.0, (0, 31): 1j}
    model = {(31, 0): first[0] * cmath.exp(1j * math.radians(first[1])),
             (0, 31): 1j * second[0] * cmath.exp(1j * math.radians(second[1]))}
    gain, phase = bench.worst_errors(model, transistors, ((31, 0), (0, 31)))
    assert gain == pytest.approx(max(abs(20 * math.log10(1.1)), abs(20 * math.log10(0.9))), abs=1e-12)
    assert phase == pytest.approx(4.0, abs=1e-12)
