# ==============================================================================
# test_response.py  Figures from a sampled frequency response
# ==============================================================================
import math

import numpy as np
import pytest

from altphase_sizer import DesignError
from altphase_sizer.measure.response import gain_error_db, phase_at, pole_frequency

HALF_POWER = 1 / math.sqrt(2)


def from_db(*gains):
    return 10 ** (np.array(gains) / 20)


# ------------------------------------------------------------------------------
# Pole frequency
# ------------------------------------------------------------------------------

def test_pole_of_a_single_pole_response():
    frequency = np.geomspace(1e3, 1e9, 1201)
    response = 2e3 / (1 + 1j * frequency / 10e6)
    assert pole_frequency(frequency, response) == pytest.approx(10e6, rel=1e-5)


def test_pole_between_samples_just_past_each_side_of_3_db():
    # Equal steps either side of the -3 dB level put it halfway in log f.
    frequency = [0.5e6, 1e6, 2e6]
    magnitude = [3, 3 * (HALF_POWER + 1e-4), 3 * (HALF_POWER - 1e-4)]
    assert pole_frequency(frequency, magnitude) == pytest.approx(math.sqrt(2) * 1e6, rel=1e-9)


def test_pole_at_the_first_fall_of_a_dipping_response():
    frequency = [1e6, 2e6, 4e6, 8e6, 16e6]
    magnitude = from_db(0, -2, -4, -1, -6)
    assert 2e6 < pole_frequency(frequency, magnitude) < 4e6


def test_a_fall_just_short_of_3_db_has_no_pole():
    with pytest.raises(DesignError, match="never falls 3 dB"):
        pole_frequency([1e6, 2e6, 4e6], from_db(0, -2, -2.99))


def test_a_fall_just_past_3_db_has_a_pole():
    assert 2e6 < pole_frequency([1e6, 2e6, 4e6], from_db(0, -2, -3.02)) < 4e6


# ------------------------------------------------------------------------------
# Phase
# ------------------------------------------------------------------------------

def test_phase_is_unwrapped_and_relative_to_the_first_sample():
    frequency = np.geomspace(1e3, 1e7, 401)
    turn = -400 * np.log10(frequency / 1e3) / 4
    response = -np.exp(1j * np.radians(turn))
    assert phase_at(frequency, response, 1e7) == pytest.approx(-400, abs=1e-9)
    assert phase_at(frequency, response, 1e5) == pytest.approx(-200, abs=1e-9)


def test_phase_in_degrees_is_interpolated_in_log_frequency():
    assert phase_at([1e6, 100e6], [170, 30], 10e6) == pytest.approx(-70)
    assert phase_at([1e6, 10e6, 100e6], [-170, 120, 50], 10e6) == pytest.approx(-70)


# ------------------------------------------------------------------------------
# Gain error
# ------------------------------------------------------------------------------

FREQUENCY = [1e3, 10e3, 100e3, 1e6, 10e6]


@pytest.mark.parametrize("gains", [(0, 0.3, -0.4, 0, 0), (0, -0.4, 0.3, 0, 0)], ids=["rise first", "fall first"])
def test_largest_gain_error_in_either_order(gains):
    assert gain_error_db(FREQUENCY, from_db(*gains), 10e3, 1e6) == pytest.approx(0.4)


def test_gain_error_outside_the_band_is_ignored():
    gains = from_db(-2, 0.3, -0.1, 0.2, 5)
    assert gain_error_db(FREQUENCY, gains, 10e3, 1e6) == pytest.approx(0.3)


def test_gain_error_at_a_band_edge_between_samples():
    # Halfway in log f between 0.2 dB and 1.0 dB
    gains = from_db(0, 0, 0, 0.2, 1.0)
    assert gain_error_db(FREQUENCY, gains, 10e3, math.sqrt(10) * 1e6) == pytest.approx(0.6)


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

GOOD_F = [1e6, 2e6, 4e6]
GOOD_M = from_db(0, -2, -6)

GARBLED = [
    ("unequal length",   [1e6, 2e6],           GOOD_M,                  "2 frequencies but 3"),
    ("one point",        [1e6],                [1.0],                   "at least 2 points"),
    ("no points",        [],                   [],                      "at least 2 points"),
    ("repeated",         [1e6, 2e6, 2e6],      GOOD_M,                  "not strictly rising"),
    ("falling",          [4e6, 2e6, 1e6],      GOOD_M,                  "not strictly rising"),
    ("nan frequency",    [1e6, math.nan, 4e6], GOOD_M,                  "nan or inf"),
    ("inf response",     GOOD_F,               [1.0, math.inf, 0.1],    "nan or inf"),
    ("nan response",     GOOD_F,               [1.0, 0.5, math.nan],    "nan or inf"),
    ("zero frequency",   [0, 2e6, 4e6],        GOOD_M,                  "must be positive"),
    ("negative",         GOOD_F,               [1.0, -0.5, 0.1],        "negative magnitude"),
    ("two-dimensional",  [GOOD_F],             [GOOD_M],                "1-D"),
]


@pytest.mark.parametrize("label, frequency, magnitude, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_input_is_refused_by_the_pole(label, frequency, magnitude, message):
    with pytest.raises(DesignError, match=message):
        pole_frequency(frequency, magnitude)


@pytest.mark.parametrize("label, frequency, magnitude, message", GARBLED, ids=[case[0] for case in GARBLED])
def test_garbled_input_is_refused_by_the_gain_error(label, frequency, magnitude, message):
    with pytest.raises(DesignError, match=message):
        gain_error_db(frequency, magnitude, 1e6, 2e6)


@pytest.mark.parametrize("label, frequency, magnitude, message",
                         [case for case in GARBLED if case[0] != "negative"],
                         ids=[case[0] for case in GARBLED if case[0] != "negative"])
def test_garbled_input_is_refused_by_the_phase(label, frequency, magnitude, message):
    with pytest.raises(DesignError, match=message):
        phase_at(frequency, np.asarray(magnitude, dtype=complex), 2e6)


def test_a_magnitude_at_zero_first_has_no_reference():
    with pytest.raises(DesignError, match="first sample has zero magnitude"):
        pole_frequency(GOOD_F, [0.0, 0.5, 0.1])


@pytest.mark.parametrize("at", [0.99e6, 4.01e6])
def test_phase_outside_the_samples_is_refused(at):
    with pytest.raises(DesignError, match="outside the samples"):
        phase_at(GOOD_F, [0, -10, -20], at)


@pytest.mark.parametrize("low, high", [(0.5e6, 2e6), (1e6, 5e6)])
def test_a_band_beyond_the_samples_is_refused(low, high):
    with pytest.raises(DesignError, match="band edge"):
        gain_error_db(GOOD_F, GOOD_M, low, high)


def test_a_reversed_band_is_refused():
    with pytest.raises(DesignError, match="reversed"):
        gain_error_db(GOOD_F, GOOD_M, 2e6, 1e6)


def test_a_zero_magnitude_in_the_band_is_refused():
    with pytest.raises(DesignError, match="zero magnitude in the band"):
        gain_error_db([1e4, 1e5, 1e6], [1.0, 0.0, 1.0], 1e4, 1e6)
