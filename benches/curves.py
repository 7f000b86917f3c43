"""Curves that a bench leaves in its run folder for the datasheet: small CSV tables of numbers."""

import csv
import math
import pathlib

import numpy as np


class GarbledTable(ValueError):
    """A curve file that is missing, empty, or not a table of finite numbers under the expected header."""


def write_table(path, columns, rows):
    """One header line, then one line a row; every value a finite number."""
    columns = list(columns)
    rows = [list(row) for row in rows]
    if not rows:
        raise GarbledTable(f"{path}: no rows to write")
    for row in rows:
        if len(row) != len(columns):
            raise GarbledTable(f"{path}: row {row} does not have the {len(columns)} columns {columns}")
        if not all(isinstance(value, (int, float, np.integer, np.floating)) and math.isfinite(value) for value in row):
            raise GarbledTable(f"{path}: row {row} holds a value that is not a finite number")
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{value:.9g}" for value in row])


def read_table(path, columns):
    """{column: array} of a table written by write_table, whose header must be exactly columns."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GarbledTable(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != list(columns):
        raise GarbledTable(f"{path}: header {lines[0] if lines else 'missing'}, expected {list(columns)}")
    if len(lines) < 2:
        raise GarbledTable(f"{path}: header but no rows")
    values = []
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(columns):
            raise GarbledTable(f"{path}, line {number}: {len(line)} values, expected {len(columns)}")
        try:
            row = [float(value) for value in line]
        except ValueError:
            raise GarbledTable(f"{path}, line {number}: {line} is not all numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise GarbledTable(f"{path}, line {number}: {line} is not all finite")
        values.append(row)
    table = np.array(values)
    return {name: table[:, index] for index, name in enumerate(columns)}
