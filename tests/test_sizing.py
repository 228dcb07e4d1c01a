# ==============================================================================
# test_sizing.py  Sizing of the all-pass section
# ==============================================================================
import json
import re
import shutil
import tomllib
import subprocess

import numpy as np
import pytest

from altphase_sizer import DesignError, cli, lut
from altphase_sizer.kit import model_library
from altphase_sizer.measure.response import pole_frequency
from altphase_sizer.sizing import allpass
from altphase_sizer.sizing import point as design_point

import gds_probe

TABLES  = str(gds_probe.ROOT / "build" / "lut")
BENCHES = gds_probe.ROOT / "benches"


def run_deck(deck, timeout=120):
    """ngspice's output of `deck`, run in its folder with the kit's start-up settings."""
    (deck.parent / ".spiceinit").write_text(lut.SPICEINIT)
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, capture_output=True, text=True,
                         timeout=timeout)
    assert run.returncode == 0, run.stdout[-2000:]
    return run.stdout


def echoed(output, name):
    """The one value that a deck printed as 'name = value'."""
    values = re.findall(rf"^{name} = (\S+)$", output, re.M)
    assert len(values) == 1, f"{name} printed {len(values)} times"
    return float(values[0])


def request(**values):
    return allpass.Request(tables=TABLES, point=allpass.CHOSEN_POINT, **values)


@pytest.fixture(scope="module")
def design():
    return allpass.size(request())


# ------------------------------------------------------------------------------
# Default section
# ------------------------------------------------------------------------------

def test_default_section_meets_its_budgets(design):
    assert {name for name, _, _ in design["budget_misses"]} <= set(allpass.REPORTED_BUDGETS)
    assert 2500 < design["r1_ohm"] < 3500
    assert 0.25 < design["reference_ratio"] < 0.45
    assert design["servo_resistor_ohm"] == pytest.approx(allpass.SERVO_SCALE * allpass.SERVO_RATIO * design["r1_ohm"], rel=1e-9)
    corners = [corner["name"] for config in ("allpass.toml", "allpass.limits.toml")
               for corner in tomllib.loads((gds_probe.ROOT / "signoff" / config).read_text()).get("corner", [])]
    assert sorted(corners) == ["fast", "fast_hot", "fast_passives_high", "slow", "slow_cold",
                               "slow_cold_passives_low", "slow_passives_low", "tt", "tt_low_supply",
                               "tt_low_supply_cold"]
    for name in corners:
        assert design["windows"][name]["width_v"] >= design_point.WINDOW_MIN_V, name
    for window in design["windows"].values():
        assert window["lower_v"] < window["reference_v"] < window["upper_v"]


# A listed miss: the model's output resistance at p, with the conveyor's
# quiescent current raised for the gain from 50 fF, takes 0.146% off gm R1'
# (0.9426 against 0.9440), while study_section gives 0.072% on the schematic
# (Study of the first-order all-pass section, section 10.10).
@pytest.mark.xfail(strict=True, reason="the model loads R1 by 0.146% at p, against 0.1%")
def test_the_model_takes_gm_r1_from_the_servo(design):
    assert design["model"]["gm_r1_eff"] == pytest.approx(allpass.SERVO_COMPRESSION / allpass.SERVO_RATIO, rel=1e-3)


def test_the_conveyor_reference_has_no_resistor(design):
    reference, devices = design["reference"], design["devices"]
    assert "rw" not in design["resistors"]
    assert reference["current_a"] == allpass.REFERENCE_SLOW_A and reference["corner"] == "slow"
    assert devices["reference_gate"]["w"] == reference["gate_w_um"]
    assert devices["reference_triode"]["w"] == pytest.approx(allpass.TRIODE_RATIO * reference["gate_w_um"])
    assert devices["reference_wide"]["w"] == allpass.REFERENCE_RATIO * devices["reference_diode"]["w"]
    assert 0.05 < reference["drop_v"] < reference["gate_v"]


def test_the_reference_core_runs_at_its_share_of_the_copy(design):
    reference, devices = design["reference"], design["devices"]
    assert reference["core_a"] == pytest.approx(allpass.CORE_SHARE * reference["current_a"])
    assert devices["core_p"]["w"] == pytest.approx(allpass.CORE_SHARE * devices["reference_p"]["w"])
    assert devices["core_p"]["l"] == devices["reference_p"]["l"]


def test_the_cascode_gate_feed_is_a_share_of_the_tail_line(design):
    devices = design["devices"]
    assert devices["cascode_feed"]["l"] == devices["tail_diode"]["l"]
    assert devices["cascode_feed"]["w"] / devices["tail_diode"]["w"] == pytest.approx(
        allpass.FEED_A / allpass.LINE_A, rel=0.02)


def test_the_benches_take_the_level_and_the_target_from_the_sizing(design):
    targets = (gds_probe.ROOT / "cells" / "allpass_targets.spice").read_text()
    assert re.findall(r"^\.param ref = (\S+)$", targets, re.M) == [f"{design['reference_ratio']:.6g}"]
    assert re.findall(r"^\.param pole_target_hz = (\S+)$", targets, re.M) == [
        f"{design['request']['pole_hz']:.6g}"]
    for deck in sorted(BENCHES.glob("*.sp")):
        text = deck.read_text()
        if "{ref*vdd}" in text or "trim_search.inc" in text:
            assert re.findall(r"^\.include (\S+)$", text, re.M)[0] == "../cells/allpass_targets.spice", deck.name
        assert not re.findall(r"^\.param (ref|pole_target_hz)\b", text, re.M), deck.name
    for include in sorted(BENCHES.glob("*.inc")):
        assert "10e6" not in include.read_text() and "100k" not in include.read_text(), include.name


def test_the_makefile_sizes_at_the_chosen_point():
    makefile = (gds_probe.ROOT / "Makefile").read_text()
    r1, gm_id = allpass.CHOSEN_POINT
    assert re.findall(r"^POINT\s*:=\s*(\S+)$", makefile, re.M) == [f"{r1:g},{gm_id:g}"]


def test_an_empty_region_stops_the_sizing_with_the_budgets():
    # no point of the grid holds the THD share at slow and cold within the supply
    with pytest.raises(DesignError, match="no point of the sweep meets"):
        allpass.size(allpass.Request(tables=TABLES))


def test_the_chosen_point_reports_its_misses(design):
    text = allpass.report(design)
    missed = [name for name, margin in design["design_point"]["chosen"]["margins"].items() if margin < 0]
    # the window misses at the fast and hot crossing at 1.35 V, which is not a corner yet
    assert missed == ["supply", "window", "thd"]
    assert min(design["windows"], key=lambda name: design["windows"][name]["width_v"]) == "fast_hot_low"
    for name in missed:
        assert f"miss: the {name} budget" in text


@pytest.mark.parametrize("point", [(1499.0, 12.8), (2490.0, 20.01), (6001.0, 12.8), (2490.0, 7.99),
                                   (float("nan"), 12.8), (2600.0, float("inf"))])
def test_a_point_outside_the_model_is_refused(point):
    with pytest.raises(DesignError, match="outside the 1500 to 6000 ohm and 8 to 20"):
        allpass.size(allpass.Request(tables=TABLES, point=point))


def test_a_point_that_the_drawn_pair_can_not_take_is_refused():
    # 2 kohm at the same gm/ID needs 2600/2000 of the drawn width
    with pytest.raises(DesignError, match=r"needs 6\d\.\d um per side, but 2 allpass_pair cells of W = 24 um"):
        allpass.size(allpass.Request(tables=TABLES, point=(2000.0, 12.8)))


def test_trim_covers_the_passive_spread(design):
    spread = design["c1"]["spread"].values()
    assert allpass.TRIM_FLOOR <= min(spread) and max(spread) <= allpass.TRIM_FLOOR + 31 * allpass.TRIM_STEP


# ------------------------------------------------------------------------------
# Refused requests
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("pole", [4.99e6, 42.01e6])
def test_a_pole_just_outside_the_range_is_refused(pole):
    with pytest.raises(DesignError, match="outside the 5 to 42 MHz"):
        allpass.size(request(pole_hz=pole))


# A listed miss: at 5 MHz the model's gain error is 0.505 dB against 0.5, as
# the gain to 30 MHz nears the model's gm R1' of 0.9426; the model meets its
# budgets from 5.9 MHz (Study of the first-order all-pass section, section 10.10).
@pytest.mark.parametrize("pole", [
    pytest.param(5e6, marks=pytest.mark.xfail(strict=True, raises=DesignError,
                                              reason="0.505 dB gain error in the model at 5 MHz")),
    42e6])
def test_a_pole_at_either_end_of_the_range_meets_its_budgets(pole):
    design = allpass.size(request(pole_hz=pole))
    assert {name for name, _, _ in design["budget_misses"]} <= set(allpass.REPORTED_BUDGETS)
    assert design["model"]["pole_mhz"] == pytest.approx(pole / 1e6, rel=0.06)


def test_the_gain_and_phase_budgets_fail_just_above_the_range(monkeypatch):
    # with the range opened, 48 MHz misses the excess phase budget at every cascode choice
    monkeypatch.setattr(allpass, "POLE_RANGE_HZ", (1e6, 100e6))
    with pytest.raises(DesignError, match="can't meet the section's budgets"):
        allpass.size(request(pole_hz=48e6))


def test_a_refused_request_writes_nothing(tmp_path, capsys):
    out = tmp_path / "size"
    assert cli.main(["size", "allpass", "--pole", "150", "--tables", TABLES, "--out", str(out)]) == 2
    assert not out.exists()
    assert "pole" in capsys.readouterr().err


def test_missing_tables_are_refused(tmp_path):
    with pytest.raises(DesignError):
        allpass.size(allpass.Request(tables=str(tmp_path)))


def test_a_missing_or_garbled_sizing_record_is_refused(tmp_path):
    with pytest.raises(DesignError, match="missing"):
        allpass.load(tmp_path / "allpass.json")
    (tmp_path / "allpass.json").write_text("{ garbled")
    with pytest.raises(DesignError, match="garbled"):
        allpass.load(tmp_path / "allpass.json")


# ------------------------------------------------------------------------------
# Passives against hand values
# ------------------------------------------------------------------------------

def test_bar_resistance_by_hand():
    # 325 ohm/sq over 10.247 um by 0.999 um, plus one head of 345.8312/1.1548 um
    assert allpass.resistor_value(10.0) == pytest.approx(3333.59 + 299.47, abs=0.5)
    assert allpass.resistor_value(allpass.resistor_length(3000)) == pytest.approx(3000, abs=2)


def test_a_bar_too_short_is_refused():
    with pytest.raises(DesignError, match="below 0.5 um"):
        allpass.resistor_length(400)


def test_unit_capacitor_by_hand():
    # 2 fF/um2 over (8 + 0.15) um squared
    assert allpass.mim_value(8.0) == pytest.approx(2e-15 * 8.15 ** 2, rel=1e-9)


# ------------------------------------------------------------------------------
# Triode reference
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def slow_nfet():
    return lut.load("nfet_01v8_lvt", "ss", 85, TABLES)


def solve(table, **change):
    args = {"current": 3.15e-6, "diode": (40.0, 1.0), "ratio": 8, "triode_ratio": 2}
    args.update(change)
    return allpass.solve_triode(table, **args)


def refusal(table, **change):
    try:
        solve(table, **change)
    except DesignError as error:
        return str(error)
    return ""


# Each limit just past and just inside. Just inside the first limit, the drop
# is still below the tables' least VDS.
@pytest.mark.parametrize("past, inside, message", [
    ({"ratio": 1.08}, {"ratio": 1.09}, "leaves no drop"),
    ({"ratio": 3.92}, {"ratio": 3.96}, "below the tables' least VDS"),
    ({"current": 0.31e-6}, {"current": 0.315e-6}, "narrower than the kit's 0.42 um"),
    ({"triode_ratio": 0.396}, {"triode_ratio": 0.398}, "no gate diode up to 100 um"),
], ids=["no drop", "drop", "narrow", "wide"])
def test_a_reference_just_past_a_limit_is_refused(slow_nfet, past, inside, message):
    assert message in refusal(slow_nfet, **past)
    assert message not in refusal(slow_nfet, **inside)


def test_a_reference_just_inside_every_limit_is_sized(slow_nfet):
    for change in ({"ratio": 3.96}, {"current": 0.315e-6}, {"triode_ratio": 0.398}):
        assert solve(slow_nfet, **change)["gate_w_um"] >= 0.42


@pytest.mark.parametrize("change", [{"current": float("nan")}, {"ratio": "8"}, {"diode": (40.0,)},
                                    {"diode": (40.0, -1.0)}, {"triode_ratio": True}],
                         ids=["nan current", "text ratio", "diode without L", "negative L", "bool"])
def test_a_garbled_reference_request_is_refused(slow_nfet, change):
    with pytest.raises(DesignError, match="triode reference"):
        solve(slow_nfet, **change)


class Parabola:
    """A table whose current is 20 uA/V VDS - 40 uA/V2 VDS^2 at every VGS."""

    grid = {"vds": np.array([0.05, 0.1, 0.15])}

    def at(self, quantity, l, vgs, vds, vsb=0.0):
        return 2e-5 * vds - 4e-5 * vds ** 2


@pytest.mark.parametrize("vds", [0.05, 0.076, 0.12, 0.15])
def test_a_triode_current_between_grid_points_follows_its_parabola(vds):
    assert allpass.triode_current_w(Parabola(), 4.0, 0.7, vds) == pytest.approx(2e-5 * vds - 4e-5 * vds ** 2,
                                                                                rel=1e-9)


@pytest.mark.parametrize("vds", [0.049, 0.151])
def test_a_triode_current_off_the_grid_is_refused(vds):
    with pytest.raises(DesignError, match="outside the tables'"):
        allpass.triode_current_w(Parabola(), 4.0, 0.7, vds)


def test_triode_current_against_ngspice(slow_nfet, tmp_path):
    """A 5 um device at ss and 85 C, VGS 0.709 V and VDS 76 mV, as the reference's triode device sits."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    deck = tmp_path / "triode.sp"
    deck.write_text(f"""* triode current of one nfet
.lib {model_library()} ss
.temp 85
vd d 0 0.076
vg g 0 0.709
xt d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=4
.control
op
echo "id_w = $&@m.xt.msky130_fd_pr__nfet_01v8_lvt[id]"
.endc
.end
""")
    simulated = echoed(run_deck(deck), "id_w") / 5
    assert allpass.triode_current_w(slow_nfet, 4.0, 0.709, 0.076) == pytest.approx(simulated, rel=0.01)
    # the tables' own interpolation reads about 6% low here
    assert slow_nfet.at("id", 4.0, 0.709, 0.076) < 0.96 * simulated


# ------------------------------------------------------------------------------
# Model pole against the schematic
# ------------------------------------------------------------------------------

def test_model_pole_matches_the_schematic_at_the_nominal_code(design, tmp_path):
    """The sized schematic's pole at code 12 (1.0 C_nom), found from V(n) by the project's own
    pole finder, is within 10% of the behavioural model's, which catches a factor of 2."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    cells = gds_probe.ROOT / "cells"
    deck = tmp_path / "pole.sp"
    deck.write_text(f"""* pole of the sized section at tt
.lib {model_library()} tt
.include {cells / 'allpass_pair.spice'}
.include {cells / 'allpass.spice'}
.temp 27
xdut vdd 0 in out 0 0 vdd vdd 0 0 0 0 vdd 0 0 0 vdd tune allpass
vsupply vdd 0 1.5
iin 0 in dc 0 ac 1
vout out 0 dc {design['reference_ratio'] * 1.5}
.control
ac dec 100 10k 1g
let zn = mag(v(xdut.n))
wrdata {tmp_path / 'zn.txt'} zn
.endc
.end
""")
    run_deck(deck, timeout=300)
    data = np.loadtxt(tmp_path / "zn.txt")
    pole = pole_frequency(data[:, 0], data[:, 1])
    assert pole == pytest.approx(design["model"]["pole_mhz"] * 1e6, rel=0.10)


# ------------------------------------------------------------------------------
# Cascode choice
# ------------------------------------------------------------------------------

def fake_design(misses):
    return {"budget_misses": misses}


def test_the_first_choice_that_meets_every_budget_is_kept():
    designs = {(0.5, 14.0): fake_design([("excess_phase_deg", 2.6, 2.5)]), (1.0, 12.0): fake_design([]),
               (1.5, 10.0): fake_design([])}
    kept = allpass.first_met(list(designs), lambda l, gm_id: designs[(l, gm_id)])
    assert kept is designs[(1.0, 12.0)]


def test_no_choice_that_meets_the_budgets_names_every_miss():
    designs = {(0.5, 14.0): fake_design([("excess_phase_deg", 2.57, 2.5)]),
               (1.0, 12.0): fake_design([("phase_deg", -103.0, -95.0)])}
    with pytest.raises(DesignError) as error:
        allpass.first_met(list(designs), lambda l, gm_id: designs[(l, gm_id)])
    message = str(error.value)
    assert "can't meet" in message
    assert "cascode L 0.5 um gm/ID 14: excess_phase_deg 2.57 against 2.5" in message
    assert "cascode L 1 um gm/ID 12: phase_deg -103 against -95" in message


def test_the_sizing_falls_back_to_the_next_cascode(monkeypatch):
    # a cascode of L 2 um at gm/ID 12 misses the excess phase budget at 10 MHz
    monkeypatch.setattr(allpass, "CASCODE_CHOICES", ((2.0, 12.0), (0.5, 14.0)))
    design = allpass.size(request())
    assert (design["cascode_l_um"], design["cascode_gm_id"]) == (0.5, 14.0)


def test_the_sizing_stops_when_no_cascode_meets_the_budgets(monkeypatch):
    monkeypatch.setattr(allpass, "CASCODE_CHOICES", ((2.0, 12.0),))
    with pytest.raises(DesignError, match=r"cascode L 2 um gm/ID 12: excess_phase_deg \d\.\d+ against 2.5"):
        allpass.size(request())


# ------------------------------------------------------------------------------
# Windows
# ------------------------------------------------------------------------------

def window(lower, upper, level):
    return {"lower_v": lower, "upper_v": upper, "reference_v": level}


def test_a_level_outside_a_window_is_a_miss_on_its_side():
    windows = {"inside": window(0.30, 0.50, 0.50), "above": window(0.24, 0.313, 0.3131),
               "below": window(0.31, 0.48, 0.3099)}
    misses = allpass.level_misses(windows)
    assert sorted(misses) == ["above", "below"]
    assert misses["above"] == pytest.approx(0.0001) and misses["below"] == pytest.approx(-0.0001)


def test_the_level_lies_in_every_window_at_the_chosen_point(design):
    assert design["level_misses"] == {}
    assert "miss: the reference level" not in allpass.report(design)


# ------------------------------------------------------------------------------
# Cascode gate shift
# ------------------------------------------------------------------------------

def falling_margins(offsets):
    """Margins that fall as W grows, 0.1 V at W = 5 um plus each corner's offset."""
    return lambda w: {name: 0.5 / w + offset for name, offset in offsets.items()}


def test_the_shift_centres_the_margins_in_the_band():
    w, margins = allpass.shift_width(falling_margins({"tt": 0.0, "slow": 0.01, "fast": -0.01}), 0.42,
                                     band=(0.08, 0.12), step=0.001)
    assert w == pytest.approx(5.0, abs=0.001)
    assert allpass.shift_misses(margins, band=(0.08, 0.12)) == []


def test_the_shift_keeps_the_least_width_when_the_centre_needs_less():
    w, margins = allpass.shift_width(falling_margins({"tt": -0.0199}), 5.0, band=(0.08, 0.12))
    assert w == 5.0 and margins["tt"] == pytest.approx(0.0801)


@pytest.mark.parametrize("offset, edge", [(-0.0201, 0.08), (0.0201, 0.12)])
def test_a_margin_just_past_the_band_is_a_miss(offset, edge):
    margins = {"tt": 0.1, "slow_cold": 0.1 + offset}
    assert allpass.shift_misses(margins, band=(0.08, 0.12)) == [("pair_margin_v at slow_cold", 0.1 + offset, edge)]


def test_a_margin_at_the_band_edge_is_kept():
    assert allpass.shift_misses({"slow": 0.08, "fast": 0.12}, band=(0.08, 0.12)) == []


def test_a_shift_wider_than_the_most_width_is_refused():
    with pytest.raises(DesignError, match="even at W = 100 um"):
        allpass.shift_width(falling_margins({"tt": 0.0951}), 0.42, band=(0.08, 0.12), most_w=100.0)


@pytest.mark.parametrize("margins", [{"tt": float("nan")}, {"tt": "0.1"}, {}, [0.1]],
                         ids=["nan", "text", "empty", "list"])
def test_garbled_margins_are_refused(margins):
    with pytest.raises(DesignError, match="cascode gate shift"):
        allpass.shift_width(lambda w: margins, 0.42)


@pytest.mark.parametrize("band", [(0.12, 0.08), (0.0, 0.1), (0.08, float("inf")), ("0.08", 0.12)])
def test_a_garbled_band_is_refused(band):
    with pytest.raises(DesignError, match="margin band"):
        allpass.shift_misses({"tt": 0.1}, band=band)


def test_the_sized_shift_keeps_the_replica_at_its_scale(design):
    devices = design["devices"]
    for role in ("shift_p", "shift_sink_n", "tail"):
        replica = devices[f"replica_{role}"]
        assert replica["w"] / replica["l"] * allpass.SERVO_SCALE == pytest.approx(
            devices[role]["w"] / devices[role]["l"], rel=0.02)
    assert allpass.shift_misses(design["shift"]["margins_v"]) == []


# ------------------------------------------------------------------------------
# Gain trims
# ------------------------------------------------------------------------------

def bar_ohm(w, l):
    """res_high_po at nominal: one head of 345.8312/(weff + 0.1558) and a body of 325 (l + 0.247)/weff."""
    weff = w - 0.001
    return 345.8312 / (weff + 0.1558) + 325 * (l + 0.247) / weff


def test_every_r1_bar_follows_the_kit_formula(design):
    trim = design["r1_trim"]
    for name in ("ra", "rb"):
        side = trim["sides"][name]
        bar = design["resistors"][name]
        assert bar["w"] == allpass.RESISTOR_W_UM
        assert side["bar_ohm"] == pytest.approx(bar_ohm(bar["w"], bar["l"]), rel=1e-9)
        for bit, segment in enumerate(side["segments"]):
            drawn = design["resistors"][f"{name}_segment{bit}"]
            assert drawn["w"] >= 0.35 and drawn["l"] >= 0.5
            assert segment["ohm"] == pytest.approx(bar_ohm(drawn["w"], drawn["l"]), rel=1e-9)
            assert 345.8312 / (drawn["w"] - 0.001 + 0.1558) <= allpass.HEAD_SHARE * segment["ohm"]


def test_each_r1_step_counts_its_switch_within_the_length_grid(design):
    # A bar is drawn on a 0.01 um length grid, so its step is off by at most half
    # a grid step of body: 325 ohm/sq x 0.005 um / weff.
    for name, side in design["r1_trim"]["sides"].items():
        nominal = side["nominal_ohm"]
        for bit, segment in enumerate(side["segments"]):
            width = design["resistors"][f"{name}_segment{bit}"]["w"]
            switch, residual = segment["switch_ohm"], segment["residual_ohm"]
            assert segment["step_ohm"] == pytest.approx(2 ** bit * allpass.R1_STEP * nominal, rel=1e-12)
            assert segment["ohm"] - residual == pytest.approx(segment["step_ohm"], abs=325 * 0.005 / (width - 0.001))
            assert switch <= allpass.SWITCH_SHARE[bit] * segment["step_ohm"]
            # the small-signal residual stays near the DC one, the switch in parallel with its segment
            assert residual == pytest.approx(allpass.shorted(segment["ohm"], switch), rel=0.25)


def test_the_r1_trim_falls_in_equal_steps(design):
    values = [code["r1_ohm"] for code in design["r1_trim"]["codes"]]
    centre = values[allpass.GAIN_CENTRE]
    # code 8 is the untrimmed R1, within the bars' length grid
    assert centre == pytest.approx(design["r1_ohm"], rel=5e-4)
    steps = np.diff(values) / centre
    assert np.all(steps < 0)
    assert np.max(np.abs(steps + allpass.R1_STEP)) <= allpass.STEP_TOLERANCE
    # 8 steps of 2.5% up and 7 down
    assert values[0] / centre == pytest.approx(1.20, abs=0.002)
    assert values[15] / centre == pytest.approx(0.825, abs=0.002)


def test_the_level_at_p_keeps_its_share_over_the_r1_trim(design):
    codes = design["r1_trim"]["codes"]
    for code in (0, 8, 15):
        assert codes[code]["level"] == pytest.approx(design["reference_ratio"], abs=allpass.LEVEL_TOLERANCE)
        assert codes[code]["ra_ohm"] / codes[8]["ra_ohm"] == pytest.approx(
            codes[code]["rb_ohm"] / codes[8]["rb_ohm"], rel=2e-3)


def test_the_c_pair_tail_rises_in_equal_steps(design):
    devices, trim = design["devices"], design["tail_trim"]
    tail = devices["tail"]
    for code in range(16):
        slices = sum(devices[f"tail_slice{bit}"]["w"] for bit in range(4) if code >> bit & 1)
        drawn = devices["tail_fixed"]["w"] + slices
        assert drawn / tail["w"] == pytest.approx(1 + (code - 8) * allpass.TAIL_STEP, abs=1e-4)
        assert trim["codes"][code] == pytest.approx(drawn / tail["w"], rel=1e-12)
    assert devices["tail_fixed"]["w"] + devices["tail_slice3"]["w"] == pytest.approx(tail["w"], abs=1e-9)
    for bit, piece in enumerate(trim["slices"]):
        slice_device, switch = devices[f"tail_slice{bit}"], devices[f"slice_switch{bit}"]
        assert (slice_device["device"], slice_device["l"]) == (tail["device"], tail["l"])
        assert switch["device"] == "pfet_01v8_lvt" and switch["l"] >= 0.35
        assert piece["drop_v"] <= allpass.SLICE_DROP_V <= 0.002


@pytest.mark.parametrize("values, message", [
    ([1.0 + 0.02 * (8 - code) for code in range(16)], ""),
    ([1.0 + 0.02 * (8 - code) - (0.00101 if code < 5 else 0) for code in range(16)], "to code 5 is -1.899%"),
    ([1.0 + 0.02 * (8 - code) + (0.00101 if code < 5 else 0) for code in range(16)], "to code 5 is -2.101%"),
    ([1.0 + 0.02 * (8 - code) + (0.00099 if code < 5 else 0) for code in range(16)], ""),
], ids=["equal", "short step", "long step", "just inside"])
def test_a_step_just_past_the_tolerance_is_refused(values, message):
    if message:
        with pytest.raises(DesignError, match=message):
            allpass.check_steps(values, -0.02, "R1 trim")
    else:
        assert allpass.check_steps(values, -0.02, "R1 trim") < allpass.STEP_TOLERANCE


def test_a_trim_that_runs_the_wrong_way_is_refused():
    with pytest.raises(DesignError, match=r"tail trim: the step to code 1 is -2\.500% against \+2\.500%"):
        allpass.check_steps([1.0 + 0.025 * (8 - code) for code in range(16)], 0.025, "tail trim")


@pytest.mark.parametrize("values", [[1.0] * 15, [1.0] * 15 + [float("nan")], [1.0] * 15 + [0.0],
                                    [1.0] * 15 + ["1.0"]], ids=["fifteen", "nan", "zero", "text"])
def test_garbled_trim_values_are_refused(values):
    with pytest.raises(DesignError, match="R1 trim: .* is not a value above zero for each of the 16 codes"):
        allpass.check_steps(values, -0.02, "R1 trim")


def head(w):
    return 345.8312 / (w - 0.001 + 0.1558)


def test_a_segment_bar_is_the_narrowest_whose_head_fits():
    # the head of a 4 um bar is 83.18 ohm, a quarter of 332.7 ohm
    assert allpass.bar_width(4 * head(4.0) * 1.0001) == 4.0
    assert allpass.bar_width(4 * head(4.0) * 0.9999) == 5.0
    assert allpass.bar_width(5000.0) == 1.0


@pytest.mark.parametrize("ohm, message", [(4 * head(64.0) * 0.999, "wider than 64 um"), (0.0, "not a resistance"),
                                          (float("nan"), "not a resistance"), ("100", "not a resistance")],
                         ids=["too wide", "zero", "nan", "text"])
def test_a_segment_that_can_not_be_drawn_is_refused(ohm, message):
    with pytest.raises(DesignError, match=message):
        allpass.bar_width(ohm)


def test_a_switch_resistance_follows_its_parabola():
    # 20 uA/V per um at VDS near zero, so 100 um give 500 ohm
    assert allpass.switch_resistance(Parabola(), 100.0, 0.35, 1.5) == pytest.approx(500.0, rel=1e-9)


class Dead(Parabola):
    def at(self, quantity, l, vgs, vds, vsb=0.0):
        return 0.0 * vds


def test_a_switch_that_does_not_conduct_is_refused():
    with pytest.raises(DesignError, match="does not conduct"):
        allpass.switch_resistance(Dead(), 100.0, 0.35, 0.2)


@pytest.mark.parametrize("kind, w, l, vgs, vsb", [("pfet_01v8_lvt", 300.0, 0.35, 1.5, 0.0),
                                                 ("pfet_01v8_lvt", 300.0, 0.35, 1.2, 0.3),
                                                 ("nfet_01v8_lvt", 100.0, 0.15, 1.4, 0.1)],
                         ids=["pfet at vdd", "pfet below vdd", "nfet above vss"])
def test_switch_resistance_against_ngspice(tmp_path, kind, w, l, vgs, vsb):
    """A wide switch at 1 mV, as the R1 trim's switches sit, against the tables' W = 5 um device."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    model = f"sky130_fd_pr__{kind}"
    sign = 1 if kind.startswith("n") else -1
    deck = tmp_path / "switch.sp"
    deck.write_text(f"""* on-resistance of one switch
.lib {model_library()} tt
.temp 27
vb b 0 0
vs s 0 {sign * vsb}
vd d 0 {sign * (vsb + 0.001)}
vg g 0 {sign * (vsb + vgs)}
xs d g s b {model} w={w} l={l}
.control
op
let ron = 0.001 / abs(i(vd))
echo "ron = $&ron"
.endc
.end
""")
    simulated = echoed(run_deck(deck), "ron")
    table = lut.load(kind, "tt", 27, TABLES)
    assert allpass.switch_resistance(table, w, l, vgs, vsb) == pytest.approx(simulated, rel=0.05)


def subcircuit(text, name):
    return re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S).group(0).splitlines()


def test_the_section_netlist_places_the_trims(design, tmp_path):
    from altphase_sizer import netlist
    [path, _] = netlist.write("allpass", design, tmp_path)
    text = path.read_text()
    assert subcircuit(text, "allpass")[0] == (".subckt allpass vdd vss in out trim0 trim1 trim2 trim3 trim4 rtrim0 "
                                              "rtrim1 rtrim2 rtrim3 gtrim0 gtrim1 gtrim2 gtrim3 tune")
    assert " m=" not in text

    # p touches only the two plain bars
    r1 = subcircuit(text, "allpass_r1")
    assert [line.split()[0] for line in r1[1:-1] if " p " in f" {line} " and not line.startswith("*")] == ["XRA", "XRB"]
    for bit in range(4):
        for side in ("A", "B"):
            segment = next(line.split() for line in r1 if line.startswith(f"XR{side}SEG{bit} "))
            switch = next(line.split() for line in r1 if line.startswith(f"XR{side}SW{bit} "))
            assert {switch[1], switch[3]} == {segment[1], segment[2]}
            assert switch[2] == (f"rtrimb{bit}" if side == "A" else f"rtrim{bit}")

    # the Z pair's tail stays whole, and only pair C carries slices
    stage = subcircuit(text, "allpass_ta")
    tails = {line.split()[0]: line for line in stage if line.startswith(("XTAIL", "XSLICE"))}
    assert f"w={design['devices']['tail']['w']:g} " in tails["XTAILZ"]
    assert sorted(tails) == ["XSLICE0", "XSLICE1", "XSLICE2", "XSLICE3", "XSLICESW0", "XSLICESW1", "XSLICESW2",
                             "XSLICESW3", "XTAILC", "XTAILZ"]
    assert all(tails[f"XSLICE{bit}"].split()[1:3] == ["tc", "pt"] for bit in range(4))


# ------------------------------------------------------------------------------
# Sizing record
# ------------------------------------------------------------------------------

@pytest.fixture()
def record(tmp_path, design):
    out = tmp_path / "size"
    allpass.write(design, out)
    return out / "allpass.json"


def edited(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    return path


@pytest.mark.parametrize("label, change, message", [
    ("no devices", lambda data: data.pop("devices"), "no 'devices'"),
    ("no tail", lambda data: data["devices"].pop("tail"), "no 'devices.tail'"),
    ("no triode", lambda data: data["devices"].pop("reference_triode"), "no 'devices.reference_triode'"),
    ("no bar length", lambda data: data["resistors"]["ra"].pop("l"), "no 'resistors.ra.l'"),
    ("no pole", lambda data: data["request"].pop("pole_hz"), "no 'request.pole_hz'"),
    ("text width", lambda data: data["devices"]["tail"].update(w="95"), "'devices.tail.w' is '95'"),
    ("fraction of units", lambda data: data["c1"].update(fixed_units=28.5), "not a whole number"),
    ("four bits", lambda data: data["c1"]["bits"].pop(), "'c1.bits'"),
    ("unknown device", lambda data: data["devices"]["tail"].update(device="pfet_01v8"), "not one of"),
    ("no segment", lambda data: data["resistors"].pop("ra_segment2"), "no 'resistors.ra_segment2'"),
    ("text segment width", lambda data: data["resistors"]["rb_segment0"].update(w="17"),
     "'resistors.rb_segment0.w' is '17'"),
    ("no R1 switch", lambda data: data["devices"].pop("rb_switch3"), "no 'devices.rb_switch3'"),
    ("no slice", lambda data: data["devices"].pop("tail_slice1"), "no 'devices.tail_slice1'"),
    ("negative slice switch", lambda data: data["devices"]["slice_switch0"].update(w=-8.2),
     "'devices.slice_switch0.w' is -8.2, not a number above zero"),
], ids=lambda value: value if isinstance(value, str) else "")
def test_a_sizing_record_without_a_key_names_the_file_and_key(tmp_path, capsys, record, label, change, message):
    edited(record, change)
    out = tmp_path / "cells"
    assert cli.main(["netlist", "allpass", "--sizing", str(record), "--out", str(out)]) == 2
    error = capsys.readouterr().err
    assert str(record) in error and message in error
    assert not out.exists()


def test_a_sizing_record_that_is_not_a_mapping_is_refused(tmp_path):
    path = tmp_path / "allpass.json"
    path.write_text("[1, 2]\n")
    with pytest.raises(DesignError, match="holds a list, not a sizing record"):
        allpass.load(path)
