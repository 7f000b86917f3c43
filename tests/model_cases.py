"""cocotb side of tests/test_model.py: each case runs on the model in Icarus, its outcome into MODEL_RESULTS."""

import cmath
import json
import math
import os

import cocotb

from trim.model_target import ModelTarget, read_parameters, run_blocking
from trim.search import FULL, ClippedReading, trim

GENERAL_CODES = [(31, 0), (0, -31), (-7, 19), (22, 22), (0, 0)]


def pair(value):
    return [complex(value).real, complex(value).imag]


def cases(dut, outcome):
    hand = ModelTarget(dut, read_parameters(os.environ["MODEL_HAND"]))
    outcome["hand"] = {f"{r} {c}": pair(hand.output((r, c))) for r, c in ((31, 0), (-31, 0), (0, 0))}
    outcome["hand_norton"] = pair(hand.norton((31, 0)))

    # the clip: the hand case's range sits between the readings at (1, 0) and (31, 0)
    outcome["clip_small"] = hand.reading((1, 0))
    try:
        hand.reading((31, 0))
        outcome["clip_large"] = "no clip"
    except ClippedReading as error:
        outcome["clip_large"] = f"ClippedReading: {error}"

    corner = ModelTarget(dut, read_parameters(os.environ["MODEL_CORNER"]))
    corner.set_leakage(0.12 * cmath.exp(0.7j))
    outcome["general"] = {f"{r} {c}": pair(corner.output((r, c))) for r, c in GENERAL_CODES}
    outcome["general_norton"] = {f"{r} {c}": pair(corner.norton((r, c))) for r, c in GENERAL_CODES}

    # draws: repeatable by seed, nominal at seed 0
    corner.set_draw(7)
    first = corner.output((31, 0))
    corner.set_draw(8)
    other = corner.output((31, 0))
    corner.set_draw(7)
    outcome["draws"] = [pair(first), pair(other), pair(corner.output((31, 0)))]
    corner.set_draw(0)
    outcome["nominal_again"] = pair(corner.output((-7, 19)))

    # the exhaustive search inside the simulator against every code read from here
    corner.set_draw(3)
    readings = {(r, c): corner.output((r, c)) for r in range(-FULL, FULL + 1) for c in range(-FULL, FULL + 1)}
    outcome["exhaustive"] = list(corner.exhaustive())
    outcome["every_code"] = list(min(readings, key=lambda code: abs(readings[code])))
    corner.set_draw(0)

    # review case S1: the largest leakage, without and with the TX backoff
    full_scale = min(abs(corner.norton((31, 0))), abs(corner.norton((0, 31))))
    corner.set_leakage(full_scale * cmath.exp(1j * math.radians(45)) / corner.antenna_admittance())
    try:
        trim(corner, backoff_db=0.0)
        outcome["s1_without_backoff"] = "no clip"
    except ClippedReading as error:
        outcome["s1_without_backoff"] = f"ClippedReading: {error}"
    result = trim(corner)
    outcome["s1_with_backoff"] = list(result.code)
    outcome["s1_exhaustive"] = list(corner.exhaustive())


@cocotb.test()
async def model_cases(dut):
    outcome = {}
    try:
        await run_blocking(cases, dut, outcome)
    finally:
        with open(os.environ["MODEL_RESULTS"], "w") as handle:
            json.dump(outcome, handle)
