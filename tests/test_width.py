import json
import math
import pathlib

import numpy as np
import pytest

CASES = pathlib.Path(__file__).resolve().parent / "cases"
CURVES = json.loads((CASES / "width_curves.json").read_text())
SWEEP = CURVES["sweep"]


def frequencies():
    return np.linspace(SWEEP["centre_hz"] - SWEEP["span_hz"], SWEEP["centre_hz"] + SWEEP["span_hz"], SWEEP["points"])


def v_curve(curve, hz):
    offset = (hz - SWEEP["centre_hz"]) / 1e6
    slope_below = curve["slope_below"] or 0.0
    slope_above = curve["slope_above"] or 0.0
    return curve["peak_db"] - np.where(offset < 0, -slope_below * offset, slope_above * offset)


def notch_curve(notch, hz):
    offset = (hz - SWEEP["centre_hz"]) / 1e6
    return -10 * np.log10(notch["eps"] ** 2 + (offset / notch["bandwidth_mhz"]) ** 2)


def test_sweep_matches_the_bench(cancel_bench):
    assert cancel_bench.SPAN_HZ == SWEEP["span_hz"] and cancel_bench.POINTS == SWEEP["points"]
    assert frequencies()[SWEEP["points"] // 2] == pytest.approx(SWEEP["centre_hz"], abs=1e-3)


@pytest.mark.parametrize("curve", CURVES["curves"], ids=[curve["name"] for curve in CURVES["curves"]])
def test_width_of_synthetic_curve(cancel_bench, curve):
    hz = frequencies()
    got = cancel_bench.width(hz, v_curve(curve, hz), curve["floor_db"]) / 1e6
    assert got == pytest.approx(curve["width_mhz"], abs=1e-6)


def test_width_of_first_order_notch(cancel_bench):
    notch = CURVES["notch"]
    hz = frequencies()
    crossing = notch["bandwidth_mhz"] * math.sqrt(10 ** (-notch["floor_db"] / 10) - notch["eps"] ** 2)
    assert 2 * crossing == pytest.approx(notch["width_mhz"], abs=1e-9)
    got = cancel_bench.width(hz, notch_curve(notch, hz), notch["floor_db"]) / 1e6
    assert got == pytest.approx(notch["width_mhz"], abs=notch["tolerance_mhz"])


def test_width_takes_the_nearer_crossing_in_both_orders(cancel_bench):
    hz = frequencies()
    above = next(curve for curve in CURVES["curves"] if curve["name"] == "v_nearer_above")
    below = next(curve for curve in CURVES["curves"] if curve["name"] == "v_nearer_below")
    assert np.array_equal(v_curve(above, hz), v_curve(below, hz)[::-1])
    assert cancel_bench.width(hz, v_curve(above, hz), 15) == pytest.approx(cancel_bench.width(hz, v_curve(below, hz), 15))
    assert cancel_bench.width(hz, v_curve(above, hz), 15) < 2 * 25e6 - 1e3


def test_width_at_centre_exactly_on_floor_is_zero(cancel_bench):
    hz = frequencies()
    curve = 15.0 - np.abs(hz - SWEEP["centre_hz"]) / 1e6
    assert cancel_bench.width(hz, curve, 15) == 0.0


def test_width_counts_centre_on_floor_as_inside(cancel_bench):
    hz = frequencies()
    curve = 15.0 + np.abs(hz - SWEEP["centre_hz"]) / 1e6
    assert cancel_bench.width(hz, curve, 15) == pytest.approx(2 * SWEEP["span_hz"])


def test_width_of_empty_sweep_raises(cancel_bench):
    with pytest.raises((IndexError, ValueError)):
        cancel_bench.width(np.array([]), np.array([]), 15)


def test_width_of_short_curve_raises(cancel_bench):
    hz = frequencies()
    with pytest.raises((IndexError, ValueError)):
        cancel_bench.width(hz, v_curve(CURVES["curves"][0], hz)[:101], 15)


def with_nan(index):
    hz = frequencies()
    curve = v_curve(CURVES["curves"][0], hz)
    curve[index] = math.nan
    return hz, curve


NAN_IDS = ["centre", "inside_band_above", "inside_band_below", "outside_band"]
NAN_AT = [SWEEP["points"] // 2, SWEEP["points"] // 2 + 6, SWEEP["points"] // 2 - 6, SWEEP["points"] // 2 + 40]


@pytest.mark.parametrize("index", NAN_AT, ids=NAN_IDS)
def test_width_with_nan_in_curve_raises(cancel_bench, index):
    hz, curve = with_nan(index)
    with pytest.raises(ValueError):
        cancel_bench.width(hz, curve, 15)


def test_width_of_long_curve_raises(cancel_bench):
    hz = frequencies()
    curve = np.concatenate([v_curve(CURVES["curves"][0], hz), np.full(40, 40.0)])
    with pytest.raises((IndexError, ValueError)):
        cancel_bench.width(hz, curve, 15)
