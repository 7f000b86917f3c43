import pathlib

import pytest

import frontend
from trim.ngspice import Session

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCHEMATIC = (ROOT / "cells" / "canceller.spice").read_text()


def flat_canceller(skip=None):
    """A flat canceller as an extraction names it (x/n becomes x_n): one resistor a decode node."""
    nodes = [node.replace("/", "_") for node in frontend.DECODE_HIGH if node.replace("/", "_") != skip]
    lines = [".subckt canceller vdd gnd txp txm rfp r_s r_b4 r_b3 r_b2 r_b1 r_b0 c_s c_b4 c_b3 c_b2 c_b1 c_b0"]
    lines += [f"r{number} {node} gnd 1k" for number, node in enumerate(nodes)]
    return "\n".join(lines + [".ends canceller", ""])


def guessed(lines):
    return [item.split("=")[0][2:-1] for line in lines for item in line.split()[1:]]


def test_schematic_guesses_name_the_driver_instances():
    names = guessed(frontend.canceller_guesses(SCHEMATIC, "xcanc", 1.2))
    assert len(names) == 2 + 20 * 3
    assert "xcanc.xrp0.bb" in names and "xcanc.xcm4.y" in names and "xcanc.rmb3" in names
    assert not any("_" in name.split(".", 1)[1] for name in names if name.count(".") == 2)


def test_flat_guesses_take_the_extracted_names():
    names = guessed(frontend.canceller_guesses(flat_canceller(), "xcanc", 1.14))
    assert "xcanc.xrp0_bb" in names and "xcanc.xcm4_y" in names and "xcanc.c_sb" in names
    assert not any(name.count(".") > 1 for name in names)


def test_guesses_are_at_the_supply():
    lines = frontend.canceller_guesses(flat_canceller(), "xcanc", 1.26)
    assert all(item.endswith("=1.26") for line in lines for item in line.split()[1:])


@pytest.mark.parametrize("skip", ["xrm2_y", "c_sb", "cpb0"])
def test_a_missing_node_stops_the_bench(skip):
    with pytest.raises(SystemExit, match=skip):
        frontend.canceller_guesses(flat_canceller(skip), "xcanc", 1.2)


def test_a_netlist_without_the_canceller_stops_the_bench():
    with pytest.raises(SystemExit, match="no subcircuit canceller"):
        frontend.canceller_guesses(".subckt lnta a b\nr1 a b 1k\n.ends lnta\n", "xcanc", 1.2)


DECK = """* guesses
v1 a 0 1
r1 a b 1k
.subckt half x
r1 x y 1k
r2 y 0 1k
.ends half
x1 b half
{guesses}
.end
"""


@pytest.mark.parametrize("guesses, missing", [
    (".nodeset v(b)=0.5 v(x1.y)=0.2", None),
    (".nodeset v(b)=0.5 v(x1_y)=0.2", "x1_y"),
    (".nodeset v(x1.y)=0.2\n.nodeset v(nothere)=0.1", "nothere"),
])
def test_the_loaded_circuit_must_have_every_guessed_node(tmp_path, guesses, missing):
    deck = DECK.format(guesses=guesses)
    path = tmp_path / "deck.sp"
    path.write_text(deck)
    session = Session(path)
    if missing is None:
        frontend.check_guesses(session, deck)
    else:
        with pytest.raises(SystemExit, match=missing):
            frontend.check_guesses(session, deck)
