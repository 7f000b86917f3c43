import math

import numpy as np
import pytest

F = 10e6
T = 1 / F


def uneven_time(stop, points=4001, seed=1):
    """Timepoints of uneven spacing, as a simulator's."""
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points - 1)
    return np.concatenate(([0.0], np.cumsum(steps) * stop / steps.sum()))


def test_tone_amplitude_and_phase(rx):
    time = uneven_time(3 * T)
    signal = 0.3 + 0.07 * np.cos(2 * math.pi * F * time - 0.6)
    got = rx.tone(time, signal, F, 0.4 * T, 2.4 * T)
    assert abs(got) == pytest.approx(0.07, rel=1e-4)
    assert np.angle(got) == pytest.approx(-0.6, abs=1e-4)


def test_tone_of_a_ramp(rx):
    """A drift of a per second leaks into the tone as j a T / pi over one period."""
    time = uneven_time(T)
    got = rx.tone(time, 0.1 * time / T, F, 0.0, T)
    assert got.real == pytest.approx(0.0, abs=1e-6)
    assert got.imag == pytest.approx(0.1 / math.pi, rel=1e-4)


def test_mean_over_whole_cycles(rx):
    time = uneven_time(2 * T)
    signal = -0.017 + 0.005 * np.sin(2 * math.pi * 12 * F * time)
    assert rx.mean(time, signal, 0.5 * T / 12, 1.5 * T + 0.5 * T / 12) == pytest.approx(-0.017, rel=1e-4)


def test_period_gains_and_their_difference(rx):
    """The tone grows by 1 dB from the first period to the second: each period's gain and the sign."""
    time = uneven_time(3 * T, points=8001)
    amplitude = np.where(time < 1.5 * T, 0.2, 0.2 * 10 ** (1 / 20))
    got = rx.period_gains(time, amplitude * np.sin(2 * math.pi * F * time), F, 0.5 * T, 0.01)
    assert len(got) == 2
    assert got[0] == pytest.approx(20 * math.log10(20), abs=1e-3)
    assert got[1] - got[0] == pytest.approx(1.0, abs=1e-3)


def test_a_drop_rests_on_settled_gains(rx):
    off = {"gain_i": 27.2, "gain_period_diff": 0.01}
    on = {"gain_i": 27.0, "gain_period_diff": -0.04}
    assert rx.trusted_drop(off, on) == pytest.approx(0.2)
    assert rx.trusted_drop({**off, "gain_i": 26.9}, on) == pytest.approx(0.1)
    assert rx.trusted_drop(off, {**on, "gain_period_diff": -0.06}) is None
    assert rx.trusted_drop({**off, "gain_period_diff": 0.2}, on) is None


@pytest.mark.parametrize("case", ["empty", "lengths", "nan", "falling", "outside", "fraction", "text"])
def test_garbled_input_raises(rx, case):
    time = uneven_time(2 * T)
    signal = np.sin(2 * math.pi * F * time)
    start, stop = 0.0, T
    if case == "empty":
        time, signal = np.array([]), np.array([])
    elif case == "lengths":
        signal = signal[:-1]
    elif case == "nan":
        signal[100] = np.nan
    elif case == "falling":
        time = time[::-1]
    elif case == "outside":
        start, stop = 1.5 * T, 2.5 * T
    elif case == "fraction":
        stop = 1.25 * T
    elif case == "text":
        signal = ["no vector"] * len(time)
    with pytest.raises(ValueError):
        rx.tone(time, signal, F, start, stop)


def test_period_gains_need_a_positive_reference(rx):
    time = uneven_time(2 * T)
    with pytest.raises(ValueError):
        rx.period_gains(time, np.sin(2 * math.pi * F * time), F, 0.0, 0.0)


def pin_levels(rx, code, vdd=1.2):
    levels = rx.pins(code, vdd)
    return [levels[source] for source in rx.SOURCES]


@pytest.mark.parametrize("code", [(23, 5), (-21, -6), (0, 31), (-31, 0), (1, -16)])
def test_code_read_back_at_the_pins(rx, code):
    assert rx.code_at_pins(pin_levels(rx, code), 1.2) == code


def test_code_read_back_keeps_the_axes_apart(rx):
    assert rx.code_at_pins(pin_levels(rx, (5, 23)), 1.2) == (5, 23)
    assert rx.code_at_pins(pin_levels(rx, (23, 5)), 1.2) != (5, 23)


@pytest.mark.parametrize("levels", [[0.0] * 11, [0.0] * 11 + [0.6], [0.0] * 11 + [float("nan")]])
def test_code_read_back_of_a_garbled_pin_raises(rx, levels):
    with pytest.raises(ValueError):
        rx.code_at_pins(levels, 1.2)
