"""cancel: trimmed cancellation at 1.1 GHz and its width, eight leakage cases, one ngspice session."""

import math
import os
import time

import numpy as np

from curves import write_table
from frontend import REPLICA_EMF, norton, open_front_end
from trim.cases import emf_phase_deg, tx_for_norton
from trim.search import trim

CASES = [(fraction, phase) for fraction in (0.5, 1.0) for phase in (45, 135, 225, 315)]
SPAN_HZ, POINTS = 50e6, 201
SWEEP_COLUMNS = ("case", "fraction_fs", "phase_deg", "frequency_hz", "cancellation_db")
CODE_COLUMNS = ("case", "fraction_fs", "phase_deg", "r", "c", "cancellation_db", "width15_mhz", "width20_mhz", "readings")


def width(frequencies, cancellation, floor):
    """Twice the distance from 1.1 GHz to the nearer frequency where cancellation falls below floor."""
    frequencies, cancellation = np.asarray(frequencies, float), np.asarray(cancellation, float)
    if frequencies.shape != cancellation.shape or len(frequencies) < 3 or not np.all(np.isfinite(cancellation)):
        raise ValueError("a cancellation sweep needs one finite value a frequency, three or more")
    centre = len(frequencies) // 2
    if cancellation[centre] < floor:
        return 0.0
    distances = []
    for step in (1, -1):
        index = centre
        while 0 <= index + step < len(frequencies) and cancellation[index + step] >= floor:
            index += step
        if not 0 <= index + step < len(frequencies):
            distances.append(abs(frequencies[index] - frequencies[centre]))
            continue
        inner, outer = cancellation[index], cancellation[index + step]
        crossing = frequencies[index] + (frequencies[index + step] - frequencies[index]) * (inner - floor) / (inner - outer)
        distances.append(abs(crossing - frequencies[centre]))
    return 2 * min(distances)


def main():
    started = time.monotonic()
    session, target = open_front_end("cancel")
    # a mismatch sample (signoff sets a seed) skips the width sweeps: no row reads a sample's width
    sample = bool(os.environ.get("SIGNOFF_SEED"))

    # bench self-check: the coupling network's group delay at 1.1 GHz
    target.set_sources(tx=1, replica=False)
    target.set_code((0, 0))
    session.command("ac lin 3 1.099e9 1.101e9")
    transfer = session.vector("nout") / session.vector("txs")
    session.command("destroy all")
    delay = -(np.angle(transfer[2] / transfer[0])) / (2 * math.pi * 2e6)
    print(f"net_delay_ns = {delay * 1e9:.4f}")

    # full scale and the leakage per volt of TX, as Norton currents into rfp held at 0 V
    current_r, _ = norton(session, target, (31, 0), replica=True)
    current_c, _ = norton(session, target, (0, 31), replica=True)
    full_scale = min(abs(current_r), abs(current_c))
    leak_per_volt, emf_per_volt = norton(session, target, (0, 0), tx=1)
    print(f"fs_r_ma = {abs(current_r) * 1e3:.4f}")
    print(f"fs_c_ma = {abs(current_c) * 1e3:.4f}")
    print(f"rc_quadrature_deg = {math.degrees(np.angle(current_c / current_r)):.3f}")
    print(f"leak_10dbm_fs = {0.2 / abs(emf_per_volt) * abs(leak_per_volt) / full_scale:.4f}")

    worst = {"cancel": math.inf, "code0": math.inf, "width15": math.inf, "width20": math.inf, "readings": 0}
    frequencies = np.linspace(1.1e9 - SPAN_HZ, 1.1e9 + SPAN_HZ, POINTS)
    sweeps, codes = [], []
    for number, (fraction, phase) in enumerate(CASES, 1):
        tx = tx_for_norton(fraction, phase, full_scale, leak_per_volt, emf_per_volt, REPLICA_EMF)
        current, emf = norton(session, target, (0, 0), tx=tx)
        target.set_sources(tx=tx, replica=True)
        result = trim(target)
        code = result.code

        # x_off: the same code with the replica's EMF at zero, so the canceller's loading is not counted
        target.set_sources(tx=tx, replica=False)
        x_off = target.reading(code)
        x_zero = target.reading((0, 0))
        cancel = 20 * math.log10(x_off / result.residual)
        code0 = 20 * math.log10(x_zero / result.residual)

        print(f"case {number}: {fraction:.1f} FS (Norton {abs(current) / full_scale:.3f} FS), EMF at "
              f"{emf_phase_deg(emf, REPLICA_EMF):.1f} deg: code R {code[0]:+d} C {code[1]:+d}, angle "
              f"{math.degrees(math.atan2(code[1], code[0])):.1f} deg, cancellation {cancel:.2f} dB "
              f"({code0:.2f} dB against codes zero), {result.readings} readings")
        if not sample:
            target.set_code(code)
            x_off_sweep = np.abs(target.output(frequencies[0], frequencies[-1], POINTS))
            target.set_sources(tx=tx, replica=True)
            x_trim_sweep = np.abs(target.output(frequencies[0], frequencies[-1], POINTS))
            sweep = 20 * np.log10(x_off_sweep / x_trim_sweep)
            width15, width20 = width(frequencies, sweep, 15) / 1e6, width(frequencies, sweep, 20) / 1e6
            print(f"  width {width15:.2f} MHz at 15 dB, {width20:.2f} MHz at 20 dB")
            worst["width15"] = min(worst["width15"], width15)
            worst["width20"] = min(worst["width20"], width20)
            sweeps += [(number, fraction, phase, hz, db) for hz, db in zip(frequencies, sweep)]
            codes.append((number, fraction, phase, code[0], code[1], cancel, width15, width20, result.readings))
        for other, value in sorted(result.neighbours.items()):
            print(f"  neighbour R {other[0]:+d} C {other[1]:+d}: {20 * math.log10(x_off / value):.2f} dB")
        worst["cancel"] = min(worst["cancel"], cancel)
        worst["code0"] = min(worst["code0"], code0)
        worst["readings"] = max(worst["readings"], result.readings)

    print(f"cancel_db = {worst['cancel']:.3f}")
    print(f"cancel_code0_db = {worst['code0']:.3f}")
    print(f"readings_max = {worst['readings']}")
    print(f"ngspice time: {time.monotonic() - started:.0f} s")
    if sample:
        print(f"width sweeps not run: mismatch sample {os.environ['SIGNOFF_SEED']}, whose width no row reads")
        return
    print(f"width15_mhz = {worst['width15']:.3f}")
    print(f"width20_mhz = {worst['width20']:.3f}")

    # curves for the datasheet
    folder = os.environ["SIGNOFF_DIR"]
    write_table(os.path.join(folder, "cancel_sweeps.csv"), SWEEP_COLUMNS, sweeps)
    write_table(os.path.join(folder, "cancel_codes.csv"), CODE_COLUMNS, codes)


if __name__ == "__main__":
    main()
