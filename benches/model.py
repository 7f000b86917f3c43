"""model: the real-number model's parameters from block simulations, its full-scale gain against the
transistors, and the production search on it over seeded draws (or, with --trim, one search)."""

import argparse
import cmath
import math
import pathlib
import re
import time

from frontend import REPLICA_EMF, ROOT, environment, open_front_end
from trim.model_target import read_parameters, run_model, write_parameters

TX_HZ = 1.1e9
OFFSET_HZ = 1e6
UNITS = 31
REPLICA_OHMS = 50.0
ANTENNA_OHMS = 50.0
FULL_SCALE_CODES = ((31, 0), (0, 31))
ALSO_CODES = ((22, 22),)
DRIVES = {"txp": "vbtxp", "txm": "vbtxm", "rfp": "vbrfp"}
SWEEP_AMPS, SWEEP_STEP = 1.5e-3, 10e-6

# local variation of one unit, from the IHP SG13G2 ngspice resistor and capacitor models, mismatch
# parameters: rppd smm_rsh 1.5 %um over sqrt(L W), smm_w and smm_l 0.01 um^1.5 over sqrt(L) and
# sqrt(W); cap_cmim 1 % over sqrt(W L in um2). Units as drawn: rppd 1 x 18 um (260 ohm/sq, two 35 ohm
# heads), cap_cmim 4.47 x 4.47 um.
RPPD_W, RPPD_L, RPPD_SHEET, RPPD_HEADS = 1.006, 18.0, 260.0, 70.0
BODY = RPPD_SHEET * RPPD_L / RPPD_W
SIGMA_R = BODY / (BODY + RPPD_HEADS) * math.sqrt((0.015 / math.sqrt(RPPD_W * RPPD_L)) ** 2
                                                 + (0.01 / math.sqrt(RPPD_L) / RPPD_W) ** 2
                                                 + (0.01 / math.sqrt(RPPD_W) / RPPD_L) ** 2)
SIGMA_C = 0.01 / math.sqrt(4.47 * 4.47)


def ac_point(session, drive=None):
    """One .ac point at the TX tone: currents into the lone canceller's ports with drive at 1 V, and the
    other blocks' phasors."""
    for port, source in DRIVES.items():
        session.command(f"alter {source} acmag={1 if port == drive else 0}")
    session.command(f"ac lin 1 {TX_HZ:.9g} {TX_HZ:.9g}")
    point = {port: -session.vector(f"i({source})")[0] for port, source in DRIVES.items()}
    point["y_in"] = -session.vector("i(vyrfp)")[0]
    point["g_m"] = (session.vector("yloadp")[0] - session.vector("yloadm")[0]) / 50
    point["y_antenna"] = -session.vector("i(vyant)")[0]
    session.command("destroy all")
    return point


def block_admittances(session, target):
    """The lone canceller's admittances at code zero and at the LSB of each DAC, and the front end's
    blocks without the canceller: seven .ac points."""
    target.set_sources(tx=0j, replica=False)
    target.set_code((0, 0))
    txp, txm, rfp = (ac_point(session, port) for port in ("txp", "txm", "rfp"))
    zero = {"pp": txp["txp"], "pm": txp["txm"], "pr": txp["rfp"], "mm": txm["txm"], "mr": txm["rfp"],
            "rr": rfp["rfp"]}
    lsb = {}
    for axis, code in (("r", (1, 0)), ("c", (0, 1))):
        target.set_code(code)
        lsb[axis] = {"pr": ac_point(session, "txp")["rfp"], "rr": ac_point(session, "rfp")["rfp"]}
    for port in DRIVES:
        session.command(f"alter {DRIVES[port]} acmag=0")
    return zero, lsb, {name: rfp[name] for name in ("y_in", "g_m", "y_antenna")}


def branch_at_replica(y_unit, c_inner, r_switch, omega):
    """A branch's admittance at its replica node, as the model takes it."""
    g_switch, y_inner = 1 / r_switch, 1j * omega * c_inner
    return y_unit * (y_inner + g_switch) / (y_unit + g_switch + y_inner)


def unit_parameters(zero, lsb, omega):
    """The unit branches from the LSB units, the rest of the canceller from code zero.

    An LSB unit steered to rfp adds link between txp and rfp and dest at rfp: a pi of series arm -link and
    shunt arm dest + link at rfp. Its T (element, inner-node capacitance to gnd, switch) has
    series = y_u g_sw / s and shunt = g_sw y_n / s, so shunt / series = y_n / y_u. For the C unit that is
    c_inner / c_unit, and 1 / series = r_switch (1 + c_inner / c_unit) + 1 / (j w c_unit); the R unit then
    gives r_unit = Re(1 / series) - r_switch and c_inner = Im(shunt / series) / (w r_unit).
    """
    def arms(axis):
        link, dest = lsb[axis]["pr"] - zero["pr"], lsb[axis]["rr"] - zero["rr"]
        return -link, dest + link

    series, shunt = arms("c")
    ratio = (shunt / series).real
    c_unit = -1 / (omega * (1 / series).imag)
    r_switch = (1 / series).real / (1 + ratio)
    series, shunt = arms("r")
    r_unit = (1 / series).real - r_switch
    values = {"r_unit": r_unit, "c_unit": c_unit, "r_switch": r_switch, "c_inner_c": ratio * c_unit,
              "c_inner_r": (shunt / series).imag / (omega * r_unit)}

    # code zero: rfp's fixed admittance, the replica lines' capacitance besides the branches
    values["c_fixed"] = zero["rr"].imag / omega
    values["g_fixed"] = zero["rr"].real
    values["c_tx_cross"] = -zero["pm"].imag / omega
    branches = UNITS * (branch_at_replica(1 / r_unit, values["c_inner_r"], r_switch, omega)
                        + branch_at_replica(1j * omega * c_unit, values["c_inner_c"], r_switch, omega))
    values["c_txp"] = (zero["pp"] - branches).imag / omega - values["c_tx_cross"]
    values["c_txm"] = (zero["mm"] - branches).imag / omega - values["c_tx_cross"]
    bad = [name for name, value in values.items() if not (math.isfinite(value) and value > 0) and name != "g_fixed"]
    if bad:
        raise ValueError(f"the canceller's block simulations give no positive {', '.join(bad)}: {values}")
    return values


def tia_parameters(session, folder):
    """The TIA's differential transimpedance at the offset (.ac) and its output range (.dc): the
    largest differential output, either polarity, within 1% of the straight line through the origin."""
    deck = folder / "model_tia.sp"
    deck.write_text("\n".join([f"* model bench: the tia at {environment('SIGNOFF_CORNER')}",
                               f".include {environment('SIGNOFF_HEADER')}",
                               f".include {environment('SIGNOFF_NETLIST')}",
                               f".include {ROOT}/benches/model_tia.inc", ".end", ""]))
    session.command(f"source {deck}")
    session.command(f"ac lin 1 {OFFSET_HZ:.9g} {OFFSET_HZ:.9g}")
    z_tia = abs(session.vector("outp")[0] - session.vector("outm")[0])
    session.command("destroy all")
    session.command(f"dc itia {-SWEEP_AMPS:g} {SWEEP_AMPS:g} {SWEEP_STEP:g}")
    output = session.vector("outp") - session.vector("outm")
    session.command("destroy all")
    if not (math.isfinite(z_tia) and z_tia > 0):
        raise SystemExit(f"the TIA's transimpedance at {OFFSET_HZ:g} Hz is {z_tia}")
    current = [-SWEEP_AMPS + SWEEP_STEP * index for index in range(len(output))]
    return {"z_tia": z_tia, "v_range": output_range(current, output)}


def output_range(current, output, error=0.01):
    """The largest |output| on either side of zero within error of the straight line through the
    origin with the slope at zero; the smaller of the two sides."""
    if len(current) != len(output) or len(current) < 5 or len(current) % 2 == 0:
        raise ValueError("a dc sweep needs one output a current, an odd count of five or more")
    middle = len(current) // 2
    if abs(current[middle]) > 1e-12 * max(abs(value) for value in current) or not all(map(math.isfinite, output)):
        raise ValueError("a dc sweep must be finite and centred on zero current")
    slope = (output[middle + 1] - output[middle - 1]) / (current[middle + 1] - current[middle - 1])
    ranges = []
    for step in (1, -1):
        index = middle
        while 0 <= index + step < len(output) and \
                abs(output[index + step] - slope * current[index + step]) <= error * abs(slope * current[index + step]):
            index += step
        if not 0 <= index + step < len(output):
            raise ValueError("the output stays within the error over the whole sweep: widen it")
        ranges.append(abs(output[index]))
    return min(ranges)


def model_parameters(session, target):
    omega = 2 * math.pi * TX_HZ
    zero, lsb, others = block_admittances(session, target)
    values = unit_parameters(zero, lsb, omega)
    values.update(frequency=TX_HZ, sigma_r=SIGMA_R, sigma_c=SIGMA_C, r_replica=REPLICA_OHMS,
                  e_replica=abs(REPLICA_EMF), r_antenna=ANTENNA_OHMS,
                  c_series=-1 / (omega * (1 / others["y_antenna"]).imag),
                  y_in_re=others["y_in"].real, y_in_im=others["y_in"].imag,
                  g_m_re=others["g_m"].real, g_m_im=others["g_m"].imag, mixer_gain=math.sqrt(2) / math.pi)
    return values


def transistor_gains(target, codes):
    """Replica EMF to the LNTA's output current, TX off: one .ac point a code."""
    target.set_sources(tx=0j, replica=True)
    gains = {}
    for code in codes:
        target.set_code(code)
        gains[code] = target.output()[0] / REPLICA_EMF
    target.set_sources(tx=0j, replica=False)
    return gains


def simulate_model(folder, testcase, extra=None):
    """Run one test of model/bench.py in Icarus on the parameter file; its lines."""
    results = folder / f"{testcase}.txt"
    settings = {"MODEL_PARAMETERS": str(folder / "model_parameters.txt"), "MODEL_RESULTS": str(results),
                **(extra or {})}
    run_model("bench", testcase, folder / "model_build", settings)
    return results.read_text().splitlines()


def errors(model, transistors):
    """Model against transistors: dB of magnitude, degrees of phase."""
    ratio = model / transistors
    if not (cmath.isfinite(ratio) and ratio != 0):
        raise ValueError(f"gains {model} and {transistors} give no finite ratio")
    return 20 * math.log10(abs(ratio)), math.degrees(cmath.phase(ratio))


def worst_errors(model, transistors, codes):
    """The largest absolute gain and phase errors over codes, each on its own."""
    pairs = [errors(model[code], transistors[code]) for code in codes]
    return max(abs(gain) for gain, _ in pairs), max(abs(phase) for _, phase in pairs)


def agreement(folder, transistors):
    start = time.time()
    lines = simulate_model(folder, "model_bench")
    model_seconds = time.time() - start

    model = {}
    for line in lines:
        match = re.fullmatch(r"model_gain (-?\d+) (-?\d+) (\S+) (\S+)", line)
        if match:
            model[(int(match[1]), int(match[2]))] = complex(float(match[3]), float(match[4]))
    if set(model) != set(transistors):
        raise SystemExit(f"the model gave gains at {sorted(model)}, not at {sorted(transistors)}")
    for code, gain in transistors.items():
        gain_error, phase_error = errors(model[code], gain)
        print(f"code R {code[0]:+d} C {code[1]:+d}: transistors {abs(gain) * 1e3:.4f} mS at "
              f"{math.degrees(cmath.phase(gain)):.2f} deg, model {abs(model[code]) * 1e3:.4f} mS at "
              f"{math.degrees(cmath.phase(model[code])):.2f} deg: {gain_error:+.3f} dB, {phase_error:+.2f} deg")
    for code in ALSO_CODES:
        gain_error, phase_error = errors(model[code], transistors[code])
        print(f"fs22_gain_err_db = {gain_error:.4f}")
        print(f"fs22_phase_err_deg = {phase_error:.3f}")
    worst_gain, worst_phase = worst_errors(model, transistors, FULL_SCALE_CODES)
    print(f"fs_gain_err_db = {worst_gain:.4f}")
    print(f"fs_phase_err_deg = {worst_phase:.3f}")

    names = {}
    for line in lines:
        if not line.startswith("model_gain"):
            print(line)
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            names[match[1]] = float(match[2])
    for name in ("search_within_1lsb_pct", "s1_clips_without_backoff", "s1_lands_with_backoff", "draws"):
        if name not in names:
            raise SystemExit(f"the model run printed no {name}")
    print(f"transistor .ac points: 7 of the blocks, {len(transistors)} of the front end; model run {model_seconds:.1f} s")


def trim_on_model(folder, phase):
    lines = simulate_model(folder, "model_trim", {"MODEL_PHASE_DEG": f"{phase:g}"})
    fields = {line.split()[0]: line.split()[1:] for line in lines if line.strip()}
    for name in ("code", "residual", "readings", "exhaustive"):
        if name not in fields:
            raise SystemExit(f"the model's trim printed no {name}: {lines}")
    code = tuple(int(value) for value in fields["code"])
    residual, reading = (float(value) for value in fields["residual"])
    print(f"corner {environment('SIGNOFF_CORNER')}, model: leakage -10 dBm at {phase:g} deg")
    for axis, value in zip("RC", code):
        print(f"{axis} code {abs(value)}, sign {'-' if value < 0 else '+'} ({axis.lower()}_s = {int(value < 0)})")
    print(f"residual {residual * 1e6:.3f} uA at the LNTA output ({reading * 1e3:.3f} mV at baseband), "
          f"after {fields['readings'][0]} readings; exhaustive optimum R {int(fields['exhaustive'][0]):+d} "
          f"C {int(fields['exhaustive'][1]):+d}")
    for line in lines:
        if line.startswith("neighbour"):
            _, r, c, current, _ = line.split()
            print(f"  neighbour R {int(r):+d} C {int(c):+d}: {float(current) * 1e6:.3f} uA")
    print(f"r_code = {code[0]}")
    print(f"c_code = {code[1]}")
    print(f"residual_ua = {residual * 1e6:.4f}")


def block_parameters(name, gain_codes=()):
    """The model's parameters from one session of its blocks at signoff's corner, written to
    model_parameters.txt in the run folder; with gain_codes, the transistors' gains there as well."""
    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    started = time.monotonic()
    session, target = open_front_end(name, blocks=ROOT / "benches" / "model_blocks.inc",
                                     cancellers=("xcanc", "xblk"))
    parameters = model_parameters(session, target)
    transistors = transistor_gains(target, gain_codes) if gain_codes else {}

    # the TIA last: sourcing its deck makes it the session's circuit
    parameters.update(tia_parameters(session, folder))
    path = folder / "model_parameters.txt"
    write_parameters(path, parameters)
    read_parameters(path)
    for parameter, value in parameters.items():
        print(f"parameter {parameter} {value:.6g}")
    print(f"ngspice time of the block simulations: {time.monotonic() - started:.0f} s")
    return path, transistors


def main():
    parser = argparse.ArgumentParser(prog="python3 benches/model.py")
    parser.add_argument("--trim", action="store_true", help="one search on the model, -10 dBm of leakage")
    parser.add_argument("--phase", type=float, default=45.0, help="leakage EMF phase against the replica, degrees")
    arguments = parser.parse_args()

    folder = pathlib.Path(environment("SIGNOFF_DIR"))
    _, transistors = block_parameters("model", () if arguments.trim else FULL_SCALE_CODES + ALSO_CODES)
    if arguments.trim:
        trim_on_model(folder, arguments.phase)
    else:
        agreement(folder, transistors)


if __name__ == "__main__":
    main()
