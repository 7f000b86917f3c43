"""rx: conversion gain, power and gain drop of the whole receiver on transistors, at the trimmed code
that loads rfp most; four trims on the front end (.ac), then a TX-off and a TX-on transient."""

import math
import multiprocessing
import os
import pathlib
import re
import sys
import time as time_module
from concurrent.futures import ProcessPoolExecutor

import numpy as np

from frontend import MERGED_NETLIST, ROOT, canceller_guesses, check_guesses, environment, open_front_end, reflection, trim_at_phases
from rtl.netlist import compile_cosim, cosim_lines, write_trim_reg
from trim.ngspice import Session
from trim.search import code_of
from trim.spice_target import SOURCES, pins

DESIRED_EMF = math.sqrt(8 * 50 * 1e-7)  # -40 dBm available at 50 ohm, volts peak
CLOCK_HZ = 2.4e9  # twice the 1.2 GHz LO
BASEBAND_HZ = 10e6  # 1.21 GHz desired tone against the 1.2 GHz LO
CLOCK_START = 12 / CLOCK_HZ  # 5 ns: the clock waits until the leakage has crossed the 2 ns coupling network
# settling time before the read periods: the baseband's own time constant is 10 ns (13 ns at slow), but
# on the extracted LNTA and mixer a slower tail stayed: after 60 ns the TX-off gain still fell 0.056 dB
# from one 10 MHz period to the next at slow (0.031 at slow_cold, 0.014 at typical; design notes,
# receiver on the extracted front end), so one whole period more is given to it
SETTLE, STEP = 160e-9, 10e-12
PERIODS = 2  # whole 10 MHz periods after the settling time, 120 LO cycles each
STOP = SETTLE + PERIODS / BASEBAND_HZ
LOAD_CHECK = 4e-9  # trim_reg loaded at 2 ns, its outputs settled after the bridges' 100 ps edges
SETTLE_LIMIT_DB = 0.05  # largest period-to-period difference of a gain that the drop may rest on
# time-step control of each transient, from the tenfold test (design notes, gain-drop convergence):
# the trapezoidal rule in place of the header's gear, which read the TX-off gain 0.02 dB under it even
# at reltol 1e-4 and moved more with the step; tmax is the tran line's 2 * STEP
STEP_CONTROL = {"tx_off": {"reltol": 1e-3, "method": "trap"}, "tx_on": {"reltol": 1e-4, "method": "trap"}}
# the TIAs' bias currents, Mpi's and Mpq's drain currents inside the kit's MOS subcircuit
TIA_BIAS = {side: f"@n.xdut.xbias.xmp{side}.nsg13_lv_pmos[ids]" for side in "iq"}
CODE_PINS = ["r_s", "r_b4", "r_b3", "r_b2", "r_b1", "r_b0", "c_s", "c_b4", "c_b3", "c_b2", "c_b1", "c_b0"]


# the LNTA outputs' names inside the top; iref is a port of the top, fed by the deck
TOP_NAMES = {"outp": "lnp", "outm": "lnm", "iref": None}


def top_level_guesses(vdd, netlist):
    """The front end's first guesses (nodesets.inc, and the canceller's decode as the included netlist
    names it) renamed for the top instance xdut, and the TIAs' own."""
    with open(os.path.join(ROOT, "benches", "nodesets.inc")) as handle:
        lines = [line.strip() for line in handle if line.startswith(".nodeset")]
    lines += canceller_guesses(pathlib.Path(netlist).read_text(), "xcanc", vdd)

    def rename(match):
        node = TOP_NAMES.get(match[1], match[1])
        return f"v({match[1] if node is None else 'xdut.' + node})"

    lines = [re.sub(r"v\(([^)]+)\)", rename, line) for line in lines]
    lines += [".nodeset v(xdut.bip)=0.35 v(xdut.bim)=0.35 v(xdut.bqp)=0.35 v(xdut.bqm)=0.35",
              ".nodeset v(bbi_p)=0.35 v(bbi_m)=0.35 v(bbq_p)=0.35 v(bbq_m)=0.35"]
    return "\n".join(lines)


def register_sources(code, vdd, reset, clock):
    """The code sources and trim_reg's reset, clock and load, on the nodes that cosim_lines bridges.
    Every code bit starts at its complement and takes its level at 0.5 ns, so that each reaches the
    logic as an event after the operating point (once, under load, a bit held from time zero was
    loaded wrong; design notes)."""
    levels = pins(code, vdd)
    return [*(f"{source} {pin}_in 0 pwl(0 {vdd - levels[source]:g} 0.5n {vdd - levels[source]:g} 0.6n {levels[source]:g})"
              for source, pin in zip(SOURCES, CODE_PINS)),
            f"vtrst trst_n 0 {reset}", f"vtclk tclk 0 {clock}", f"vtload tload 0 {vdd}"]


def register_lines(code, vdd, image):
    """trim_reg as gate-level logic in d_cosim (image), held in reset to 1 ns and loaded at 2 ns; its
    outputs are the canceller's pins. d_cosim holds its outputs low at time zero, so the operating
    point is at codes zero, as in reset."""
    return [*register_sources(code, vdd, f"pwl(0 0 1n 0 1.1n {vdd})", f"pwl(0 0 2n 0 2.1n {vdd})"),
            *cosim_lines(image, ["tclk", "trst_n", "tload", *(f"{pin}_in" for pin in CODE_PINS)], CODE_PINS, vdd)]


def codes_zero_lines():
    """The canceller's pins held at codes zero: the register's state at the operating point, for the
    copy of the deck on which the first guesses are checked (d_cosim may run one analysis a process)."""
    return [f"vpin_{pin} {pin} 0 0" for pin in CODE_PINS]


def transient_deck(code, tx, replica, netlist, register, solved_guesses=(), control=None):
    """The whole receiver, its antenna port, replica, clock, and register, the lines that drive the
    canceller's pins; tones by .param. control holds the time-step control (reltol and method)."""
    control = control or STEP_CONTROL["tx_on" if replica else "tx_off"]
    vdd = float(environment("SIGNOFF_VDD"))
    period = 1 / CLOCK_HZ
    return f"""* rx transient at {environment('SIGNOFF_CORNER')}
.include {environment('SIGNOFF_HEADER')}
.include {netlist}
.include {ROOT}/cells/ishcan.spice
.include {ROOT}/benches/antenna.inc
.param des_amp={DESIRED_EMF:.9g} tx_amp={abs(tx):.9g} tx_deg={math.degrees(np.angle(tx)):.9g} rep_amp={0.89 if replica else 0}
vsup vdd 0 {vdd}
iref vdd iref 20u
vckp ckp0 0 pulse(0 {vdd} {CLOCK_START:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
vckm ckm0 0 pulse({vdd} 0 {CLOCK_START:.6g} 20p 20p {period / 2 - 20e-12:.6g} {period:.6g})
rckp ckp0 ckp 50 noisy=0
rckm ckm0 ckm 50 noisy=0

{chr(10).join(register)}

xdut vdd 0 rfin txp txm ckp ckm iref {" ".join(CODE_PINS)} bbi_p bbi_m bbq_p bbq_m ishcan
cbip bbi_p 0 1p
cbim bbi_m 0 1p
cbqp bbq_p 0 1p
cbqm bbq_m 0 1p
* the divider in one of its states: the held clock leaves one lo phase on, so the operating point puts
* the mixer's switch side at the TIA inputs' level, as the running lo does (an .ic on mq alone left
* every phase off and the coupling capacitors 0.1 V off their charge, for 25 ns of common-mode settling)
.nodeset v(xdut.xlo.mq)=0 v(xdut.xlo.mqb)={vdd}
{top_level_guesses(vdd, netlist)}
{chr(10).join(solved_guesses)}
.option reltol={control["reltol"]:g} method={control["method"]} klu
.end
"""


def solved_nodes(session, path, pattern):
    """{node: volts} of the nodes that match pattern, from an operating point of the deck at path
    solved in session; the deck is then removed again."""
    session.command(f"source {path}")
    session.command("op")
    nodes = [name for line in session.command("display") for name in re.findall(rf"^\s*({pattern})\s*:", line)]
    solved = {node: float(session.vector(node)[0]) for node in nodes}
    session.command("destroy all")
    session.command("remcirc")
    return solved


def nodeset_lines(pairs, per_line):
    return [f".nodeset {' '.join(pairs[start:start + per_line])}" for start in range(0, len(pairs), per_line)]


def tia_guesses(session, netlist, folder):
    """.nodeset lines for the inner nodes of both TIAs, from an operating point of one TIA alone as
    the model bench drives it (benches/model_tia.inc), solved in session and then removed. With
    guesses on the first stage alone, the receiver's operating point at fast fell through gmin and
    source stepping to a transient one."""
    path = os.path.join(folder, "tia_op.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(["* one tia alone", f".include {environment('SIGNOFF_HEADER')}",
                                 f".include {netlist}", f".include {ROOT}/benches/model_tia.inc", ".end", ""]))
    solved = {node.split(".", 1)[1]: level for node, level in solved_nodes(session, path, r"xtia\.[^.\s]+").items()}
    if not {"n1p", "n1m", "cms", "cmc", "pb"} <= set(solved):
        raise SystemExit(f"the TIA's operating point names none of its inner nodes: {sorted(solved)}")
    return nodeset_lines([f"v(xdut.{instance}.{node})={level:.4f}" for instance in ("xtia_i", "xtia_q")
                          for node, level in sorted(solved.items())], 12)


def code_at_pins(levels, vdd):
    """The signed code (R, C) that logic levels at the canceller's pins, in CODE_PINS order, stand for;
    a level within 30% of vdd of the midpoint raises."""
    if len(levels) != len(CODE_PINS):
        raise ValueError(f"{len(levels)} pin levels, not {len(CODE_PINS)}")
    word = 0
    for pin, level in zip(CODE_PINS, levels):
        if not math.isfinite(level) or abs(level - vdd / 2) < 0.3 * vdd:
            raise ValueError(f"{pin} sits at {level:.3f} V, not a logic level")
        word = word << 1 | (level > vdd / 2)
    return code_of(word)


def window(time, signal, start, stop):
    """The samples from start to stop, the ends interpolated; a missing or garbled input raises."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise ValueError("time and signal must be one vector each, of one length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal)) and np.all(np.diff(time) > 0)):
        raise ValueError("time must rise and every sample be finite")
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window reaches outside the samples")
    inside = (time > start) & (time < stop)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)])))


def mean(time, signal, start, stop):
    """Mean of a signal from start to stop, by the trapezoid rule on the simulator's own timepoints."""
    grid, samples = window(time, signal, start, stop)
    return np.trapezoid(samples, grid) / (stop - start)


def tone(time, signal, frequency, start, stop):
    """Complex amplitude c of a tone, signal = Re(c exp(j 2 pi f t)), over whole periods from start to stop."""
    periods = (stop - start) * frequency
    if round(periods) < 1 or abs(periods - round(periods)) > 1e-6:
        raise ValueError(f"the window holds {periods:g} periods, not a whole number")
    grid, samples = window(time, signal, start, stop)
    return 2 * np.trapezoid(samples * np.exp(-2j * math.pi * frequency * grid), grid) / (stop - start)


def period_gains(time, signal, frequency, start, reference, periods=PERIODS):
    """Gain in dB of the tone in each whole period from start, against a reference amplitude."""
    if not reference > 0:
        raise ValueError("the reference amplitude must be positive")
    edges = start + np.arange(periods + 1) / frequency
    return [20 * math.log10(abs(tone(time, signal, frequency, a, b)) / reference) for a, b in zip(edges, edges[1:])]


def trusted_drop(off, on, limit=SETTLE_LIMIT_DB):
    """|G(TX off) - G(TX on)| in dB, or None where either run's gain moved by more than limit from one
    period to the next."""
    settle = max(abs(figures["gain_period_diff"]) for figures in (off, on))
    return abs(off["gain_i"] - on["gain_i"]) if settle <= limit else None


VVP_COMPLAINT = re.compile(r"(?i)vvp|icarus|can not be reused|unable|no such file|error")


def start_register(session, stderr_path, code, vdd, image, until=STOP, stop=LOAD_CHECK):
    """Run the transient to stop, then stop the bench unless trim_reg has loaded code onto the
    canceller's pins: libvvp runs once in a process and writes its complaints to the process's
    stderr, not to the session, so a register that failed to load shows only there and at the pins.
    A second analysis, or an image that is not there, can leave the simulator waiting on libvvp for
    good, so both stop the bench before the transient starts."""
    if session.current_plot() != "const":
        raise SystemExit(f"an analysis ({session.current_plot()}) has already run in this process, which holds "
                         "trim_reg in d_cosim: libvvp runs once in a process")
    if not os.access(image, os.R_OK):
        raise SystemExit(f"trim_reg's image {image} cannot be read")
    session.command(f"stop when time > {stop:g}")
    session.command(f"tran {STEP:g} {until:g} 0 {2 * STEP:g}")
    complaints = [line for line in pathlib.Path(stderr_path).read_text(errors="replace").splitlines()
                  if VVP_COMPLAINT.search(line)]
    if complaints:
        raise SystemExit(f"trim_reg in d_cosim: {complaints[0]}")
    time = session.vector("time")
    if not time[-1] >= stop:
        raise SystemExit(f"the transient stopped at {time[-1]:g} s, before the register's check at {stop:g} s")
    try:
        read = code_at_pins([float(session.vector(pin)[-1]) for pin in CODE_PINS], vdd)
    except ValueError as error:
        raise SystemExit(f"trim_reg's outputs at {stop * 1e9:g} ns: {error}") from None
    if read != tuple(code):
        raise SystemExit(f"trim_reg put R {read[0]:+d} C {read[1]:+d} on the canceller's pins at {stop * 1e9:g} ns, "
                         f"not R {code[0]:+d} C {code[1]:+d}")
    if not any("override trtol" in line.lower() for line in session.lines):
        raise SystemExit("ngspice did not report trtol restored to 7 (set xtrtol=7) in the register's transient")
    return read


def run_transient(name, code, tx, replica, netlist, image, solved_guesses, control=None, stop=None):
    """One transient in a process and an ngspice session of its own, trim_reg checked at LOAD_CHECK
    before the run goes on; stop shortens the run for the convergence test."""
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    path = os.path.join(folder, f"{name}.sp")
    deck = transient_deck(code, tx, replica, netlist, register_lines(code, vdd, image), solved_guesses, control)
    stop = STOP if stop is None else stop
    with open(path, "w") as handle:
        handle.write(deck)
    stderr_path = os.path.join(folder, f"{name}.stderr.log")
    os.dup2(os.open(stderr_path, os.O_WRONLY | os.O_CREAT | os.O_TRUNC), 2)
    started = time_module.monotonic()
    session = Session(path, os.path.join(folder, f"{name}.ngspice.log"))
    session.command("set xtrtol=7")
    session.command(f"save bbi_p bbi_m bbq_p bbq_m xdut.rfp i(vsup) {' '.join(CODE_PINS)} {' '.join(TIA_BIAS.values())}")
    loaded = start_register(session, stderr_path, code, vdd, image, stop)
    session.command("delete all")
    session.command("resume")
    time = session.vector("time")
    if not time[-1] >= stop * (1 - 1e-9):
        raise SystemExit(f"{name}: the transient ended at {time[-1]:g} s, not {stop:g} s")
    baseband_i = session.vector("bbi_p") - session.vector("bbi_m")
    baseband_q = session.vector("bbq_p") - session.vector("bbq_m")
    reference = DESIRED_EMF / 2
    periods = round((stop - SETTLE) * BASEBAND_HZ)
    gains = period_gains(time, baseband_i, BASEBAND_HZ, SETTLE, reference, periods)
    figures = {
        "gain_i": 20 * math.log10(abs(tone(time, baseband_i, BASEBAND_HZ, SETTLE, stop)) / reference),
        "gain_q": 20 * math.log10(abs(tone(time, baseband_q, BASEBAND_HZ, SETTLE, stop)) / reference),
        "gain_periods": gains,
        "gain_period_diff": gains[1] - gains[0] if periods > 1 else math.nan,
        "rfp_1g1_mv": 1e3 * abs(tone(time, session.vector("xdut.rfp"), 1.1e9, SETTLE, stop)),
        "residual_100m_mv": 1e3 * abs(tone(time, baseband_i, 100e6, SETTLE, stop)),
        "power_mw": -1e3 * vdd * mean(time, session.vector("i(vsup)"), SETTLE, stop),
        **{f"tia_bias_{side}_ua": 1e6 * abs(mean(time, session.vector(vector), SETTLE, stop)) for side, vector in TIA_BIAS.items()},
        "code_loaded": loaded,
        "code_read": code_at_pins([float(np.interp(SETTLE, time, session.vector(pin))) for pin in CODE_PINS], vdd),
        "timepoints": len(time),
        "seconds": time_module.monotonic() - started,
    }
    session.command("destroy all")
    return figures


def check_copy(session, code, netlist, solved_guesses, folder):
    """Check the first guesses on a copy of the TX-off deck with the canceller's pins held at codes
    zero in place of the register, loaded into session and removed again."""
    path = os.path.join(folder, "rx_guesses.sp")
    deck = transient_deck(code, 0j, False, netlist, codes_zero_lines(), solved_guesses)
    pathlib.Path(path).write_text(deck)
    session.command(f"source {path}")
    check_guesses(session, deck)
    session.command("remcirc")


def tighter(control):
    """The step control tenfold tighter."""
    return {**control, "reltol": control["reltol"] / 10}


def convergence(code, tx, netlist, image, solved_guesses):
    """Both transients over the settling time and one 10 MHz period, at the bench's step control and
    tenfold tighter, four processes side by side; prints each gain and the moves."""
    stop = SETTLE + 1 / BASEBAND_HZ
    runs = {(name, tight): (name, code, tx if name == "tx_on" else 0j, name == "tx_on", netlist, image,
                            solved_guesses, tighter(STEP_CONTROL[name]) if tight else STEP_CONTROL[name], stop)
            for name in ("tx_off", "tx_on") for tight in (False, True)}
    with ProcessPoolExecutor(4, mp_context=multiprocessing.get_context("spawn")) as pool:
        jobs = {key: pool.submit(run_transient, f"rx_{key[0]}{'_tight' if key[1] else ''}", *arguments[1:])
                for key, arguments in runs.items()}
        results = {key: job.result() for key, job in jobs.items()}
    for (name, tight), figures in sorted(results.items()):
        control = runs[(name, tight)][7]
        print(f"{name} at reltol {control['reltol']:g}, {control['method']}: gain I {figures['gain_i']:.4f} dB, "
              f"{figures['timepoints']} timepoints, {figures['seconds']:.0f} s of ngspice")
    for name in ("tx_off", "tx_on"):
        print(f"tenfold_move_{name}_db = {results[(name, True)]['gain_i'] - results[(name, False)]['gain_i']:.4f}")
    drop = results[("tx_off", False)]["gain_i"] - results[("tx_on", False)]["gain_i"]
    drop_tight = results[("tx_off", True)]["gain_i"] - results[("tx_on", True)]["gain_i"]
    print(f"gain_diff_db = {drop:.4f} at the bench's control, {drop_tight:.4f} tenfold tighter")


def main():
    session, target = open_front_end("rx")
    folder = environment("SIGNOFF_DIR")
    vdd = float(environment("SIGNOFF_VDD"))
    netlist = pathlib.Path(folder) / MERGED_NETLIST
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

    # trim_reg synthesised for the kit's cells and run as gate-level logic in d_cosim; the guesses are
    # checked here on a copy without it, since libvvp runs one analysis a process
    write_trim_reg(folder)
    image = compile_cosim(folder)
    solved_guesses = tia_guesses(session, netlist, folder)
    check_copy(session, code, netlist, solved_guesses, folder)
    if "--convergence" in sys.argv[1:]:
        convergence(code, tx, netlist, image, solved_guesses)
        return

    # the two transients side by side, each in a process and an ngspice of its own
    with ProcessPoolExecutor(2, mp_context=multiprocessing.get_context("spawn")) as pool:
        jobs = [pool.submit(run_transient, "rx_tx_off", code, 0j, False, netlist, image, solved_guesses),
                pool.submit(run_transient, "rx_tx_on", code, tx, True, netlist, image, solved_guesses)]
        off, on = (job.result() for job in jobs)
    for name, figures in (("tx_off", off), ("tx_on", on)):
        loaded, read = figures["code_loaded"], figures["code_read"]
        print(f"{name}: code at the canceller's pins through trim_reg at {LOAD_CHECK * 1e9:.0f} ns: R {loaded[0]:+d} "
              f"C {loaded[1]:+d}; at {SETTLE * 1e9:.0f} ns: R {read[0]:+d} C {read[1]:+d}")
        if read != tuple(code):
            raise SystemExit(f"trim_reg put R {read[0]:+d} C {read[1]:+d} on the canceller's pins, not R {code[0]:+d} C {code[1]:+d}")
        print(f"{name}: reltol {STEP_CONTROL[name]['reltol']:g}, {STEP_CONTROL[name]['method']}, {figures['timepoints']} timepoints, "
              f"{figures['seconds']:.0f} s of ngspice")
    print(f"trim_reg_code_r = {code[0]}")
    print(f"trim_reg_code_c = {code[1]}")
    for name, figures in (("tx_off", off), ("tx_on", on)):
        print(f"{name}: gain I {figures['gain_i']:.3f} dB, Q {figures['gain_q']:.3f} dB, 1.1 GHz at rfp "
              f"{figures['rfp_1g1_mv']:.3f} mV, 100 MHz at bbi {figures['residual_100m_mv']:.3f} mV, {figures['power_mw']:.3f} mW")
        for index, gain in enumerate(figures["gain_periods"], 1):
            print(f"gain_period{index}_{name}_db = {gain:.4f}")
        print(f"gain_period_diff_{name}_db = {figures['gain_period_diff']:.4f}")
    print(f"gain_settle_db = {max(abs(off['gain_period_diff']), abs(on['gain_period_diff'])):.4f}")
    print(f"conv_gain_db = {off['gain_i']:.3f}")
    print(f"conv_gain_q_db = {off['gain_q']:.3f}")
    print(f"power_mw = {off['power_mw']:.3f}")
    for side in TIA_BIAS:
        print(f"tia_bias_{side}_ua = {off[f'tia_bias_{side}_ua']:.3f}")
    print(f"rfp_tx_on_mv = {on['rfp_1g1_mv']:.3f}")
    drop = trusted_drop(off, on)
    if drop is None:
        print(f"gain drop not reported: a gain moved by more than {SETTLE_LIMIT_DB} dB from one 10 MHz period to the next",
              file=sys.stderr)
    else:
        print(f"gain_drop_db = {drop:.4f}")
        print(f"gain_diff_db = {off['gain_i'] - on['gain_i']:.4f}")


if __name__ == "__main__":
    main()
