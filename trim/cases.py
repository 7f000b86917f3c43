"""Setting a leakage case: its size as a Norton current into rfp, its phase as an EMF against the replica's."""

import cmath
import math

LEAKAGE_EMF_10DBM = 0.2  # -10 dBm available at 50 ohm: sqrt(8 x 50 ohm x 0.1 mW) volts peak


def tx_for_norton(fraction, phase_deg, full_scale, norton_per_volt, emf_per_volt, replica_emf):
    """The TX source phasor that puts fraction x full_scale of Norton current into rfp.

    norton_per_volt and emf_per_volt are the leakage's Norton current (rfp held at 0 V) and its EMF at
    the antenna port for one volt of TX source, both at the TX frequency.
    """
    _finite(norton_per_volt, emf_per_volt, replica_emf, full_scale)
    magnitude = fraction * full_scale / abs(norton_per_volt)
    return cmath.rect(magnitude, cmath.phase(replica_emf) + math.radians(phase_deg) - cmath.phase(emf_per_volt))


def tx_for_emf(emf_volts, phase_deg, emf_per_volt, replica_emf):
    """The TX source phasor for a leakage EMF of emf_volts peak at phase_deg against the replica's EMF."""
    _finite(emf_per_volt, replica_emf, emf_volts)
    return cmath.rect(emf_volts / abs(emf_per_volt), cmath.phase(replica_emf) + math.radians(phase_deg) - cmath.phase(emf_per_volt))


def emf_phase_deg(emf, replica_emf):
    """The leakage EMF's phase against the replica's, from 0 to 360 degrees."""
    return math.degrees(cmath.phase(emf / replica_emf)) % 360


def _finite(*values):
    if not all(cmath.isfinite(complex(value)) and value != 0 for value in values):
        raise ValueError(f"a transfer or level is zero or not finite: {values}")
