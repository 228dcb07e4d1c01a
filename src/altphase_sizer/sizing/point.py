# ==============================================================================
# point.py  Design-point sweep of the all-pass section
# ==============================================================================
import math
from dataclasses import dataclass, field

import numpy as np

from altphase_sizer import DesignError

# ------------------------------------------------------------------------------
# Conditions
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Condition:
    name:    str
    process: str
    temp:    float
    vdd:     float
    res:     str


# Locked corners, then the crossings that the supply, temperature and passive
# ranges allow
CONDITIONS = (
    Condition("tt",                     "tt",  27, 1.50, "nom"),
    Condition("slow",                   "ss",  85, 1.35, "high"),
    Condition("fast",                   "ff", -40, 1.65, "low"),
    Condition("slow_passives_low",      "ss",  85, 1.65, "low"),
    Condition("slow_cold",              "ss", -40, 1.35, "high"),
    Condition("fast_hot",               "ff",  85, 1.65, "low"),
    Condition("fast_hot_low",           "ff",  85, 1.35, "low"),
    Condition("fast_passives_high",     "ff", -40, 1.35, "high"),
    Condition("slow_cold_passives_low", "ss", -40, 1.65, "low"),
    Condition("tt_low_supply",          "tt",  27, 1.35, "nom"),
    Condition("tt_low_supply_cold",     "tt", -40, 1.35, "nom"),
)
SUPPLY_CONDITIONS = ("slow_passives_low", "fast_hot")
TABLE_KEYS = sorted({(condition.process, condition.temp) for condition in CONDITIONS})

# res_high_po sheet resistance by corner, and its body's temperature terms
RES_SHEET = {"low": 277.0, "nom": 325.0, "high": 370.0}
RES_TC1, RES_TC2, RES_TNOM = 0.514e-3, 1.22e-6, 30.0

# ------------------------------------------------------------------------------
# Budgets
# ------------------------------------------------------------------------------

SUPPLY_MAX_A     = 380e-6
WINDOW_MIN_V     = 0.05
COMMON_MIN_V     = 0.05
R1_CP_POLE_HZ    = 600e6
THD_SHARE_MAX    = 0.5       # %
BUDGETS = ("supply", "window", "common", "cp", "thd")

# ------------------------------------------------------------------------------
# Model terms
# ------------------------------------------------------------------------------

PEAK_A           = 20e-6
# gm_C R1' of the servo at 16 times the area, untrimmed (7.30% on signoff's
# seeds and 5.93% on seed 2027, run AD), and R1 at the top of its trim (0.825 R1)
SERVO_SIGMA      = 0.073
R1_TRIM          = 0.175
HARMONIC_GAIN    = 0.287     # abs(s/(s + wp)) at 3 MHz for a 10 MHz pole


def resistance_factor(condition):
    """res_high_po against its tt value at 27 C."""
    def thermal(temp):
        step = temp - RES_TNOM
        return 1 + RES_TC1 * step + RES_TC2 * step ** 2
    return RES_SHEET[condition.res] / RES_SHEET["nom"] * thermal(condition.temp) / thermal(27)


def lookup_condition(name):
    for condition in CONDITIONS:
        if condition.name == name:
            return condition
    raise DesignError(f"no condition named '{name}'")


def bias_for_gm(table, w_um, l_um, vds, vsb, gm):
    """VGS and drain current at which a device of W um gives `gm`."""
    grid = table.grid["vgs"]
    curve = np.exp(table.curve("gm", l_um, vds, vsb)) * w_um
    top = int(np.argmax(curve))
    if not curve[0] < gm <= curve[top]:
        raise DesignError(f"{table.key}: no bias gives gm = {gm * 1e6:.1f} uS with W = {w_um:g} um, "
                          f"L = {l_um:g} um")
    vgs = float(np.interp(np.log(gm), np.log(curve[:top + 1]), grid[:top + 1]))
    return vgs, table.at("id", l_um, vgs, vds, vsb) * w_um


def pair_transfer(table, w_um, l_um, vds, vsb, tail, inputs):
    """Differential output current of a pair for each differential input voltage."""
    grid = table.grid["vgs"]
    logarithm = table.curve("id", l_um, vds, vsb) + np.log(w_um)
    half = np.abs(np.asarray(inputs, dtype=float)) / 2
    signed = np.asarray(inputs, dtype=float) / 2

    # The current is interpolated in its logarithm, which is exact in weak
    # inversion, where the 25 mV grid would bend a linear interpolation.
    def current(vgs):
        return np.exp(np.interp(vgs, grid, logarithm))

    # common source solved so that both sides add up to the tail
    low, high = grid[0] + half, grid[-1] - half
    for _ in range(50):
        middle = (low + high) / 2
        below = current(middle + signed) + current(middle - signed) < tail
        low, high = np.where(below, middle, low), np.where(below, high, middle)
    middle = (low + high) / 2
    return current(middle + signed) - current(middle - signed)


def third_harmonic(table, w_um, l_um, vds, vsb, tail, peak=PEAK_A, steps=64):
    """HD3 in % of a pair's output current, driven to `peak` at its fundamental."""
    phase = 2 * np.pi * np.arange(steps) / steps

    def harmonics(drive):
        spectrum = np.fft.rfft(pair_transfer(table, w_um, l_um, vds, vsb, tail, drive * np.sin(phase)))
        return 2 * np.abs(spectrum[1]) / steps, 2 * np.abs(spectrum[3]) / steps

    if peak >= tail:
        raise DesignError(f"a pair with {tail * 1e6:.1f} uA of tail can't deliver {peak * 1e6:.1f} uA peak")
    low, high = 1e-4, 1.0
    for _ in range(50):
        drive = math.sqrt(low * high)
        fundamental, _ = harmonics(drive)
        low, high = (drive, high) if fundamental < peak else (low, drive)
    fundamental, third = harmonics(math.sqrt(low * high))
    return 100 * third / fundamental


# ------------------------------------------------------------------------------
# One design point
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    """Device choices that the sweep holds while it moves R1 and the pairs' gm/ID."""
    body_tie:        bool  = True      # pair bodies at their common source
    pair_l:          float = 0.5
    pair_vds:        float = 0.25
    tail_l:          float = 1.0
    tail_gm_id:      float = 10.0
    cascode_l:       float = 0.5
    cascode_gm_id:   float = 14.0
    mirror_gm_id:    float = 18.0
    cascode_n_gm_id: float = 18.0
    mirror_margin:   float = 0.05      # VDS of the NMOS mirrors above their VDSAT
    effective:       float = 0.923     # stage gm over the pair's own gm
    servo_gain:      float = 0.9725    # stage gm R1 that the servo holds
    servo_share:     float = 0.21      # servo, tail line and cascode feed over the tails
    divider_scale:   float = 40.0      # reference divider over R1's Thevenin pair
    cp_other_f:      float = 32e-15    # capacitance on p besides the pairs' gates
    thd_gain:        float = 1.0       # simulated THD share over the pair's own HD3 times HARMONIC_GAIN
    offsets:         dict  = field(default_factory=lambda: {"tail": 0.0, "nmos": 0.0, "stack": 0.0})  # V, up


@dataclass(frozen=True)
class Point:
    r1:    float
    gm_id: float


def pair_vsb(stage, vdd, level, vsg):
    return 0.0 if stage.body_tie else min(max(vdd * (1 - level) - vsg, 0.0), 0.8)


def design_gm(stage, point):
    """The pair's gm for a stage gm of 1/R1, which the sizing sizes for."""
    return 1 / (stage.effective * point.r1)


def pair_width(tables, stage, point, level):
    """Width per side that gives gm/ID at the design gm at tt."""
    table = tables[("pfet_01v8_lvt", "tt", 27)]
    gm = design_gm(stage, point)
    vsb = 0.0
    for _ in range(4):
        vgs = table.vgs_for("gm/id", point.gm_id, stage.pair_l, stage.pair_vds, vsb)
        vsb = pair_vsb(stage, 1.5, level, vgs)
    density = table.lookup("id/w", l=stage.pair_l, vds=stage.pair_vds, vsb=vsb, gm_id=point.gm_id)
    return gm / point.gm_id / density


def device_width(table, current, l_um, vds, gm_id, vsb=0.0):
    return current / table.lookup("id/w", l=l_um, vds=vds, vsb=vsb, gm_id=gm_id)


def bias_at(tables, stage, point, condition, level, servo=1.0):
    """The pair's side current, VSG and VSB at a condition, and the VDSAT of the devices around it."""
    pfet = tables[("pfet_01v8_lvt", condition.process, condition.temp)]
    nfet = tables[("nfet_01v8_lvt", condition.process, condition.temp)]
    typical_p, typical_n = tables[("pfet_01v8_lvt", "tt", 27)], tables[("nfet_01v8_lvt", "tt", 27)]
    width = pair_width(tables, stage, point, level)
    side_tt = design_gm(stage, point) / point.gm_id
    gm = stage.servo_gain / (stage.effective * point.r1 * resistance_factor(condition)) * servo
    vsb = 0.0
    for _ in range(4):
        vsg, side = bias_for_gm(pfet, width, stage.pair_l, stage.pair_vds, vsb, gm)
        vsb = pair_vsb(stage, condition.vdd, level, vsg)
    vsg, side = bias_for_gm(pfet, width, stage.pair_l, stage.pair_vds, vsb, gm)
    pair_sat = pfet.lookup("vdsat", l=stage.pair_l, vds=stage.pair_vds, vsb=vsb, id_w=side / width)

    # The cascodes' well is at the tail node, so their VSB is the pair's VSD
    tail_w = device_width(typical_p, 2 * side_tt, stage.tail_l, 0.3, stage.tail_gm_id)
    cascode_w = device_width(typical_p, side_tt, stage.cascode_l, 0.3, stage.cascode_gm_id, stage.pair_vds)
    cascode_vsb = stage.pair_vds
    mirror_w = device_width(typical_n, side_tt, 1.0, 0.15, stage.mirror_gm_id)
    cascode_n_w = device_width(typical_n, side_tt, 0.5, 0.2, stage.cascode_n_gm_id, 0.15)
    return {
        "condition":   condition,
        "width_um":    width,
        "side_a":      side,
        "gm_s":        gm,
        "vsg":         vsg,
        "vsb":         vsb,
        "pair_sat":    pair_sat,
        "tail_sat":    pfet.lookup("vdsat", l=stage.tail_l, vds=0.3, id_w=2 * side / tail_w),
        "cascode_sat": pfet.lookup("vdsat", l=stage.cascode_l, vds=0.3, vsb=cascode_vsb, id_w=side / cascode_w),
        "nmos_sat":    (nfet.lookup("vdsat", l=1.0, vds=0.15, id_w=side / mirror_w) + stage.mirror_margin
                        + nfet.lookup("vdsat", l=0.5, vds=0.2, vsb=0.15, id_w=side / cascode_n_w)),
    }


def window(bias, stage, r1):
    """Lower and upper reference level in V, and the room of the pair and its cascode.

    The cascode gates follow the tail node, so the pair and its cascode share a
    room that does not move with the level: n rises 0.5 I R1 more than the
    tail at the peak.
    """
    condition = bias["condition"]
    swing = PEAK_A * r1 * resistance_factor(condition)
    lower = bias["nmos_sat"] + 2 * swing + stage.offsets["nmos"]
    upper = condition.vdd - bias["tail_sat"] - bias["vsg"] - 1.5 * swing + stage.offsets["tail"]
    stack = bias["vsg"] - 0.5 * swing - bias["pair_sat"] - bias["cascode_sat"] + stage.offsets["stack"]
    return {"vdd": condition.vdd, "lower_v": lower, "upper_v": upper, "stack_v": stack,
            "width_v": min(upper - lower, stack)}


def shared(windows):
    """Lower and upper share of VDD that lie in every window."""
    lower = max(window["lower_v"] / window["vdd"] for window in windows.values())
    upper = min(window["upper_v"] / window["vdd"] for window in windows.values())
    return lower, upper


def supply(tables, stage, point, condition, level, conveyor_a, servo=1.0, trim=0.0):
    """Supply current by branch, with the servo's gm error and R1 trimmed down to meet it."""
    rf = resistance_factor(condition)
    side = bias_at(tables, stage, point, condition, level, servo)["side_a"]
    share = level * (1 - level) * condition.vdd
    branches = {
        "stage":    4 * side * (1 + stage.servo_share),
        "r1_pair":  share / (point.r1 * rf * (1 - trim)),
        "divider":  share / (stage.divider_scale * point.r1 * rf),
        "conveyor": conveyor_a[condition.name],
    }
    branches["total"] = sum(branches.values())
    return branches


def evaluate(tables, stage, point, conveyor_a, level=0.33):
    """Every budget's figure at one point, with the level in the middle of the shared window."""
    missing = [condition.name for condition in CONDITIONS if condition.name not in conveyor_a]
    if missing:
        raise DesignError(f"no conveyor current at {', '.join(missing)}")
    for _ in range(2):
        windows = {condition.name: window(bias_at(tables, stage, point, condition, level), stage, point.r1)
                   for condition in CONDITIONS}
        lower, upper = shared(windows)
        level = (lower + upper) / 2 if upper > lower else level
    for name, figure in windows.items():
        figure["level_v"] = level * figure["vdd"]

    supplies = {name: supply(tables, stage, point, lookup_condition(name), level, conveyor_a,
                             servo=1 + 3 * SERVO_SIGMA, trim=R1_TRIM) for name in SUPPLY_CONDITIONS}
    nominal = {condition.name: supply(tables, stage, point, condition, level, conveyor_a)
               for condition in CONDITIONS}

    typical = tables[("pfet_01v8_lvt", "tt", 27)]
    tt = bias_at(tables, stage, point, CONDITIONS[0], level)
    cp = tt["width_um"] * typical.at("cgs", stage.pair_l, tt["vsg"], stage.pair_vds, tt["vsb"]) + stage.cp_other_f
    cold = lookup_condition("slow_cold")
    bias = bias_at(tables, stage, point, cold, level)
    thd = stage.thd_gain * HARMONIC_GAIN * third_harmonic(
        tables[("pfet_01v8_lvt", cold.process, cold.temp)], bias["width_um"], stage.pair_l, stage.pair_vds,
        bias["vsb"], 2 * bias["side_a"])

    figures = {
        "supply_a": max(supplies[name]["total"] for name in SUPPLY_CONDITIONS),
        "window_v": min(figure["width_v"] for figure in windows.values()),
        "common_v": (upper - lower) * min(condition.vdd for condition in CONDITIONS),
        "cp_f":     cp,
        "thd_pct":  float(thd),
    }
    limits = {
        "supply": ("supply_a", "max", SUPPLY_MAX_A),
        "window": ("window_v", "min", WINDOW_MIN_V),
        "common": ("common_v", "min", COMMON_MIN_V),
        "cp":     ("cp_f", "max", 1 / (2 * math.pi * R1_CP_POLE_HZ * point.r1)),
        "thd":    ("thd_pct", "max", THD_SHARE_MAX),
    }
    return {"r1_ohm": point.r1, "gm_id": point.gm_id, "body_tie": stage.body_tie, "width_um": tt["width_um"],
            "side_a": tt["side_a"], "vsb_tt": tt["vsb"], "level": level, "windows": windows, "supply": supplies,
            "supply_nominal": nominal, "figures": figures, "limits": limits,
            "margins": margins(figures, limits)}


def margins(figures, limits):
    """Margin of each budget as a share of its limit, negative where it is missed."""
    result = {}
    for name, (figure, sense, limit) in limits.items():
        value = figures[figure]
        result[name] = (limit - value) / abs(limit) if sense == "max" else (value - limit) / abs(limit)
    return result


# ------------------------------------------------------------------------------
# Sweep and pick
# ------------------------------------------------------------------------------

R1_STEPS_OHM = tuple(range(2400, 4401, 400))
GM_ID_STEPS  = (12.0, 13.0, 14.0, 15.0, 16.0, 17.0)


def sweep(tables, stage, conveyor_a, r1_steps=R1_STEPS_OHM, gm_id_steps=GM_ID_STEPS):
    """Every point of the grid, R1 fastest."""
    points = []
    for gm_id in gm_id_steps:
        for r1 in r1_steps:
            try:
                points.append(evaluate(tables, stage, Point(r1, gm_id), conveyor_a))
            except DesignError as error:
                points.append({"r1_ohm": r1, "gm_id": gm_id, "error": str(error), "margins": {}})
    return points


def inside(point):
    return "error" not in point and all(margin >= 0 for margin in point["margins"].values())


def pick(points):
    """The point inside every budget whose least margin is largest, the first on a tie.

    Stops with the budgets that no point meets when the region is empty.
    """
    region = [point for point in points if inside(point)]
    if region:
        return max(region, key=lambda point: min(point["margins"].values()))
    evaluated = [point for point in points if "error" not in point]
    if not evaluated:
        raise DesignError("no point of the sweep could be evaluated: "
                          + "; ".join(point["error"] for point in points[:3]))
    unmet = [name for name in BUDGETS if all(point["margins"][name] < 0 for point in evaluated)]
    if not unmet:
        unmet = sorted({name for point in evaluated for name, margin in point["margins"].items() if margin < 0})
        raise DesignError("no point of the sweep meets every budget at once (each of "
                          + ", ".join(unmet) + " is met somewhere, never together)")
    best = {name: max(evaluated, key=lambda point: point["margins"][name]) for name in unmet}
    raise DesignError("no point of the sweep meets the " + ", ".join(
        f"{name} budget (best {describe(name, best[name]['figures'], best[name]['limits'][name][2])} at R1 {best[name]['r1_ohm']:g} ohm, "
        f"gm/ID {best[name]['gm_id']:g})" for name in unmet))


UNITS = {"supply": ("supply_a", 1e6, "uA"), "window": ("window_v", 1e3, "mV"), "common": ("common_v", 1e3, "mV"),
         "cp": ("cp_f", 1e15, "fF"), "thd": ("thd_pct", 1.0, "%")}


def describe(name, figures, limit):
    """A budget's figure against its limit, in the budget's unit."""
    figure, scale, unit = UNITS[name]
    return f"{figures[figure] * scale:.3g} {unit} against {limit * scale:.3g} {unit}"


def region_text(points, chosen=None):
    """The grid as a table of marks: + inside every budget, * the pick, else the budgets missed.

    `chosen` is the (R1, gm/ID) of the pick.
    """
    letters = {"supply": "S", "window": "W", "common": "L", "cp": "C", "thd": "T"}
    r1_steps = sorted({point["r1_ohm"] for point in points})
    gm_id_steps = sorted({point["gm_id"] for point in points})
    lines = ["gm/ID \\ R1 " + " ".join(f"{r1:>6g}" for r1 in r1_steps)]
    for gm_id in gm_id_steps:
        marks = []
        for r1 in r1_steps:
            point = next(point for point in points if point["r1_ohm"] == r1 and point["gm_id"] == gm_id)
            if (r1, gm_id) == chosen:
                mark = "*"
            elif "error" in point:
                mark = "?"
            elif inside(point):
                mark = "+"
            else:
                mark = "".join(letters[name] for name in BUDGETS if point["margins"][name] < 0)
            marks.append(f"{mark:>6}")
        lines.append(f"{gm_id:>11g} " + " ".join(marks))
    lines.append("  + inside every budget, * the chosen point, ? no bias; misses: S supply, W window, "
                 "L shared level, C capacitance on p, T THD share")
    return lines


def plot_region(points, chosen, path):
    """Each budget's margin over the grid, with the region and the chosen (R1, gm/ID)."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    evaluated = [point for point in points if "error" not in point]
    r1 = np.array([point["r1_ohm"] for point in evaluated])
    gm_id = np.array([point["gm_id"] for point in evaluated])
    figure, axes = pyplot.subplots(1, len(BUDGETS), figsize=(4 * len(BUDGETS), 3.8), constrained_layout=True)
    for axis, name in zip(axes, BUDGETS):
        margin = np.array([point["margins"][name] for point in evaluated])
        shown = axis.scatter(r1, gm_id, c=100 * margin, cmap="RdYlGn", vmin=-50, vmax=50, s=120)
        region = np.array([inside(point) for point in evaluated])
        axis.scatter(r1[region], gm_id[region], facecolors="none", edgecolors="black", s=220)
        if chosen is not None:
            axis.plot(*chosen, "k*", markersize=14)
        axis.set_title(f"{name} margin (%)")
        axis.set_xlabel("R1 (ohm)")
        axis.set_ylabel("gm/ID of the pairs (1/V)")
        figure.colorbar(shown, ax=axis)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90)
    pyplot.close(figure)
    return path


def record(points, chosen):
    """The chosen point in full and the grid's figures, for the sizing record."""
    grid = []
    for item in points:
        entry = {"r1_ohm": item["r1_ohm"], "gm_id": item["gm_id"]}
        entry.update({"error": item["error"]} if "error" in item else
                     {"figures": item["figures"], "margins": item["margins"]})
        grid.append(entry)
    keys = ("r1_ohm", "gm_id", "body_tie", "width_um", "side_a", "vsb_tt", "level", "supply", "figures",
            "margins")
    chosen_record = {key: chosen[key] for key in keys}
    chosen_record["supply_nominal"] = {name: branches["total"] for name, branches in chosen["supply_nominal"].items()}
    chosen_record["limits"] = {name: limit for name, (_, _, limit) in chosen["limits"].items()}
    return {"chosen": chosen_record, "grid": grid, "servo_sigma": SERVO_SIGMA, "r1_trim": R1_TRIM}
