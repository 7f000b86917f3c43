"""rx: conversion gain, power and gain drop of the whole receiver on transistors, at the trimmed code
that loads rfp most; four trims on the front end (.ac), then a TX-off and a TX-on transient."""

import math
import multiprocessing
import os
import re
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from frontend import ROOT, environment, open_front_end, reflection, trim_at_phases
from trim.ngspice import Session
from trim.spice_target import pins

DESIRED_EMF = math.sqrt(8 * 50 * 1e-7)  # -40 dBm available at 50 ohm, volts peak
CLOCK_HZ = 2.4e9  # twice the 1.2 GHz LO
START, STOP, STEP = 40e-9, 140e-9, 10e-12  # one 10 MHz period, 120 LO cycles, after 40 ns of settling


# the LNTA outputs' names inside the top; iref is a port of the top, fed by the deck
TOP_NAMES = {"outp": "lnp", "outm": "lnm", "iref": None}


def top_level_guesses():
    """The front end's first guesses (nodesets.inc, frontend.inc) renamed for the top instance xdut,
    and the TIAs' own."""
    lines = []
    for name in ("nodesets.inc", "frontend.inc"):
        with open(os.path.join(ROOT, "benches", name)) as handle:
            lines += [line.strip() for line in handle if line.startswith(".nodeset")]

    def rename(match):
        node = TOP_NAMES.get(match[1], match[1])
        return f"v({match[1] if node is None else 'xdut.' + node})"

    lines = [re.sub(r"v\(([^)]+)\)", rename, line) for line in lines]
    lines += [".nodeset v(xdut.bip)=0.35 v(xdut.bim)=0.35 v(xdut.bqp)=0.35 v(xdut.bqm)=0.35",
              ".nodeset v(bbi_p)=0.35 v(bbi_m)=0.35 v(bbq_p)=0.35 v(bbq_m)=0.35",
              ".nodeset v(xdut.xtia_i.n1p)=0.5 v(xdut.xtia_i.n1m)=0.5 v(xdut.xtia_q.n1p)=0.5 v(xdut.xtia_q.n1m)=0.5"]
    return "\n".join(lines)


def transient_deck(code, tx, replica):
    """The whole receiver, its antenna port, replica, clock and codes; tones by .param."""
    vdd = float(environment("SIGNOFF_VDD"))
    levels = pins(code, vdd)
    names = {"vrs": "r_s", "vcs": "c_s", **{f"v{axis}b{bit}": f"{axis}_b{bit}" for axis in "rc" for bit in range(5)}}
    codes = "\n".join(f"{source} {names[source]} 0 dc {volts:g}" for source, volts in levels.items())
    period = 1 / CLOCK_HZ
    return f"""* rx transient at {environment('SIGNOFF_CORNER')}
.include {environment('SIGNOFF_HEADER')}
.include {environment('SIGNOFF_NETLIST')}
.include {ROOT}/cells/ishcan.spice
.include {ROOT}/benches/antenna.inc
.param des_amp={DESIRED_EMF:.9g} tx_amp={abs(tx):.9g} tx_deg={math.degrees(np.angle(tx)):.9g} rep_amp={0.89 if replica else 0}
vsup vdd 0 {vdd}
iref vdd iref 20u
vckp ckp0 0 pulse(0 {vdd} 0 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
vckm ckm0 0 pulse({vdd} 0 0 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
rckp ckp0 ckp 50 noisy=0
rckm ckm0 ckm 50 noisy=0
{codes}
xdut vdd 0 rfin txp txm ckp ckm iref r_s r_b4 r_b3 r_b2 r_b1 r_b0 c_s c_b4 c_b3 c_b2 c_b1 c_b0 bbi_p bbi_m bbq_p bbq_m ishcan
cbip bbi_p 0 1p
cbim bbi_m 0 1p
cbqp bbq_p 0 1p
cbqm bbq_m 0 1p
.ic v(xdut.xlo.mq)=0
{top_level_guesses()}
* ngspice's default tolerance for the transients alone: 1e-4 took 2.7 times the time for the same
* 10 MHz tone (scratch run of 5 ns, 1444 against 726 timepoints)
.option reltol=1e-3
.end
"""


def tone(time, signal, frequency):
    """Complex amplitude of one tone over a window of whole periods, on a uniform grid."""
    grid = np.arange(START, STOP, STEP)
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * math.pi * frequency * grid))


def run_transient(name, code, tx, replica):
    """One transient in an ngspice session of its own."""
    folder = environment("SIGNOFF_DIR")
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(transient_deck(code, tx, replica))
    session = Session(path, os.path.join(folder, f"{name}.ngspice.log"))
    session.command("save bbi_p bbi_m bbq_p bbq_m xdut.rfp i(vsup)")
    session.command(f"tran {STEP:g} {STOP:g} 0 {2 * STEP:g}")
    time = session.vector("time")
    baseband_i = session.vector("bbi_p") - session.vector("bbi_m")
    baseband_q = session.vector("bbq_p") - session.vector("bbq_m")
    figures = {
        "gain_i": 20 * math.log10(abs(tone(time, baseband_i, 10e6)) / (DESIRED_EMF / 2)),
        "gain_q": 20 * math.log10(abs(tone(time, baseband_q, 10e6)) / (DESIRED_EMF / 2)),
        "rfp_1g1_mv": 1e3 * abs(tone(time, session.vector("xdut.rfp"), 1.1e9)),
        "residual_100m_mv": 1e3 * abs(tone(time, baseband_i, 100e6)),
        "power_mw": -1e3 * float(environment("SIGNOFF_VDD")) * np.mean(np.interp(np.arange(START, STOP, STEP), time, session.vector("i(vsup)"))),
    }
    session.command("destroy all")
    return figures


def main():
    session, target = open_front_end("rx")
    _, zero_gain = reflection(session, target, (0, 0))
    print(f"ac_gain_code0_db = {20 * math.log10(zero_gain):.3f}")
    chosen = None
    for phase, tx, result in trim_at_phases(session, target):
        _, gain = reflection(session, target, result.code)
        print(f"leakage at {phase} deg: code R {result.code[0]:+d} C {result.code[1]:+d}, "
              f".ac gain rfin to LNTA output {20 * math.log10(gain):.3f} dB(S), {result.readings} readings")
        if chosen is None or gain < chosen[0]:
            chosen = (gain, phase, tx, result.code)
    _, phase, tx, code = chosen
    print(f"transients at code R {code[0]:+d} C {code[1]:+d} (leakage at {phase} deg), the lowest .ac gain")

    # the two transients run side by side, each in a process and an ngspice of its own
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn")) as pool:
        jobs = [pool.submit(run_transient, "rx_tx_off", code, 0j, False), pool.submit(run_transient, "rx_tx_on", code, tx, True)]
        off, on = (job.result() for job in jobs)
    for name, figures in (("tx_off", off), ("tx_on", on)):
        print(f"{name}: gain I {figures['gain_i']:.3f} dB, Q {figures['gain_q']:.3f} dB, 1.1 GHz at rfp "
              f"{figures['rfp_1g1_mv']:.3f} mV, 100 MHz at bbi {figures['residual_100m_mv']:.3f} mV, {figures['power_mw']:.3f} mW")
    print(f"conv_gain_db = {off['gain_i']:.3f}")
    print(f"conv_gain_q_db = {off['gain_q']:.3f}")
    print(f"power_mw = {off['power_mw']:.3f}")
    print(f"gain_drop_db = {abs(off['gain_i'] - on['gain_i']):.4f}")
    print(f"rfp_tx_on_mv = {on['rfp_1g1_mv']:.3f}")


if __name__ == "__main__":
    main()
