"""nf: NF of the LNTA at 1.2 GHz with the canceller at its trimmed codes (.noise, no mixer folding), and S11."""

import os
import time

import numpy as np

from curves import write_table
from frontend import BOLTZMANN, noise_figure, open_front_end, reflection, trim_at_phases

SWEEP = (1.0e9, 2.0e9, 21)
SWEEP_COLUMNS = ("phase_deg", "r", "c", "frequency_hz", "nf_db", "s11_db", "gain_ms")


def sweep(session, target, code, start, stop, points):
    """NF, S11 and the gain from the antenna's available voltage to x (mS) over a linear sweep, TX off."""
    target.set_sources(tx=0j, replica=False)
    target.set_code(code)
    session.command("alter rant noisy=0")
    session.command(f"noise v(loadp,loadm) vdes lin {points} {start:.9g} {stop:.9g}")
    # a sweep leaves the integrated noise as the current plot: the spectrum is in noise1
    session.command("setplot noise1")
    added = np.abs(session.vector("inoise_spectrum")) ** 2
    noise_frequency = session.vector("frequency").real
    session.command("destroy all")
    session.command("alter rant noisy=1")

    target.set_sources(tx=0j, replica=False, desired=1)
    session.command(f"ac lin {points} {start:.9g} {stop:.9g}")
    frequency = session.vector("frequency").real
    v_in, emf = session.vector("rfin"), session.vector("emf1")
    x = (session.vector("loadp") - session.vector("loadm")) / 50
    session.command("destroy all")
    target.set_sources(tx=0j, replica=False)

    if len(added) != points or not np.allclose(noise_frequency, frequency, rtol=1e-9):
        raise SystemExit(f"the noise and .ac sweeps are not at the same {points} frequencies")
    impedance = v_in / ((emf - v_in) / 50)
    return (frequency, 10 * np.log10(1 + added / (4 * BOLTZMANN * 290 * 50)),
            20 * np.log10(np.abs((impedance - 50) / (impedance + 50))), 2e3 * np.abs(x) / np.abs(emf))


def main():
    started = time.monotonic()
    session, target = open_front_end("nf")
    nf_zero = noise_figure(session, target, (0, 0))
    s11_zero, _ = reflection(session, target, (0, 0))
    print(f"nf_code0_db = {nf_zero:.3f}")
    print(f"s11_code0_db = {s11_zero:.3f}")

    worst_nf, worst_s11 = -1e9, -1e9
    found = trim_at_phases(session, target)
    for phase, _, result in found:
        figure = noise_figure(session, target, result.code)
        s11, _ = reflection(session, target, result.code)
        print(f"leakage at {phase} deg: code R {result.code[0]:+d} C {result.code[1]:+d}, "
              f"NF {figure:.3f} dB, S11 {s11:.2f} dB, {result.readings} readings")
        worst_nf, worst_s11 = max(worst_nf, figure), max(worst_s11, s11)
    print(f"nf_db = {worst_nf:.3f}")
    print(f"s11_db = {worst_s11:.3f}")

    # curves for the datasheet, at the same codes
    rows = []
    for phase, _, result in found:
        for values in zip(*sweep(session, target, result.code, *SWEEP)):
            rows.append((phase, *result.code, *values))
    write_table(os.path.join(os.environ["SIGNOFF_DIR"], "nf_sweeps.csv"), SWEEP_COLUMNS, rows)
    print(f"ngspice time: {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
