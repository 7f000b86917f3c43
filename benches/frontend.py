"""The front-end session shared by the command benches: signoff's header and cells, and frontend.inc."""

import os
import pathlib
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


def open_front_end(name):
    """One ngspice session of the front end at the corner and sample that signoff gives."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name} at {environment('SIGNOFF_CORNER')}\n"
                    f".include {environment('SIGNOFF_HEADER')}\n"
                    f".include {environment('SIGNOFF_NETLIST')}\n"
                    f".include {ROOT}/benches/frontend.inc\n.end\n")
    session = Session(deck, folder / f"{name}.ngspice.log")
    return session, SpiceTarget(session, float(environment("SIGNOFF_VDD")))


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
