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


MERGED_NETLIST = "cells_merged.spice"
MOS_MODELS = re.compile(r"(?i)^sg13_(lv|hv)_[np]mos$")


def merge_fingers(netlist):
    """The netlist with each set of MOS fingers that share their four nets, model and sizes written
    as one device with m = their count. The drawn switches are two fingers each, which the extraction
    writes as two devices; the two halves of a finger pair have drain and source swapped, so the
    diffusion values are swapped with them. A device line that does not parse, or that a + line
    continues, stays where it is. Returns the text and the counts of devices before and after."""
    lines, groups, inside, before, after = [], {}, False, 0, 0

    def close():
        nonlocal after
        for text, count in groups.values():
            lines.append(text if count == 1 else f"{text} m={count:g}")
        after += len(groups)
        groups.clear()

    text_lines = netlist.splitlines()
    for index, line in enumerate(text_lines):
        fields = line.split()
        continued = index + 1 < len(text_lines) and text_lines[index + 1].startswith("+")
        if fields and fields[0].lower() == ".subckt":
            inside = True
        elif fields and fields[0].lower() == ".ends":
            close()
            inside = False
        parameters = dict(field.split("=", 1) for field in fields[6:] if field.count("=") == 1)
        if not (inside and not continued and len(fields) >= 6 and fields[0][0] in "xX" and MOS_MODELS.match(fields[5])
                and len(parameters) == len(fields) - 6):
            lines.append(line)
            continue
        before += 1
        drain, gate, source, bulk, model = fields[1:6]
        count = float(parameters.pop("m", 1))
        if drain > source:
            drain, source = source, drain
            for first, second in (("ad", "as"), ("pd", "ps")):
                if first in parameters or second in parameters:
                    parameters[first], parameters[second] = parameters.pop(second, "0"), parameters.pop(first, "0")
        key = (drain, gate, source, bulk, model.lower(), tuple(sorted(parameters.items())))
        if key in groups:
            groups[key][1] += count
        else:
            text = " ".join([fields[0], drain, gate, source, bulk, model] + [f"{k}={v}" for k, v in parameters.items()])
            groups[key] = [text, count]
    close()
    return "\n".join(lines) + "\n", before, after


def bench_netlist(folder):
    """signoff's netlist with the canceller's fingers merged (merge_fingers), written to the run
    folder; its path. Prints the device counts."""
    text, before, after = merge_fingers(pathlib.Path(environment("SIGNOFF_NETLIST")).read_text())
    path = pathlib.Path(folder) / MERGED_NETLIST
    path.write_text(text)
    print(f"netlist: {before} MOS fingers simulated as {after} devices (parallel fingers merged)")
    return path


def open_front_end(name, blocks=None, cancellers=("xcanc",)):
    """One ngspice session of the front end at the corner and sample that signoff gives; blocks is a
    further include beside it, whose canceller instances are named in cancellers."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = bench_netlist(folder)
    includes = [f"{ROOT}/benches/frontend.inc"] + ([str(blocks)] if blocks else [])
    text = "\n".join([f"* {name} at {environment('SIGNOFF_CORNER')}",
                      f".include {environment('SIGNOFF_HEADER')}",
                      f".include {netlist}",
                      *[f".include {path}" for path in includes],
                      *[line for instance in cancellers for line in canceller_guesses(netlist.read_text(), instance, vdd)],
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
