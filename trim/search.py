"""The production search for the canceller's codes.

A code is a pair of signed integers (R, C), each from -31 to +31: the sign picks the TX- branches, the
magnitude the number of units steered to rfp. A target answers reading(code) with the baseband residual,
one finite positive number, or raises.
"""

import dataclasses
import math

FULL = 31
MID = 16


def code_word(code):
    """The canceller's twelve pins as one word, MSB first: r_s r_b4..r_b0 c_s c_b4..c_b0."""
    r, c = (int(value) for value in code)
    if max(abs(r), abs(c)) > FULL:
        raise ValueError(f"code {code} is outside +-{FULL}")
    return (r < 0) << 11 | abs(r) << 6 | (c < 0) << 5 | abs(c)


def code_of(word):
    """The signed code (R, C) of a word of the canceller's pins."""
    magnitude_r, magnitude_c = (word >> 6) & 31, word & 31
    return (-magnitude_r if word >> 11 & 1 else magnitude_r, -magnitude_c if word >> 5 & 1 else magnitude_c)


class GarbledReading(ValueError):
    """A reading that is not one finite positive number."""


class ClippedReading(RuntimeError):
    """The target's receiver clipped, so the reading says nothing about the residual."""


class OutOfReadings(RuntimeError):
    """The search needed more readings than its count allows."""


@dataclasses.dataclass
class Result:
    code: tuple
    residual: float
    readings: int
    neighbours: dict  # code: residual, for the eight codes around the result that exist
    log: list  # (code, residual) in the order read


class Search:
    """Reads each code once; the count of readings is the search's only limit."""

    def __init__(self, target, most_readings=60):
        self.target = target
        self.most = most_readings
        self.read = {}
        self.log = []

    def reading(self, code):
        code = (int(code[0]), int(code[1]))
        if max(abs(code[0]), abs(code[1])) > FULL:
            raise ValueError(f"code {code} is outside +-{FULL}")
        if code not in self.read:
            if len(self.read) >= self.most:
                raise OutOfReadings(f"the search used all {self.most} readings")
            value = self.target.reading(code)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise GarbledReading(f"reading at {code} is {value!r}, not one finite positive number")
            self.read[code] = float(value)
            self.log.append((code, float(value)))
        return self.read[code]


def quadrant_search(search):
    """The sign pair whose mid-scale code reads lowest; the first of equals wins."""
    best = None
    for signs in ((1, 1), (1, -1), (-1, 1), (-1, -1)):
        value = search.reading((signs[0] * MID, signs[1] * MID))
        if best is None or value < best[1]:
            best = (signs, value)
    return best[0]


def binary_search(search, axis, signs, code):
    """The magnitude on one axis that reads lowest, the other axis held: halve on the sign of the step."""
    def at(magnitude):
        moved = list(code)
        moved[axis] = signs[axis] * magnitude
        return tuple(moved)

    low, high = 0, FULL
    while low < high:
        middle = (low + high) // 2
        if search.reading(at(middle + 1)) < search.reading(at(middle)):
            low = middle + 1
        else:
            high = middle
    return at(low)


def neighbours(code):
    """The eight codes around code that exist."""
    return [(code[0] + dr, code[1] + dc) for dr in (-1, 0, 1) for dc in (-1, 0, 1)
            if (dr, dc) != (0, 0) and abs(code[0] + dr) <= FULL and abs(code[1] + dc) <= FULL]


def trim(target, most_readings=60, backoff_db=26.0):
    """Quadrant search, then alternating binary searches of |R| and |C| until neither moves.

    Where the target can lower the TX level, the search runs backed off by backoff_db, so that the
    large residuals of the first readings stay inside the receiver's range; the result and its eight
    neighbours are then read again at full level.
    """
    adjustable = hasattr(target, "set_tx_level")
    if adjustable:
        target.set_tx_level(-backoff_db)
    search = Search(target, most_readings)
    signs = quadrant_search(search)
    code, seen = (signs[0] * MID, signs[1] * MID), set()
    while code not in seen:
        seen.add(code)
        moved = binary_search(search, 0, signs, code)
        moved = binary_search(search, 1, signs, moved)
        if moved == code:
            break
        code = min(seen | {moved}, key=search.reading) if moved in seen else moved
    if adjustable:
        target.set_tx_level(0.0)
    final = Search(target, 9) if adjustable else search
    residual = final.reading(code)
    around = {other: final.reading(other) for other in neighbours(code)}
    used = len(search.read) + (len(final.read) if adjustable else 0)
    return Result(code, residual, used, around, search.log + (final.log if adjustable else []))
