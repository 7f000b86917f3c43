import importlib.util
import pytest

from conftest import ROOT


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("rtl/logic.py", "logic_bench")
netlist = load("rtl/netlist.py", "trim_reg_netlist")

PRINTED = "checks = 8242\nreset_unknowns = 1\nfailures = 3\n/rtl/trim_reg_tb.sv:100: $finish called\n"


def test_figures_of_a_known_run():
    assert logic.figures(PRINTED) == {"checks": 8242, "reset_unknowns": 1, "failures": 3}
    assert logic.figures(PRINTED.replace("reset_unknowns = 1", "reset_unknowns = 0")
                         .replace("failures = 3", "failures = 7"))["failures"] == 7


@pytest.mark.parametrize("text", ["", PRINTED.replace("failures = 3\n", ""), PRINTED + "failures = 0\n",
                                  PRINTED.replace("reset_unknowns = 1", "reset_unknowns = x")])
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
