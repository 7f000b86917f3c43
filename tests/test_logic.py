import cmath
import importlib.util
import math
import re

import numpy as np
import pytest

from conftest import ROOT
from trim.model_target import PARAMETERS


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("rtl/logic.py", "logic_bench")
netlist = load("rtl/netlist.py", "trim_reg_netlist")

PRINTED = ("checks = 8242\nmodel_checks = 370\nmodel_mismatches = 2\nreset_unknowns = 1\nfailures = 3\n"
           "/rtl/trim_reg_tb.sv:100: $finish called\n")


def test_figures_of_a_known_run():
    assert logic.figures(PRINTED) == {"checks": 8242, "model_checks": 370, "model_mismatches": 2,
                                      "reset_unknowns": 1, "failures": 3}
    assert logic.figures(PRINTED.replace("reset_unknowns = 1", "reset_unknowns = 0")
                         .replace("failures = 3", "failures = 7"))["failures"] == 7


@pytest.mark.parametrize("text", ["", PRINTED.replace("failures = 3\n", ""), PRINTED + "failures = 0\n",
                                  PRINTED.replace("reset_unknowns = 1", "reset_unknowns = x"),
                                  PRINTED.replace("model_mismatches = 2\n", "")])
def test_a_garbled_run_raises(text):
    with pytest.raises(ValueError):
        logic.figures(text)


def test_subckt_pins():
    text = "* yosys\n.SUBCKT trim_reg clk rst_n VDD VSS\nX0 a b VDD VSS sg13g2_inv_1\n.ENDS trim_reg\n"
    assert netlist.subckt_pins(text) == ["clk", "rst_n", "VDD", "VSS"]
    for bad in ("", text + text, text.replace("trim_reg", "other")):
        with pytest.raises(ValueError):
            netlist.subckt_pins(bad)


def test_netlist_of_the_register(tmp_path):
    lines = netlist.write_trim_reg(str(tmp_path))
    text = (tmp_path / "trim_reg.spice").read_text()
    assert netlist.subckt_pins(text) == netlist.PINS
    assert text.count("sg13g2_dfrbpq_") == 12
    assert lines[-1] == f".include {tmp_path / 'trim_reg.spice'}"


# the model's hand case without unit errors: 31 R units of 950 + 50 ohm, every capacitance negligible,
# 50 ohm replica sides at +-1 V, 50 ohm antenna (cs a short) and 50 ohm y_in at rfp, g_m 1 S
HAND = dict(frequency=1.1e9, r_unit=950.0, c_unit=1e-27, r_switch=50.0, c_inner_r=0.0, c_inner_c=0.0,
            c_fixed=0.0, g_fixed=0.0, c_txp=0.0, c_txm=0.0, c_tx_cross=0.0, sigma_r=0.0, sigma_c=0.0,
            r_replica=50.0, e_replica=2.0, r_antenna=50.0, c_series=1.0, y_in_re=0.02, y_in_im=0.0,
            g_m_re=1.0, g_m_im=0.0, mixer_gain=0.5, z_tia=1000.0, v_range=10.0)
LEAKAGE = 0.2 * cmath.exp(1j * math.radians(45))


def hand_reading(sign):
    """R = sign x 31: the driven replica node and rfp as two nodes; reading = z_tia mixer_gain |v_rfp| / 2."""
    a = np.array([[0.02 + 0.031, -0.031], [-0.031, 0.031 + 0.04]])
    v = np.linalg.solve(a, [0.02 * sign, 0.02 * LEAKAGE])
    return 1000 * 0.5 * abs(v[1]) / 2


def residuals(text):
    return {match[2]: float(match[1]) for match in re.finditer(r"model: residual (\S+) V at code (\w+)", text)}


def test_plusargs_are_exact_and_complete():
    arguments = logic.plusargs({**HAND, "r_unit": 1 / 3}, 0.1 - 0.2j, 0.05)
    values = dict(argument[1:].split("=") for argument in arguments)
    assert float(values["r_unit"]) == 1 / 3
    assert (float(values["e_leak_re"]), float(values["e_leak_im"]), float(values["tx_level"])) == (0.1, -0.2, 0.05)
    assert int(values["parameter_count"]) == len(PARAMETERS) == 24
    assert set(values) == set(PARAMETERS) | {"e_leak_re", "e_leak_im", "tx_level", "parameter_count"}


@pytest.mark.parametrize("change", [{"z_tia": None}, {"z_tia": float("nan")}, {"gain": 1.0}])
def test_plusargs_of_garbled_parameters_raise(change):
    parameters = {**HAND, **change}
    parameters = {name: value for name, value in parameters.items() if value is not None}
    with pytest.raises(ValueError):
        logic.plusargs(parameters, LEAKAGE, 1.0)


@pytest.fixture(scope="module")
def hand_run(tmp_path_factory):
    return logic.simulate(tmp_path_factory.mktemp("logic"), logic.plusargs(HAND, LEAKAGE, 1.0))


def test_hand_case_residuals(hand_run):
    found = residuals(hand_run)
    assert found["000"] == pytest.approx(125 * 0.2, rel=1e-6)
    assert found["7c0"] == pytest.approx(hand_reading(1), rel=1e-6)
    assert found["fc0"] == pytest.approx(hand_reading(-1), rel=1e-6)
    assert hand_reading(1) / hand_reading(-1) == pytest.approx(1.5644, rel=1e-3)


def test_hand_case_passes(hand_run):
    found = logic.figures(hand_run)
    assert found["failures"] == found["model_mismatches"] == found["reset_unknowns"] == 0
    assert found["model_checks"] == 370


def test_a_register_that_drops_a_bit_fails_through_the_model(tmp_path):
    text = logic.simulate(tmp_path, logic.plusargs(HAND, LEAKAGE, 1.0),
                          register=ROOT / "tests" / "cases" / "trim_reg_stuck_bit.sv")
    found = logic.figures(text)
    assert found["model_mismatches"] > 0
    assert found["failures"] >= found["model_mismatches"]


@pytest.mark.parametrize("drop", ["+z_tia=", "+parameter_count=", "+tx_level="])
def test_a_run_without_its_parameters_stops(tmp_path, drop):
    arguments = [argument for argument in logic.plusargs(HAND, LEAKAGE, 1.0) if not argument.startswith(drop)]
    with pytest.raises(RuntimeError):
        logic.simulate(tmp_path, arguments)


def test_a_wrong_parameter_count_stops(tmp_path):
    arguments = [argument.replace("=24", "=25") if argument.startswith("+parameter_count") else argument
                 for argument in logic.plusargs(HAND, LEAKAGE, 1.0)]
    with pytest.raises(RuntimeError):
        logic.simulate(tmp_path, arguments)
