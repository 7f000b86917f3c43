"""The front-end session shared by the command benches: signoff's header and cells, and frontend.inc."""

import os
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from trim.cases import LEAKAGE_EMF_10DBM, tx_for_emf  # noqa: E402
from trim.ngspice import Session  # noqa: E402
from trim.search import trim  # noqa: E402
from trim.spice_target import SpiceTarget  # noqa: E402

REPLICA_EMF = 1.78 + 0j  # v(repp) - v(repm), volts peak


def environment(name):
    try:
        return os.environ[name]
    except KeyError:
        raise SystemExit(f"{name} is not set: run this bench through signoff") from None


# the canceller's decode at codes zero: every group line low, its complement and the driver's inner
# nodes high. From an all-zero guess the kit's MOS model needed gmin stepping at many codes.
DECODE_HIGH = ["r_sb", "c_sb"] + [
    node
    for group in (f"{axis}{side}{bit}" for axis in "rc" for side in "pm" for bit in range(5))
    for node in (f"{group[:2]}b{group[2]}", f"x{group}/bb", f"x{group}/y")
]


def subcircuit(netlist, name):
    """The body of .subckt name in a netlist's text."""
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", netlist, re.I | re.M | re.S)
    if not match:
        raise SystemExit(f"the included netlist has no subcircuit {name}")
    return match[1]


def canceller_guesses(netlist, instance, vdd):
    """.nodeset lines for the canceller's decode, named as the netlist that the bench includes names
    them: x/n inside a driver instance of the schematic, x_n in the flat extracted netlist."""
    body = subcircuit(netlist, "canceller")
    flat = not re.search(r"\bcanc_steer\b", body, re.I)
    names = []
    for node in DECODE_HIGH:
        name = node.replace("/", "_" if flat else ".")
        present = node.split("/")[0] if not flat else name
        if not re.search(rf"(?<![\w.]){re.escape(present)}(?![\w.])", body, re.I):
            raise SystemExit(f"no node {name} in the canceller of the included netlist: its first guess would dangle")
        names.append(f"{instance}.{name}")
    return [f".nodeset {' '.join(f'v({name})={vdd:g}' for name in names[start:start + 16])}"
            for start in range(0, len(names), 16)]


def check_guesses(session, deck):
    """Stop where a .nodeset of the deck names a node that the loaded circuit does not have: ngspice
    drops such a guess without a word."""
    session.command("op")
    nodes = {name.lower() for name in session.command("display") for name in re.findall(r"^\s*(\S+)\s*:", name)}
    session.command("destroy all")
    missing = [node for node in re.findall(r"v\(([^)]+)\)\s*=", "\n".join(
        line for line in deck.splitlines() if line.lower().startswith(".nodeset"))) if node.lower() not in nodes]
    if missing:
        raise SystemExit(f"first guesses on nodes that the circuit does not have: {' '.join(missing)}")


def open_front_end(name, blocks=None, cancellers=("xcanc",)):
    """One ngspice session of the front end at the corner and sample that signoff gives; blocks is a
    further include beside it, whose canceller instances are named in cancellers."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = pathlib.Path(environment("SIGNOFF_NETLIST")).read_text()
    includes = [f"{ROOT}/benches/frontend.inc"] + ([str(blocks)] if blocks else [])
    text = "\n".join([f"* {name} at {environment('SIGNOFF_CORNER')}",
                      f".include {environment('SIGNOFF_HEADER')}",
                      f".include {environment('SIGNOFF_NETLIST')}",
                      *[f".include {path}" for path in includes],
                      *[line for instance in cancellers for line in canceller_guesses(netlist, instance, vdd)],
                      ".end", ""])
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    session = Session(deck, folder / f"{name}.ngspice.log")
    check_guesses(session, text + "\n".join(pathlib.Path(path).read_text() for path in
                                            [ROOT / "benches" / "nodesets.inc"] + includes[1:]))
    return session, SpiceTarget(session, vdd)


def norton(session, target, code, tx=0j, replica=False):
    """The Norton current into rfp held at 0 V, and the leakage EMF at the antenna port."""
    session.command("alter rhold 1e-3")
    target.set_sources(tx=tx, replica=replica)
    target.set_code(code)
    session.command(f"ac lin 1 {target.frequency:.9g} {target.frequency:.9g}")
    current = session.vector("i(vhold)")[0]
    emf = (session.vector("emf1") - session.vector("emf0"))[0]
    session.command("destroy all")
    session.command("alter rhold 1e12")
    return current, emf


PHASES = (45, 135, 225, 315)
BOLTZMANN = 1.380649e-23


def trim_at_phases(session, target, emf=LEAKAGE_EMF_10DBM, phases=PHASES):
    """The code that the search finds for a leakage of emf volts peak (-10 dBm) at each phase."""
    _, emf_per_volt = norton(session, target, (0, 0), tx=1)
    found = []
    for phase in phases:
        tx = tx_for_emf(emf, phase, emf_per_volt, REPLICA_EMF)
        target.set_sources(tx=tx, replica=True)
        found.append((phase, tx, trim(target)))
    return found


def noise_figure(session, target, code, frequency=1.2e9):
    """F = 1 + the noise added by everything but the antenna resistor, over that of 50 ohm at 290 K.

    The antenna resistor is made noiseless for the run, so its temperature (the corner's) does not
    enter: the figure is referred to the standard source at every corner.
    """
    target.set_sources(tx=0j, replica=False)
    target.set_code(code)
    session.command("alter rant noisy=0")
    session.command(f"noise v(loadp,loadm) vdes lin 1 {frequency:.9g} {frequency:.9g}")
    added = abs(session.vector("inoise_spectrum")[0]) ** 2
    session.command("destroy all")
    session.command("alter rant noisy=1")
    return 10 * np.log10(1 + added / (4 * BOLTZMANN * 290 * 50))


def reflection(session, target, code, frequency=1.2e9):
    """S11 at rfin (dB) and the gain from the antenna EMF to x (siemens), TX off."""
    target.set_sources(tx=0j, replica=False, desired=1)
    target.set_code(code)
    session.command(f"ac lin 1 {frequency:.9g} {frequency:.9g}")
    v_in, emf = session.vector("rfin")[0], session.vector("emf1")[0]
    x = (session.vector("loadp")[0] - session.vector("loadm")[0]) / 50
    session.command("destroy all")
    impedance = v_in / ((emf - v_in) / 50)
    target.set_sources(tx=0j, replica=False)
    return 20 * np.log10(abs((impedance - 50) / (impedance + 50))), abs(x)
