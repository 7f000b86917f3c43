import itertools
import json
import math
import pathlib

import numpy as np
import pytest

from trim.search import (FULL, MID, ClippedReading, GarbledReading, OutOfReadings, Search, binary_search,
                         quadrant_search, trim)
from trim.spice_target import SpiceTarget, pins

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SURFACES = json.loads((CASES / "search_surfaces.json").read_text())
CYCLE = json.loads((CASES / "search_cycle.json").read_text())
PINS = json.loads((CASES / "pins.json").read_text())
MAGNITUDES = range(FULL + 1)
QUADRANTS = ((1, 1), (1, -1), (-1, 1), (-1, -1))


class Surface:
    """residual(R, C) = |r_lsb R + j c_lsb C - leak| + floor, every code read recorded."""

    def __init__(self, leak, r_lsb=SURFACES["r_lsb"], c_lsb=SURFACES["c_lsb"], floor=SURFACES["floor"]):
        self.leak = complex(*leak)
        self.r_lsb, self.c_lsb, self.floor = r_lsb, c_lsb, floor
        self.codes = []

    def value(self, code):
        return abs(self.r_lsb * code[0] + 1j * self.c_lsb * code[1] - self.leak) + self.floor

    def reading(self, code):
        self.codes.append(tuple(code))
        return self.value(code)

    def exhaustive(self):
        r, c = np.meshgrid(np.arange(-FULL, FULL + 1), np.arange(-FULL, FULL + 1), indexing="ij")
        grid = np.abs(self.r_lsb * r + 1j * self.c_lsb * c - self.leak) + self.floor
        index = np.unravel_index(np.argmin(grid), grid.shape)
        return int(r[index]), int(c[index])


class Table:
    """Readings from a dict of codes, a default elsewhere."""

    def __init__(self, values, default=10.0):
        self.values, self.default = dict(values), default
        self.codes = []

    def reading(self, code):
        self.codes.append(tuple(code))
        return self.values.get(tuple(code), self.default)


def existing_neighbours(code):
    around = set()
    for dr in (-1, 0, 1):
        for dc in (-1, 0, 1):
            other = (code[0] + dr, code[1] + dc)
            if other != tuple(code) and max(abs(other[0]), abs(other[1])) <= FULL:
                around.add(other)
    return around


# synthetic surface with a known optimum

surface_ids = [surface["name"] for surface in SURFACES["surfaces"]]


@pytest.mark.parametrize("surface", SURFACES["surfaces"], ids=surface_ids)
def test_hand_optimum_is_the_exhaustive_optimum(surface):
    assert Surface(surface["leak"]).exhaustive() == tuple(surface["optimum"])


@pytest.mark.parametrize("surface", SURFACES["surfaces"], ids=surface_ids)
def test_search_lands_within_one_lsb_of_exhaustive_optimum(surface):
    target = Surface(surface["leak"])
    result = trim(target)
    best = target.exhaustive()
    assert abs(result.code[0] - best[0]) <= 1 and abs(result.code[1] - best[1]) <= 1
    assert result.residual == pytest.approx(target.value(result.code), rel=1e-12)


@pytest.mark.parametrize("surface", SURFACES["surfaces"], ids=surface_ids)
def test_search_reports_exactly_the_existing_neighbours_with_their_readings(surface):
    target = Surface(surface["leak"])
    result = trim(target)
    expected = existing_neighbours(result.code)
    assert set(result.neighbours) == expected
    assert len(expected) == (3 - (abs(result.code[0]) == FULL)) * (3 - (abs(result.code[1]) == FULL)) - 1
    for code, value in result.neighbours.items():
        assert value == pytest.approx(target.value(code), rel=1e-12)


def test_surfaces_include_edge_and_corner_optima():
    optima = [tuple(surface["optimum"]) for surface in SURFACES["surfaces"]]
    edges = [sum(abs(axis) == FULL for axis in code) for code in optima]
    zeros = [sum(axis == 0 for axis in code) for code in optima]
    assert 1 in edges and 2 in edges and 1 in zeros and 2 in zeros
    assert {tuple(int(math.copysign(1, axis)) for axis in code) for code in optima if 0 not in code} == set(QUADRANTS)


@pytest.mark.parametrize("surface", SURFACES["surfaces"], ids=surface_ids)
def test_search_reads_each_code_once_within_its_count(surface):
    target = Surface(surface["leak"])
    result = trim(target, most_readings=60)
    assert len(target.codes) == len(set(target.codes))
    assert len(target.codes) <= 60
    assert [code for code, _ in result.log] == target.codes


@pytest.mark.parametrize("surface", SURFACES["surfaces"], ids=surface_ids)
def test_reported_readings_equal_the_target_readings(surface):
    target = Surface(surface["leak"])
    assert trim(target).readings == len(target.codes)


def test_search_on_seeded_leaks_lands_within_one_lsb():
    rng = np.random.default_rng(20240611)
    full_scale = min(SURFACES["r_lsb"], SURFACES["c_lsb"]) * FULL
    for _ in range(100):
        leak = rng.uniform(0.5, 1.0) * full_scale * np.exp(1j * rng.uniform(0, 2 * np.pi))
        target = Surface((leak.real, leak.imag))
        result = trim(target)
        best = target.exhaustive()
        assert abs(result.code[0] - best[0]) <= 1 and abs(result.code[1] - best[1]) <= 1, leak
        assert len(target.codes) == len(set(target.codes)) and len(target.codes) <= 60


@pytest.mark.parametrize("most", [1, 4, 12, 25])
def test_search_short_of_readings_raises_after_its_count(most):
    target = Surface(SURFACES["surfaces"][3]["leak"])
    with pytest.raises(OutOfReadings):
        trim(target, most_readings=most)
    assert len(target.codes) == most


# picks follow the value, not the order

@pytest.mark.parametrize("values", list(itertools.permutations((1.0, 2.0, 3.0, 4.0))))
def test_quadrant_pick_follows_the_lowest_reading(values):
    target = Table({(signs[0] * MID, signs[1] * MID): value for signs, value in zip(QUADRANTS, values)})
    assert quadrant_search(Search(target)) == QUADRANTS[values.index(1.0)]


def test_quadrant_pick_of_equals_is_the_first():
    target = Table({}, default=1.0)
    assert quadrant_search(Search(target)) == QUADRANTS[0]


def v_slice(lowest, below, above):
    return {magnitude: 1.0 + (below * (lowest - magnitude) if magnitude < lowest else above * (magnitude - lowest))
            for magnitude in MAGNITUDES}


@pytest.mark.parametrize("slopes", [(3.0, 1.0), (1.0, 3.0)], ids=["steeper_below", "steeper_above"])
@pytest.mark.parametrize("axis", [0, 1], ids=["r", "c"])
@pytest.mark.parametrize("signs", QUADRANTS, ids=["pp", "pm", "mp", "mm"])
def test_binary_search_step_follows_the_lower_reading(slopes, axis, signs):
    held = (-7, 11)
    for lowest in MAGNITUDES:
        values = {}
        for magnitude, value in v_slice(lowest, *slopes).items():
            code = list(held)
            code[axis] = signs[axis] * magnitude
            values[tuple(code)] = value
        target = Table(values, default=1e3)
        found = binary_search(Search(target), axis, signs, held)
        assert abs(found[axis]) == lowest and found[1 - axis] == held[1 - axis]
        assert all(code in values for code in target.codes)


def cycle_table(first_value, second_value):
    values = {}
    for piece in CYCLE["slices"]:
        for magnitude in MAGNITUDES:
            value = piece["base"] + piece["slope"] * abs(magnitude - piece["lands"])
            value = piece["set"].get(str(magnitude), value)
            values[(magnitude, piece["held"]) if piece["axis"] == "r" else (piece["held"], magnitude)] = value
    values[tuple(CYCLE["first"])] = first_value
    values[tuple(CYCLE["second"])] = second_value
    return Table(values, default=CYCLE["default"])


@pytest.mark.parametrize("order", CYCLE["orders"], ids=["first_lower", "second_lower"])
def test_cycle_between_two_codes_ends_on_the_lower(order):
    target = cycle_table(order["first_value"], order["second_value"])
    result = trim(target)
    first, second = tuple(CYCLE["first"]), tuple(CYCLE["second"])
    assert first in target.codes and second in target.codes
    assert result.code == tuple(order["result"])
    assert len(target.codes) == len(set(target.codes))


# garbled readings

class Fault(Exception):
    pass


class Garbled(Surface):
    def __init__(self, leak, at, bad):
        super().__init__(leak)
        self.at, self.bad = at, bad

    def reading(self, code):
        value = super().reading(code)
        if len(self.codes) - 1 == self.at:
            if isinstance(self.bad, Exception):
                raise self.bad
            return self.bad
        return value


BAD_VALUES = [math.nan, np.float64("nan"), math.inf, -math.inf, 0.0, 0, -0.0, -1e-3, -5, None, "0.5", True,
              complex(0.5, 0.0), [0.5]]
BAD_IDS = ["nan", "numpy_nan", "inf", "minus_inf", "zero", "int_zero", "minus_zero", "negative", "negative_int",
           "none", "string", "bool", "complex", "list"]
GARBLE_LEAK = SURFACES["surfaces"][0]["leak"]


def garble_positions():
    clean = trim(Surface(GARBLE_LEAK))
    return {"quadrant": 2, "binary": 9, "last_neighbour": clean.readings - 1}


@pytest.mark.parametrize("where", ["quadrant", "binary", "last_neighbour"])
@pytest.mark.parametrize("bad", BAD_VALUES, ids=BAD_IDS)
def test_garbled_reading_raises(bad, where):
    at = garble_positions()[where]
    with pytest.raises(GarbledReading):
        trim(Garbled(GARBLE_LEAK, at, bad))


@pytest.mark.parametrize("where", ["quadrant", "binary", "last_neighbour"])
def test_target_exception_passes_through(where):
    at = garble_positions()[where]
    with pytest.raises(Fault):
        trim(Garbled(GARBLE_LEAK, at, Fault("no reading")))


def test_garbled_position_is_inside_the_search():
    assert 9 < garble_positions()["last_neighbour"]


# backoff

class Clipping(Surface):
    """A receiver that clips above clip at the present TX level."""

    def __init__(self, leak, clip):
        super().__init__(leak)
        self.clip = clip
        self.level = 1.0
        self.levels = []

    def set_tx_level(self, db):
        self.level = 10 ** (db / 20)

    def reading(self, code):
        value = self.level * super().reading(code)
        self.levels.append(self.level)
        if value > self.clip:
            raise ClippedReading(f"{value} at {code}")
        return value


def test_backoff_case_clips_only_without_backoff():
    case = SURFACES["backoff"]
    target = Clipping(case["leak"], case["clip"])
    everywhere = max(target.value((r, c)) for r in range(-FULL, FULL + 1) for c in range(-FULL, FULL + 1))
    best = target.exhaustive()
    around = max(target.value(code) for code in existing_neighbours(best) | {best})
    assert everywhere * 10 ** (-26 / 20) < case["clip"]
    assert around < case["clip"] < target.value((MID, MID))


def test_trim_with_default_backoff_succeeds_and_rereads_at_full_level():
    case = SURFACES["backoff"]
    target = Clipping(case["leak"], case["clip"])
    result = trim(target)
    assert result.code == target.exhaustive()
    assert result.residual == pytest.approx(target.value(result.code), rel=1e-12)
    assert set(result.neighbours) == existing_neighbours(result.code)
    for code, value in result.neighbours.items():
        assert value == pytest.approx(target.value(code), rel=1e-12)
    full = [code for code, level in zip(target.codes, target.levels) if level == 1.0]
    backed_off = [code for code, level in zip(target.codes, target.levels) if level != 1.0]
    assert set(full) == existing_neighbours(result.code) | {result.code} and len(full) == len(set(full))
    assert all(level == pytest.approx(10 ** (-26 / 20)) for level in target.levels[:len(backed_off)])
    assert len(backed_off) == len(set(backed_off)) and len(backed_off) <= 60
    assert result.readings == len(target.codes)
    assert target.level == 1.0


def test_trim_without_backoff_raises_clipped():
    case = SURFACES["backoff"]
    with pytest.raises(ClippedReading):
        trim(Clipping(case["leak"], case["clip"]), backoff_db=0)


# pin levels

@pytest.mark.parametrize("vdd", [1.2, 1.14, 1.26])
@pytest.mark.parametrize("entry", PINS["codes"], ids=[str(tuple(entry["code"])) for entry in PINS["codes"]])
def test_pins_match_hand_written_levels(entry, vdd):
    expected = {pin: (vdd if pin in entry["high"] else 0.0) for pin in PINS["pins"]}
    assert pins(tuple(entry["code"]), vdd) == expected


class Session:
    def __init__(self):
        self.commands = []

    def command(self, text):
        self.commands.append(text)


def test_set_code_alters_every_pin_to_its_level():
    session = Session()
    SpiceTarget(session, 1.2).set_code((21, -10))
    entry = next(entry for entry in PINS["codes"] if entry["code"] == [21, -10])
    assert sorted(session.commands) == sorted(f"alter {pin} dc={1.2 if pin in entry['high'] else 0:g}"
                                              for pin in PINS["pins"])


@pytest.mark.parametrize("code", [(32, 0), (0, -33), (40, 40)])
def test_pins_reject_code_outside_full_scale(code):
    with pytest.raises(ValueError):
        pins(code, 1.2)
