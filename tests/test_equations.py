# ==============================================================================
# test_equations.py  Design equations and the section's behavioural model
# ==============================================================================
import cmath
import math
import tomllib
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from altphase_sizer import DesignError
from altphase_sizer.equations import (Section, budget_misses, cascade, figures, first_order,
                                      k_factor, matched_r1, section_capacitor, transconductance)
from altphase_sizer.measure.response import phase_at

EXAMPLES = tomllib.loads((Path(__file__).parent / "fixtures" / "mcbta_examples.toml").read_text())

R1 = 3e3
GM = 1 / R1
POLE_HZ = 10e6
C1 = GM / (2 * math.pi * POLE_HZ)
IDEAL = Section(gm=GM, r1=R1, c1=C1)


def with_parasitics(**values):
    return replace(IDEAL, **values)


def printed(value, text):
    """`value` rounded to as many decimals as `text` shows."""
    decimals = len(text.split(".")[1]) if "." in text else 0
    return round(value, decimals) == float(text)


def db(value):
    return 20 * math.log10(abs(value))


# ------------------------------------------------------------------------------
# Design equations
# ------------------------------------------------------------------------------

def test_k_factor_and_transconductance():
    k = k_factor(200e-6, 10e-6, 1e-6)
    assert k == pytest.approx(1e-3)
    assert transconductance(20e-6, k) == pytest.approx(2e-4)


def test_first_order_example_of_the_paper():
    example = EXAMPLES["first_order"]
    gm = float(example["gm_ms"]) * 1e-3
    wc = 2 * math.pi * float(example["f_mhz"]) * 1e6
    assert printed(matched_r1(gm) / 1e3, example["r1_kohm"])
    assert printed(section_capacitor(gm, 1, wc) * 1e12, example["c_pf"])


def test_fourth_order_example_of_the_paper():
    example = EXAMPLES["fourth_order"]
    gm = float(example["gm_ms"]) * 1e-3
    wc = 2 * math.pi * float(example["f_mhz"]) * 1e6
    assert printed(matched_r1(gm) / 1e3, example["r_kohm"])
    for pole, capacitor in zip(example["poles"], example["c_pf"], strict=True):
        assert printed(section_capacitor(gm, float(pole), wc) * 1e12, capacitor), pole


def test_ideal_fourth_order_cascade_turns_360_degrees_at_its_corner():
    example = EXAMPLES["fourth_order"]
    gm = float(example["gm_ms"]) * 1e-3
    wc = 2 * math.pi * float(example["f_mhz"]) * 1e6
    sections = [(gm, matched_r1(gm), section_capacitor(gm, float(pole), wc))
                for pole in example["poles"]]

    # The grid starts at 1 Hz so that its first sample stands in for DC.
    frequency = np.geomspace(1, wc / (2 * math.pi), 2001)
    response = cascade(2j * np.pi * frequency, sections)
    assert abs(response[-1]) == pytest.approx(1, abs=1e-12)
    assert phase_at(frequency, response, frequency[-1]) == pytest.approx(-360, abs=0.1)


def test_ideal_section_inverts_at_dc_and_passes_at_high_frequency():
    assert first_order(0, GM, R1, C1) == pytest.approx(-1)
    assert first_order(2j * math.pi * 100e9, GM, R1, C1) == pytest.approx(1, abs=1e-3)


REFUSED = [
    ("gm", lambda: first_order(1j, 0, R1, C1)),
    ("r1", lambda: first_order(1j, GM, -R1, C1)),
    ("c1", lambda: first_order(1j, GM, R1, 0)),
    ("gm", lambda: matched_r1(-GM)),
    ("p", lambda: section_capacitor(GM, 0, 1e6)),
    ("wc", lambda: section_capacitor(GM, 1, -1e6)),
    ("c1", lambda: cascade(1j, [(GM, R1, C1), (GM, R1, math.nan)])),
    ("at least one section", lambda: cascade(1j, [])),
    ("ib", lambda: transconductance(0, 1e-3)),
    ("l", lambda: k_factor(200e-6, 10e-6, 0)),
]


@pytest.mark.parametrize("cause, call", REFUSED, ids=[f"{case[0]}-{n}" for n, case in enumerate(REFUSED)])
def test_a_non_positive_value_is_refused(cause, call):
    with pytest.raises(DesignError, match=cause):
        call()


# ------------------------------------------------------------------------------
# Behavioural model against hand calculations
# ------------------------------------------------------------------------------

def test_ideal_model_is_the_first_order_section():
    section = Section(gm=GM, r1=1.2 * R1, c1=C1)
    frequency = np.array([1e3, 3e6, 10e6, 70e6])
    s = 2j * np.pi * frequency
    assert section.transfer(frequency) == pytest.approx(first_order(s, GM, 1.2 * R1, C1), rel=1e-12)
    assert section.node_n(frequency) == pytest.approx((1 + 1.2) / (s * C1 + GM), rel=1e-12)


def test_output_resistance_at_n_lowers_the_dc_gain():
    x = 0.25
    section = with_parasitics(rn=R1 / x)
    assert abs(section.transfer(0.0)) == pytest.approx((1 - x) / (1 + x), rel=1e-9)


def test_capacitance_on_p_at_600_mhz():
    section = with_parasitics(cp=1 / (2 * math.pi * R1 * 600e6))
    hand = (3j / (1 + 0.05j) - 1) / (1 + 3j)
    assert section.transfer(30e6) == pytest.approx(hand, rel=1e-9)
    assert db(hand) == pytest.approx(-0.142, abs=5e-4)


def test_output_resistance_at_p_of_100_r1():
    section = with_parasitics(rp=100 * R1)
    hand = (3j * 100 / 101 - 1) / (1 + 3j)
    assert section.transfer(30e6) == pytest.approx(hand, rel=1e-9)
    assert db(hand) == pytest.approx(-0.078, abs=5e-4)
    assert section.transfer(0.0) == pytest.approx(-1, rel=1e-12)


def test_conveyor_pole_at_20_times_the_section_pole():
    figure = figures(with_parasitics(conveyor_pole_hz=20 * POLE_HZ))

    # (1 + u)(1 + u/400) = 2 gives u^2 + 401 u - 400 = 0
    u = (-401 + math.sqrt(401 ** 2 + 1600)) / 2
    pole = POLE_HZ * math.sqrt(u)
    absolute = -2 * math.atan(pole / POLE_HZ) - math.atan(pole / (20 * POLE_HZ))
    at_10_khz = -2 * math.atan(1e-3) - math.atan(1e-3 / 20)
    assert math.degrees(absolute) == pytest.approx(-92.7, abs=0.05)
    assert figure["pole_mhz"] == pytest.approx(pole / 1e6, rel=1e-5)
    assert figure["phase_deg"] == pytest.approx(math.degrees(absolute - at_10_khz), abs=0.01)


def test_stage_pole_at_20_times_the_section_pole():
    # At the section pole with h = 1/(1 + j0.05) and gm R1 = 1,
    # T = h (j - 1)/(j + h) = (j - 1)/(j (1 + j0.05) + 1) = (j - 1)/(0.95 + j)
    section = with_parasitics(stage_pole_hz=20 * POLE_HZ)
    hand = (1j - 1) / (0.95 + 1j)
    assert section.transfer(POLE_HZ) == pytest.approx(hand, rel=1e-9)
    assert db(hand) == pytest.approx(0.217, abs=5e-4)


def test_input_impedance_of_the_conveyor_loop():
    # 1000/(1 + j10) = (1000 - j10000)/101, so Zin = 20 kohm 101/abs(1101 - j10000)
    section = with_parasitics(w_resistance=20e3, loop_gain=1000, loop_pole_hz=100e3)
    hand = 20e3 * 101 / math.hypot(1101, 10000)
    assert figures(section)["zin_ohm"] == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(200.8, abs=0.05)


def test_capacitance_at_n_adds_to_c1():
    figure = figures(with_parasitics(cn=0.1 * C1))
    assert figure["pole_mhz"] == pytest.approx(10 / 1.1, rel=1e-5)
    assert figure["excess_phase_deg"] == pytest.approx(0, abs=1e-3)


def test_conveyor_gain_scales_the_whole_response():
    section = with_parasitics(conveyor_gain=0.99)
    frequency = np.array([10e3, 1e6, 10e6, 30e6])
    gain = 20 * np.log10(np.abs(section.transfer(frequency)))
    assert gain == pytest.approx(np.full(4, 20 * math.log10(0.99)), abs=1e-9)
    assert 20 * math.log10(0.99) == pytest.approx(-0.087, abs=5e-4)


def test_figures_of_the_ideal_section():
    figure = figures(IDEAL)
    assert figure["pole_mhz"] == pytest.approx(10, rel=1e-5)
    assert figure["phase_deg"] == pytest.approx(-90 + 2 * math.degrees(math.atan(1e-3)), abs=1e-3)
    assert figure["gain_error_db"] == pytest.approx(0, abs=1e-9)
    assert figure["excess_phase_deg"] == pytest.approx(0, abs=1e-3)
    assert figure["zin_ohm"] == 0
    assert figure["gm_r1_eff"] == pytest.approx(1)
    assert figure["r1_cp_pole_mhz"] == math.inf


def test_a_section_refuses_a_bad_field():
    with pytest.raises(DesignError, match="rn must be positive"):
        with_parasitics(rn=0)
    with pytest.raises(DesignError, match="cp must not be negative"):
        with_parasitics(cp=-1e-15)
    with pytest.raises(DesignError, match="gm must be a number"):
        with_parasitics(gm=math.nan)
    with pytest.raises(TypeError, match="rq"):
        Section(gm=GM, r1=R1, c1=C1, rq=1e6)


# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

CP_AT_600_MHZ = 1 / (2 * math.pi * R1 * 600e6)

# Each budget once just inside and once just past its limit. A conveyor pole
# that moves the 30 MHz gain also costs excess phase, so that case is held by
# a DC gain just under 1 and a pole near 670 MHz.
BUDGETS = [
    ("excess_phase_deg",          {"conveyor_pole_hz": 226e6}, {"conveyor_pole_hz": 221e6}),
    ("r1_cp_pole_mhz",            {"cp": CP_AT_600_MHZ / 1.01}, {"cp": CP_AT_600_MHZ * 1.01}),
    ("gm_r1_error",               {"r1": 1.029 * R1},          {"r1": 1.031 * R1}),
    ("gm_r1_error",               {"r1": 0.971 * R1},          {"r1": 0.969 * R1}),
    ("rn_over_r1",                {"rn": 101 * R1},            {"rn": 99 * R1}),
    ("rp_over_r1",                {"rp": 101 * R1},            {"rp": 99 * R1}),
    ("conveyor_gain_error",       {"conveyor_gain": 0.991},    {"conveyor_gain": 0.989}),
    ("conveyor_gain_error",       {"conveyor_gain": 1.009},    {"conveyor_gain": 1.011}),
    ("conveyor_gain_error",       {"conveyor_gain": 0.991, "conveyor_pole_hz": 700e6},
                                  {"conveyor_gain": 0.991, "conveyor_pole_hz": 640e6}),
    ("zin_ohm",                   {"w_resistance": 4900, "loop_gain": 1000, "loop_pole_hz": 100e3},
                                  {"w_resistance": 5100, "loop_gain": 1000, "loop_pole_hz": 100e3}),
]


def missed(section):
    return [name for name, _, _ in budget_misses(section)]


def test_the_ideal_section_meets_every_budget():
    assert budget_misses(IDEAL) == []


@pytest.mark.parametrize("budget, inside, past", BUDGETS, ids=[f"{case[0]}-{n}" for n, case in enumerate(BUDGETS)])
def test_a_budget_is_met_inside_and_missed_past_its_limit(budget, inside, past):
    assert missed(with_parasitics(**inside)) == []
    assert missed(with_parasitics(**past)) == [budget]


def test_two_missed_budgets_are_both_reported():
    misses = budget_misses(with_parasitics(rn=50 * R1, cp=2 * CP_AT_600_MHZ))
    assert sorted(name for name, _, _ in misses) == ["r1_cp_pole_mhz", "rn_over_r1"]
    assert dict((name, (value, limit)) for name, value, limit in misses) == {
        "rn_over_r1":     (pytest.approx(50), 100),
        "r1_cp_pole_mhz": (pytest.approx(300), 600),
    }
