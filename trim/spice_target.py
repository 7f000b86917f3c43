"""The transistor target: one .ac point at 1.1 GHz of the canceller, balun, LNTA and antenna port.

The LO tuned near the TX tone and the baseband residual are stood in for by the LNTA's differential
output current at the TX frequency. Codes are voltage sources changed with alter, so a mismatch
sample and the parsed circuit are kept from one reading to the next.
"""

import numpy as np

from trim.search import code_word

TX_HZ = 1.1e9
LOAD_OHMS = 50.0

# the code sources in the order of the canceller's pins, r_s r_b4..r_b0 c_s c_b4..c_b0
SOURCES = tuple(f"v{axis}{bit}" for axis in "rc" for bit in ("s", "b4", "b3", "b2", "b1", "b0"))


def pins(code, vdd):
    """{source: volts} for a signed code (R, C)."""
    if len(code) != 2:
        raise ValueError(f"code {code} is not a pair")
    word = code_word(code)
    return {source: vdd if word >> (11 - index) & 1 else 0.0 for index, source in enumerate(SOURCES)}


class SpiceTarget:
    def __init__(self, session, vdd, frequency=TX_HZ):
        self.session = session
        self.vdd = vdd
        self.frequency = frequency
        self.level = 1.0
        self.sources = {}  # the case's TX and replica phasors at full level

    def set_code(self, code):
        for source, volts in pins(code, self.vdd).items():
            self.session.command(f"alter {source} dc={volts:g}")

    def set_sources(self, tx=0j, replica=True, desired=0j):
        """TX into the coupling network, the replica on or off, the desired tone: complex phasors in volts."""
        self.sources = {"vtx": complex(tx), "vdes": complex(desired)}
        self.replica = replica
        self._apply()

    def set_tx_level(self, db):
        self.level = 10 ** (db / 20)
        self._apply()

    def _apply(self):
        for name, phasor in self.sources.items():
            scale = self.level if name == "vtx" else 1.0
            self._phasor(name, scale * phasor)
        for name, phase in (("vrepp", 0.0), ("vrepm", 180.0)):
            self._phasor(name, self.level * 0.89 * np.exp(1j * np.radians(phase)) if self.replica else 0j)

    def _phasor(self, name, phasor):
        self.session.command(f"alter {name} acmag={abs(phasor):.9g}")
        self.session.command(f"alter {name} acphase={np.degrees(np.angle(phasor)):.9g}")

    def output(self, start=None, stop=None, points=1):
        """x over a linear .ac sweep (one point at the TX frequency by default)."""
        start = start or self.frequency
        self.session.command(f"ac lin {points} {start:.9g} {stop or start:.9g}")
        current = (self.session.vector("loadp") - self.session.vector("loadm")) / LOAD_OHMS
        self.session.command("destroy all")
        return current

    def reading(self, code):
        self.set_code(code)
        return float(abs(self.output()[0]))
