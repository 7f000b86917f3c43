"""cocotb tests of the model bench: they run inside Icarus and write their lines to MODEL_RESULTS."""

import cmath
import math
import os

import cocotb
import numpy as np

from trim.cases import LEAKAGE_EMF_10DBM
from trim.model_target import ModelTarget, read_parameters, run_blocking
from trim.search import ClippedReading, trim

DRAWS = 200
FULL_SCALE_CODES = ((31, 0), (0, 31), (22, 22))
S1_LEAKAGE = (1.0, 45.0)


def full_scale(target):
    """The smaller of the R and C full-scale Norton currents into rfp held at 0 V."""
    return min(abs(target.norton((31, 0))), abs(target.norton((0, 31))))


def set_leakage(target, fraction, phase_deg):
    """A leakage whose Norton current into rfp is fraction of full scale at phase_deg against the replica."""
    current = fraction * full_scale(target) * cmath.exp(1j * math.radians(phase_deg))
    target.set_leakage(current / target.antenna_admittance())


def within_one_lsb(code, optimum):
    return abs(code[0] - optimum[0]) <= 1 and abs(code[1] - optimum[1]) <= 1


def agreement_and_draws(dut, lines):
    target = ModelTarget(dut, read_parameters(os.environ["MODEL_PARAMETERS"]))
    replica = target.parameters["e_replica"]

    # full-scale complex gain, replica EMF to the LNTA's output current, nominal units, no leakage
    for code in FULL_SCALE_CODES:
        gain = target.output(code) / replica
        lines.append(f"model_gain {code[0]} {code[1]} {gain.real:.9e} {gain.imag:.9e}")

    # review case S1: the largest leakage on the nominal model, without and with the TX backoff
    set_leakage(target, *S1_LEAKAGE)
    try:
        result = trim(target, backoff_db=0.0)
        lines.append(f"s1: without the TX backoff the search did not clip: code {result.code}")
        lines.append("s1_clips_without_backoff = 0")
    except ClippedReading as error:
        lines.append(f"s1: leakage {S1_LEAKAGE[0]:g} FS at {S1_LEAKAGE[1]:g} deg, without the TX backoff: {error}")
        lines.append("s1_clips_without_backoff = 1")
    optimum = target.exhaustive()
    try:
        result = trim(target)
        landed = within_one_lsb(result.code, optimum)
        lines.append(f"s1: with the 26 dB backoff the search lands at R {result.code[0]:+d} C {result.code[1]:+d} "
                     f"after {result.readings} readings, exhaustive optimum R {optimum[0]:+d} C {optimum[1]:+d}")
    except ClippedReading as error:
        landed = False
        lines.append(f"s1: with the 26 dB backoff the search clipped: {error}")
    lines.append(f"s1_lands_with_backoff = {int(landed)}")

    # seeded draws: unit errors from seed, leakage 0.5 to 1 FS at any phase
    hits, worst_readings = 0, 0
    for draw in range(1, DRAWS + 1):
        generator = np.random.default_rng(draw)
        fraction, phase = generator.uniform(0.5, 1.0), generator.uniform(0.0, 360.0)
        target.set_draw(draw)
        target.set_tx_level(0.0)
        set_leakage(target, fraction, phase)
        optimum = target.exhaustive()
        try:
            result = trim(target)
            code, readings, why = result.code, result.readings, ""
        except ClippedReading as error:
            code, readings, why = None, 0, f" ({error})"
        if code is not None and within_one_lsb(code, optimum):
            hits += 1
        else:
            found = f"R {code[0]:+d} C {code[1]:+d}" if code else "no code"
            lines.append(f"miss: draw {draw}, leakage {fraction:.3f} FS at {phase:.1f} deg: search {found}, "
                         f"exhaustive R {optimum[0]:+d} C {optimum[1]:+d}{why}")
        worst_readings = max(worst_readings, readings)
    lines.append(f"draws = {DRAWS}")
    lines.append(f"search_readings_max = {worst_readings}")
    lines.append(f"search_within_1lsb_pct = {100.0 * hits / DRAWS:.2f}")


def trim_at_leakage(dut, lines):
    target = ModelTarget(dut, read_parameters(os.environ["MODEL_PARAMETERS"]))
    phase = float(os.environ.get("MODEL_PHASE_DEG", "45"))
    target.set_leakage(LEAKAGE_EMF_10DBM * cmath.exp(1j * math.radians(phase)))
    result = trim(target)
    target.set_tx_level(0.0)
    residual = abs(target.output(result.code))
    lines.append(f"phase {phase:g}")
    lines.append(f"code {result.code[0]} {result.code[1]}")
    lines.append(f"residual {residual:.9e} {result.residual:.9e}")
    lines.append(f"readings {result.readings}")
    for other, value in sorted(result.neighbours.items()):
        lines.append(f"neighbour {other[0]} {other[1]} {abs(target.output(other)):.9e} {value:.9e}")
    lines.append(f"exhaustive {' '.join(str(value) for value in target.exhaustive())}")


async def write_lines(dut, work):
    lines = []
    try:
        await run_blocking(work, dut, lines)
    finally:
        with open(os.environ["MODEL_RESULTS"], "w") as handle:
            handle.write("\n".join(lines) + "\n")


@cocotb.test()
async def model_bench(dut):
    await write_lines(dut, agreement_and_draws)


@cocotb.test()
async def model_trim(dut):
    await write_lines(dut, trim_at_leakage)
