# ==============================================================================
# test_point.py  Design-point sweep of the all-pass section
# ==============================================================================
import math

import numpy as np
import pytest

from altphase_sizer import DesignError, lut
from altphase_sizer.sizing import point

import gds_probe

TABLES = str(gds_probe.ROOT / "build" / "lut")


@pytest.fixture(scope="module")
def typical():
    return lut.load("pfet_01v8_lvt", "tt", 27, TABLES)


# ------------------------------------------------------------------------------
# Passive and device terms
# ------------------------------------------------------------------------------

def test_resistance_factor_by_hand():
    assert point.resistance_factor(point.lookup_condition("tt")) == pytest.approx(1.0, abs=1e-12)

    # 370/325 ohm/sq with the body's tc1 and tc2 from 27 C down to -40 C
    def thermal(temp):
        return 1 + 0.514e-3 * (temp - 30) + 1.22e-6 * (temp - 30) ** 2
    cold = point.lookup_condition("slow_cold")
    assert point.resistance_factor(cold) == pytest.approx(370 / 325 * thermal(-40) / thermal(27), rel=1e-9)
    assert point.resistance_factor(cold) == pytest.approx(1.1060, abs=1e-4)


def test_an_unknown_condition_is_refused():
    with pytest.raises(DesignError, match="no condition named 'nokit'"):
        point.lookup_condition("nokit")


def test_bias_for_gm_agrees_with_the_table(typical):
    vgs, current = point.bias_for_gm(typical, 40.0, 0.5, 0.25, 0.0, 400e-6)
    assert typical.at("gm", 0.5, vgs, 0.25) * 40 == pytest.approx(400e-6, rel=2e-3)
    assert typical.at("id", 0.5, vgs, 0.25) * 40 == pytest.approx(current, rel=1e-9)


def test_a_gm_beyond_the_device_is_refused(typical):
    top = float(np.max(np.exp(typical.curve("gm", 0.5, 0.25)))) * 2.0
    with pytest.raises(DesignError, match="no bias gives gm"):
        point.bias_for_gm(typical, 2.0, 0.5, 0.25, 0.0, top * 1.01)


# ------------------------------------------------------------------------------
# Third harmonic of a pair
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("share", [0.3, 0.5])
def test_third_harmonic_of_a_weak_inversion_pair_by_hand(typical, share):
    # tanh(b sin t) has a third harmonic of b^2/12 of its fundamental; a very
    # wide pair at 20 uA peak stays in weak inversion
    expected = 100 * share ** 2 / 12
    assert point.third_harmonic(typical, 1e4, 0.5, 0.25, 0.0, 20e-6 / share) == pytest.approx(expected, rel=0.1)


def test_more_tail_gives_less_third_harmonic(typical):
    small = point.third_harmonic(typical, 1e4, 0.5, 0.25, 0.0, 50e-6)
    large = point.third_harmonic(typical, 1e4, 0.5, 0.25, 0.0, 80e-6)
    assert large < small / 2


def test_a_tail_below_the_peak_is_refused(typical):
    with pytest.raises(DesignError, match="can't deliver 20.0 uA peak"):
        point.third_harmonic(typical, 50.0, 0.5, 0.25, 0.0, 19.9e-6)


def test_the_pair_transfer_is_odd(typical):
    out = point.pair_transfer(typical, 50.0, 0.5, 0.25, 0.0, 60e-6, np.array([-0.1, 0.0, 0.1]))
    assert out[1] == pytest.approx(0.0, abs=1e-12)
    assert out[0] == pytest.approx(-out[2], rel=1e-6)
    assert 0 < out[2] < 60e-6


# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------

def bias(condition="slow", **values):
    figures = {"condition": point.lookup_condition(condition), "vsg": 0.55, "pair_sat": 0.10, "tail_sat": 0.12,
               "cascode_sat": 0.09, "nmos_sat": 0.20}
    figures.update(values)
    return figures


def test_window_by_hand():
    stage = point.Stage()
    condition = point.lookup_condition("slow")
    swing = 20e-6 * 3000 * point.resistance_factor(condition)
    window = point.window(bias(), stage, 3000)
    assert window["lower_v"] == pytest.approx(0.20 + 2 * swing, abs=1e-12)
    assert window["upper_v"] == pytest.approx(1.35 - 0.12 - 0.55 - 1.5 * swing, abs=1e-12)
    assert window["stack_v"] == pytest.approx(0.55 - 0.5 * swing - 0.10 - 0.09, abs=1e-12)
    assert window["width_v"] == pytest.approx(min(window["upper_v"] - window["lower_v"], window["stack_v"]))


def test_a_short_stack_narrows_the_window():
    stage = point.Stage()
    wide, short = point.window(bias(), stage, 3000), point.window(bias(vsg=0.30, tail_sat=0.37), stage, 3000)
    assert wide["upper_v"] == pytest.approx(short["upper_v"])
    assert short["width_v"] == pytest.approx(short["stack_v"]) and short["stack_v"] < wide["stack_v"]


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_shared_window_takes_the_highest_lower_and_the_lowest_upper_share(order):
    windows = {"slow": {"vdd": 1.35, "lower_v": 0.405, "upper_v": 0.54},
               "fast": {"vdd": 1.65, "lower_v": 0.33, "upper_v": 0.825}}
    lower, upper = point.shared({name: windows[name] for name in order})
    assert lower == pytest.approx(0.30) and upper == pytest.approx(0.40)


# ------------------------------------------------------------------------------
# Budgets and the pick
# ------------------------------------------------------------------------------

LIMITS = {"supply": ("supply_a", "max", 380e-6), "window": ("window_v", "min", 0.05),
          "common": ("common_v", "min", 0.05), "cp": ("cp_f", "max", 88.4e-15), "thd": ("thd_pct", "max", 0.5)}
FIGURES = {"supply_a": 370e-6, "window_v": 0.06, "common_v": 0.07, "cp_f": 80e-15, "thd_pct": 0.4}
JUST = {"supply_a": 380e-6, "window_v": 0.05, "common_v": 0.05, "cp_f": 88.4e-15, "thd_pct": 0.5}
PAST = {"supply_a": 380.1e-6, "window_v": 0.0499, "common_v": 0.0499, "cp_f": 88.5e-15, "thd_pct": 0.501}


@pytest.mark.parametrize("name", list(LIMITS))
def test_each_budget_just_inside_and_just_outside(name):
    figure = LIMITS[name][0]
    assert point.margins({**FIGURES, figure: JUST[figure]}, LIMITS)[name] == pytest.approx(0.0, abs=1e-12)
    assert point.margins({**FIGURES, figure: PAST[figure]}, LIMITS)[name] < 0
    assert all(margin > 0 for margin in point.margins(FIGURES, LIMITS).values())


def test_the_capacitance_budget_is_the_r1_cp_pole_by_hand():
    # 1 / (2 pi 600 MHz 3 kohm) = 88.4 fF
    assert 1 / (2 * math.pi * point.R1_CP_POLE_HZ * 3000) == pytest.approx(88.42e-15, rel=1e-3)


def candidate(r1, gm_id, **margins):
    values = {name: 0.1 for name in point.BUDGETS}
    values.update(margins)
    figures = dict(FIGURES)
    return {"r1_ohm": r1, "gm_id": gm_id, "margins": values, "figures": figures, "limits": LIMITS}


@pytest.mark.parametrize("reverse", [False, True])
def test_the_pick_takes_the_largest_least_margin_in_either_order(reverse):
    narrow, wide = candidate(3000, 14, supply=0.02), candidate(3400, 15, thd=0.08)
    points = [narrow, wide][::-1] if reverse else [narrow, wide]
    assert point.pick(points) is wide


def test_the_pick_takes_the_first_on_a_tie():
    first, second = candidate(3000, 14), candidate(3400, 15)
    assert point.pick([first, second]) is first
    assert point.pick([second, first]) is second


def test_a_point_outside_one_budget_is_never_picked():
    outside, inside = candidate(3000, 14, cp=-0.001), candidate(3400, 15, supply=0.001)
    assert point.pick([outside, inside]) is inside


def test_an_empty_region_names_the_budget_that_no_point_meets():
    points = [candidate(3000, 14, supply=-0.05), candidate(3400, 15, supply=-0.02, thd=-0.1)]
    with pytest.raises(DesignError, match=r"no point of the sweep meets the supply budget \(best .* R1 3400 ohm"):
        point.pick(points)


def test_budgets_met_apart_but_never_together_are_named():
    points = [candidate(3000, 14, supply=-0.05), candidate(3400, 15, thd=-0.1)]
    with pytest.raises(DesignError, match="each of supply, thd is met somewhere, never together"):
        point.pick(points)


def test_a_sweep_without_any_bias_is_refused():
    with pytest.raises(DesignError, match="could be evaluated: no bias"):
        point.pick([{"r1_ohm": 3000, "gm_id": 14, "error": "no bias gives gm", "margins": {}}])


def test_the_region_marks_the_pick_and_the_misses():
    points = [candidate(3000, 15, supply=-0.1, cp=-0.2), candidate(3400, 15), candidate(3800, 15)]
    lines = point.region_text(points, (3400, 15))
    assert lines[1].split() == ["15", "SC", "*", "+"]


def test_missing_conveyor_currents_are_refused():
    tables = {(kind, corner, temp): lut.load(kind, corner, temp, TABLES)
              for kind in ("nfet_01v8_lvt", "pfet_01v8_lvt") for corner, temp in point.TABLE_KEYS}
    conveyor = {condition.name: 80e-6 for condition in point.CONDITIONS if condition.name != "fast_hot"}
    with pytest.raises(DesignError, match="no conveyor current at fast_hot"):
        point.evaluate(tables, point.Stage(), point.Point(3400, 15), conveyor)


# ------------------------------------------------------------------------------
# Model against the schematic
# ------------------------------------------------------------------------------

CASES = gds_probe.ROOT / "tests" / "cases" / "design_point"


@pytest.fixture(scope="module")
def run_r():
    import tomllib
    from altphase_sizer.sizing import allpass

    case = tomllib.loads((CASES / "run_r.toml").read_text())
    tables = {(kind, corner, temp): lut.load(kind, corner, temp, TABLES)
              for kind in ("nfet_01v8_lvt", "pfet_01v8_lvt") for corner, temp in point.TABLE_KEYS}
    chosen = point.Point(case["point"]["r1_ohm"], case["point"]["gm_id"])
    return case, tables, allpass.STAGE, chosen


@pytest.mark.parametrize("corner", ["tt", "slow", "fast", "slow_passives_low", "slow_cold", "fast_hot"])
def test_the_window_edges_follow_the_schematic(run_r, corner):
    # within the spread of the margins that set the model's edge offsets
    case, tables, stage, chosen = run_r
    condition, level = point.lookup_condition(corner), case["point"]["level"]
    window = point.window(point.bias_at(tables, stage, chosen, condition, level), stage, chosen.r1)
    simulated = case["corner"][corner]
    assert (window["upper_v"] - level * condition.vdd) * 1e3 == pytest.approx(simulated["tail_mv"], abs=45)
    assert (level * condition.vdd - window["lower_v"]) * 1e3 == pytest.approx(simulated["nmos_mv"], abs=45)
    assert window["stack_v"] * 1e3 == pytest.approx(simulated["stack_mv"], abs=45)


@pytest.mark.parametrize("corner", ["tt", "slow_passives_low", "slow_cold", "fast_hot"])
def test_the_supply_branches_follow_the_schematic(run_r, corner):
    case, tables, stage, chosen = run_r
    branches = point.supply(tables, stage, chosen, point.lookup_condition(corner), case["point"]["level"],
                            {corner: 0.0})
    simulated = case["corner"][corner]
    # the model reads 14% high at fast and hot, where the pair's gm/ID is lowest
    assert branches["stage"] * 1e6 == pytest.approx(simulated["stage_ua"], rel=0.15)
    assert branches["r1_pair"] * 1e6 == pytest.approx(simulated["r1_pair_ua"], rel=0.05)
    assert branches["divider"] * 1e6 == pytest.approx(simulated["divider_ua"], rel=0.1)


def test_the_capacitance_on_p_follows_the_schematic(run_r):
    case, tables, stage, chosen = run_r
    figures = point.evaluate(tables, stage, chosen, {name: 0.0 for name in
                                                     (condition.name for condition in point.CONDITIONS)})
    assert figures["figures"]["cp_f"] * 1e15 == pytest.approx(case["corner"]["tt"]["cp_ff"], rel=0.15)


@pytest.mark.parametrize("corner, low, high", [("tt", 0.6, 1.6), ("slow", 0.6, 1.6), ("slow_cold", 0.5, 1.0)])
def test_the_thd_share_follows_the_schematic(run_r, corner, low, high):
    # At slow and cold the tail's margin is 26 mV and its current follows the
    # common mode, which the model of the pair alone leaves out, so the model
    # reads low there
    case, tables, stage, chosen = run_r
    condition = point.lookup_condition(corner)
    bias = point.bias_at(tables, stage, chosen, condition, case["point"]["level"])
    share = stage.thd_gain * point.HARMONIC_GAIN * point.third_harmonic(
        tables[("pfet_01v8_lvt", condition.process, condition.temp)], bias["width_um"], stage.pair_l,
        stage.pair_vds, bias["vsb"], 2 * bias["side_a"])
    assert low < share / case["corner"][corner]["stage_thd_pct"] < high
