# ==============================================================================
# allpass.py  Sizing of the first-order all-pass section
# ==============================================================================
import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from altphase_sizer import DesignError
from altphase_sizer import lut
from altphase_sizer.sizing import point as design_point
from altphase_sizer.equations import Section, budget_misses, figures
from altphase_sizer.kit import DEVICES
from altphase_sizer import netlist
from altphase_sizer.params import CELLS

# ------------------------------------------------------------------------------
# Plan of the section
# ------------------------------------------------------------------------------

PEAK_INPUT_A     = 20e-6
# Above 42 MHz the phase budgets fail, and below 5 MHz the gain to 30 MHz reaches
# the low gm R1' that the servo holds (0.944 at tt, run N) and misses 0.5 dB
POLE_RANGE_HZ    = (5e6, 42e6)
TRIM_FLOOR       = 0.70
TRIM_STEP        = 0.025
TRIM_CODES       = 32
PAIR_CELLS       = 2        # drawn pair cells in parallel per pair
PAIR_WIDTH_TOLERANCE = 0.03  # drawn pair width against the chosen point's
POINT_R1_OHM     = (1500.0, 6000.0)
POINT_GM_ID      = (8.0, 20.0)
# The sweep's region is empty, so the Makefile sizes the section at this R1 (ohm)
# and gm/ID, the drawn pair's, which keeps the phase and THD rows at the locked
# corners (the section's study, section 9)
CHOSEN_POINT     = (2600.0, 12.8)
CASCODE_CHOICES  = ((0.5, 14.0), (1.0, 12.0), (1.5, 10.0), (1.5, 12.0), (1.0, 8.0), (1.5, 8.0))   # L um, gm/ID
PHASE_ROW_DEG    = (-95.0, -85.0)
GAIN_ROW_DB      = 0.5
TAIL_GM_ID       = 14.0
MIRROR_GM_ID     = 18.0
LINE_A           = 4e-6     # tail line at tt
FEED_A           = 1.5e-6   # cascode gate feed of the stage's NMOS mirrors at tt
# The cascode gate diode is narrow at this feed (0.65 um), and the kit bins it
# apart from the tables' 5 um devices. Sized from the tables it put vcnt 33 mV
# above its target at tt, so its width is taken at a VGS 22 mV lower, which
# lands within 5 mV.
FEED_SHIFT_V     = 0.022
SERVO_SCALE      = 6        # main pair over the servo's replica
SERVO_DROP_A     = 3e-6     # current through the servo resistor
SERVO_CAP_UM     = 22.0
# W and L of the replica pair, of its NMOS mirror and of the drop's source and
# its copy over those of a sixth of the stage's (and of the reference's copy),
# at the same W/L. Their offsets set the servo's gm error, which took a sample of
# 30 past the C1 trim's top with all at one (run T), and gave gm R1' a sigma of
# 8.5 to 9.5% with the pair at two and the mirror at four (run W), and 7.3% at
# four (run AB), half of it from each. At eight the servo held the tails 40 to
# 70 uA higher at the fast and hot corners, and the THD reached 21% (run AE).
REPLICA_PAIR_STRETCH   = 4
REPLICA_MIRROR_STRETCH = 4
SERVO_SOURCE_STRETCH   = 4
SERVO_RATIO      = 1.0466   # servo resistor over SERVO_SCALE R1
# The replica sees the whole servo drop, so its large-signal gm is below the
# small-signal gm of the pairs. The factor is the servo ratio times the gm R1'
# that study_section measures at tt: 1.053 x 0.970 in run A, 1.094 x 0.944 with
# the cascode gates on the tails (run N), and 1.094 x 0.903 once the replica pair
# and its mirror were enlarged (run T), where the ratio came down to 1.0466. Run R
# measures 0.930 at tt after the supply's changes, against the model's 0.944, and
# the factor is kept, because at 0.930 the behavioural model, which leaves out
# the conveyor's gain of 1.03 to 1.12 at 30 MHz, reads a gain error of 0.58 dB
# where the schematic gives 0.19 dB.
SERVO_COMPRESSION = 0.988
# gm R1' stays 3% or more below 1 at five corners: at 0.974 at tt (run Q) the
# phase at slow is -95.7 deg and the gain error 0.54 dB, because the low gm R1'
# offsets the excess phase and the conveyor's gain at 30 MHz there.
# The sizing reports that budget's miss and goes on.
REPORTED_BUDGETS = ("gm_r1_error",)
LIMIT_OHM        = 20e3     # source resistor of the tail line's driver
REFERENCE_A      = 3e-6     # per branch, as the conveyor's and servo's ratios take it
REFERENCE_RATIO  = 8
# The conveyor's reference is held at the 3.15 uA per branch that the
# resistor-based reference gave at slow, where the input impedance is tightest.
# A triode device stands in for its resistor, so slow_passives_low gets the
# same current.
REFERENCE_SLOW_A = 3.15e-6
CORE_SHARE       = 0.5      # current of the core's three branches over the copy to wn
TRIODE_RATIO     = 2        # triode device over the gate diode, both at TRIODE_L_UM
TRIODE_L_UM      = 4.0
WIDE_VDS_V       = 0.18     # the cascode holds the wide device near this
GATE_MAX_W_UM    = 100.0
# The kit bins the reference's devices apart from the tables' 5 um ones. At
# slow the schematic's drop is 1.0 mV and its gate diode 5.6 mV above the
# tables', which the sizing adds, as op_branches measures them. The core at half
# current has a narrower gate diode and triode device, in other bins, and the
# triode gain is refit as one factor so that slow_cold keeps the 3.01 uA per
# branch of the full-current core (3.25 uA at slow).
DROP_SHIFT_V     = 0.0010
GATE_SHIFT_V     = 0.0056
TRIODE_GAIN      = 0.98
RESISTOR_W_UM    = 1.0
MIM_CA_F_UM2     = 2e-15
MIM_DW_UM        = 0.15
SWITCH_W_UM      = 1.0      # bottom-plate switch width per unit capacitor
PAIR_VDS_V       = 0.25

# Kit spread of the passives, from the res and cap parameter files
RES_SHEET        = design_point.RES_SHEET
MIM_CA           = {"low": 1.78e-15, "nom": 2.0e-15, "high": 2.23e-15}
MIM_DW           = {"low": 0.055, "nom": 0.15, "high": 0.245}
# res_high_po's head and body, as the kit's model draws them from W and L
HEAD_SHEET       = 345.8312   # ohm um, over the head's width
HEAD_DW_UM       = 0.1558     # head width over the body's
BODY_DW_UM       = 0.001      # body width under the drawn one
BODY_DL_UM       = 0.247      # body length over the drawn one

# Conveyor, its reference and its shunt by condition, in A, which the sweep
# holds while it moves the stage and R1 (op_branches, conveyor_ua plus
# conveyor_reference_ua, run AK of the section's study)
CONVEYOR_SUPPLY_A = {
    "tt":                     92.97e-6,
    "slow":                   91.18e-6,
    "fast":                   92.39e-6,
    "slow_passives_low":      106.39e-6,
    "slow_cold":              60.40e-6,
    "fast_hot":               110.42e-6,
    "fast_hot_low":           101.82e-6,
    "fast_passives_high":     77.47e-6,
    "slow_cold_passives_low": 86.21e-6,
    "tt_low_supply":          84.51e-6,
    "tt_low_supply_cold":     68.84e-6,
}

# Small bias devices of fixed size (device, W um, L um)
FIXED = {
    "tail_copy":       ("nfet_01v8_lvt", 8.0, 1.0),
    "start":           ("nfet_01v8_lvt", 0.42, 1.0),
    "start_sense":     ("nfet_01v8_lvt", 2.0, 1.0),
    "start_pullup":    ("pfet_01v8_lvt", 0.42, 20.0),
    "reference_n":     ("nfet_01v8_lvt", 4.0, 2.0),
    "reference_p":     ("pfet_01v8_lvt", 4.0, 2.0),
    "reference_diode": ("nfet_01v8_lvt", 20.0, 1.0),
    "wide_cascode":    ("nfet_01v8_lvt", 20.0, 1.0),
    "ea_pair":         ("pfet_01v8_lvt", 8.0, 0.5),
    "ea_cascode_p":    ("pfet_01v8_lvt", 8.0, 0.5),
    "ea_mirror_n":     ("nfet_01v8_lvt", 6.0, 1.0),
    "ea_cascode_n":    ("nfet_01v8_lvt", 8.0, 0.5),
    "float_n":         ("nfet_01v8_lvt", 3.0, 1.0),
    "float_p":         ("pfet_01v8_lvt", 6.0, 1.0),
    "stack_n":         ("nfet_01v8_lvt", 1.0, 1.0),
    "stack_p":         ("pfet_01v8_lvt", 2.0, 1.0),
    "stack_diode_n":   ("nfet_01v8_lvt", 8.0, 2.0),
    "stack_diode_p":   ("pfet_01v8_lvt", 8.0, 2.0),
    "shunt_diode":     ("nfet_01v8_lvt", 7.5, 0.5),
    "shunt_cascode":   ("nfet_01v8_lvt", 7.5, 0.5),
    "out_n":           ("nfet_01v8_lvt", 12.0, 1.0),
    "out_nc":          ("nfet_01v8_lvt", 6.0, 0.5),
    "out_p":           ("pfet_01v8_lvt", 14.0, 0.7),
    "out_pc":          ("pfet_01v8_lvt", 10.0, 1.0),
    "cascode_diode_p": ("pfet_01v8_lvt", 0.6, 4.0),
    "cascode_diode_n": ("nfet_01v8_lvt", 1.2, 4.0),
    "out_cascode_diode_n": ("nfet_01v8_lvt", 0.8, 4.0),
    "inverter_p":      ("pfet_01v8_lvt", 1.0, 0.35),
    "inverter_n":      ("nfet_01v8_lvt", 0.5, 0.15),
}
# The output pair's devices at w, p and n left saturation by 15 to 71 mV at the
# full swing, under cascodes whose gates the shunt's and a 1 um diode set, and
# the offsets of the cascodes and of the NMOS devices then reached the conveyed
# current, up to 1.65% THD in one sample of 30 (run X). The NMOS cascodes have
# their own, narrower gate diode and the PMOS cascodes a narrower one, which
# gives both bottom devices room at the full swing, and the NMOS devices have
# four times the area at the same W/L, while the PMOS devices have half of
# theirs, which holds the gate nodes' capacitance that the loop is compensated
# with. Twice the NMOS area again raised the input impedance at slow to 221 ohm
# (run AA), and the PMOS cascode gate diode at 0.42 um took one sample of 30 to
# 2.36% THD (run AB).

# Conveyor currents as multiples of the reference current. The error
# amplifier's tail and the output pair's quiescent current set the input
# impedance's rise above the loop's pole, which a source's capacitance at w
# turns into a gain peak near 30 MHz; the shunt's current sets the loop's gain
# and so its crossing. The PMOS output devices supply the shunt's current at
# rest, so a larger shunt leaves the NMOS devices less of the quiescent
# current, and their mismatch then reaches the THD, which a larger quiescent
# current holds (Study of the first-order all-pass section, section 10.10).
CONVEYOR_RATIOS = {"ea_tail": 9.0, "class_ab": 4 / 3, "stack": 2 / 3, "cascode_bias": 2 / 3,
                   "shunt_reference": 0.5}
QUIESCENT_RATIO = 6.0       # output pair current over the stack current
SHUNT_SCALE     = 5         # shunt diode over its reference

# Conveyor compensation: the nulling zero at gn, the shunt at w, and the side
# of the MIM capacitor from gp to gn. With the input drawn, the PMOS output
# devices carry most of the loop gain, and gp, tied to gn by the class-AB pair
# alone, lagged gn near the loop's crossing and left no margin at -20 uA. The
# shunt's resistor is the shortest bar that the generator draws, because its
# resistance adds to the shunt's impedance; the bar is kept so that the kit's
# mismatch draws of every device after it stay those of earlier runs.
COMPENSATION = {"cc_um": 6.0, "rc_ohm": 6900.0, "shunt_ohm": 542.5, "gate_cc_um": 16.0}
DIVIDER_SCALE = 80          # reference divider against R1's Thevenin pair
CASCODE_GATE_RATIO = 0.10   # PMOS cascode gate of the servo and error amplifier, over VDD

# Cascode gate shift of each pair, a diode from the tail into a sink that copies the tail line
SHIFT_L_UM       = 4.0
SHIFT_A          = 1.7e-6   # per pair at tt, a copy of the tail line so that it follows the pair
SHIFT_MOST_W_UM  = 100.0
SHIFT_CAP_UM     = 12.0     # gate node to tail, per pair
# Pair VSD over its VDSAT at rest. At 40 to 60 mV the pairs' gds nearly tripled and
# the servo's replica, which carries its drop unbalanced, left saturation at fast and
# hot (run I). With a shift current that copies the tail line the tables spread the
# margin over 58 to 141 mV from cold to hot, because the long diode and the short
# cascode move apart with temperature, so the band is 50 to 150 mV (run R gives
# 66 to 104 mV at rest, op_branches pair_margin_mv).
SHIFT_MARGIN_V   = (0.05, 0.15)
SHIFT_CORNERS    = ("tt", "slow", "fast", "slow_passives_low", "slow_cold", "fast_hot")

# Gain trims: R1 (rtrim) and the C pair's tail (gtrim), four bits each. Code 8
# is the untrimmed section.
GAIN_BITS         = netlist.GAIN_BITS
GAIN_CENTRE       = 8
R1_STEP           = 0.025    # of R1 per code, falling as the code rises
TAIL_STEP         = 0.025    # of the C pair's drawn tail per code, rising with the code
STEP_TOLERANCE    = 0.001    # of R1 or of the tail, each step against its nominal
LEVEL_TOLERANCE   = 0.001    # of VDD, the level at p over the codes
# R1 switch's on-resistance over its own step, at most, by bit. The top bit's
# switch sits farthest from the rail, and its VGS follows the drop of the three
# segments outside it, which the signal moves too. At 2.5% a step,
# `altphase-sizer size allpass` found the step into code 8 short by 0.15% of R1
# with the lower switches at a tenth and the top one at 4%, and at a twentieth
# and 2% every step is within 0.08%.
SWITCH_SHARE      = (0.05, 0.05, 0.05, 0.02)
SWITCH_L_UM       = {"pfet_01v8_lvt": 0.35, "nfet_01v8_lvt": 0.15}
HEAD_SHARE        = 0.25     # head of a segment's bar over the segment, at most
SEGMENT_MOST_W_UM = 64.0
SLICE_DROP_V      = 0.001    # tail slice switch at the slice's current at tt


@dataclass(frozen=True)
class Request:
    pole_hz:   float = 10e6
    vdd:       float = 1.5
    vdd_min:   float = 1.35
    tables:    str   = "build/lut"
    point:     tuple = None     # R1 in ohm and gm/ID, in place of the sweep's pick


# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

def round_um(value, step=0.01):
    return round(round(value / step) * step, 6)


def head_ohm(w):
    """Resistance of a res_high_po bar's heads at drawn width `w`."""
    return HEAD_SHEET / (w - BODY_DW_UM + HEAD_DW_UM)


def resistor_length(ohm, w=RESISTOR_W_UM, sheet=RES_SHEET["nom"]):
    """Drawn length of a res_high_po bar, from the kit's body and head model."""
    width = w - BODY_DW_UM
    length = (ohm - head_ohm(w)) * width / sheet - BODY_DL_UM
    if length < 0.5:
        raise DesignError(f"a {ohm:.0f} ohm res_high_po bar of W = {w:g} um would be {length:.2f} um long, "
                          f"below 0.5 um")
    return round_um(length)


def resistor_value(length, w=RESISTOR_W_UM, sheet=RES_SHEET["nom"]):
    return sheet * (length + BODY_DL_UM) / (w - BODY_DW_UM) + head_ohm(w)


def mim_value(side, corner="nom"):
    return MIM_CA[corner] * (side + MIM_DW[corner]) ** 2


def width_for(table, current, l, vds, gm_id, vsb=0.0, name=""):
    try:
        density = table.lookup("id/w", l=l, vds=vds, vsb=vsb, gm_id=gm_id)
    except DesignError as error:
        raise DesignError(f"{name}: {error}") from None
    return round_um(current / density, 0.05)


def device(kind, w, l):
    return {"device": kind, "w": w, "l": l}


def bias(table, w, l, current, vds, vsb=0.0):
    """VGS, gm, gds, cgg, cgs, cdd and vdsat of one device at a current."""
    density = current / w
    point = {"vgs": table.lookup("vgs", l=l, vds=vds, vsb=vsb, id_w=density)}
    for quantity in ("gm", "gds", "cgg", "cgs", "cdd", "vdsat"):
        value = table.at(quantity, l, point["vgs"], vds, vsb)
        point[quantity] = value * w if quantity not in ("vdsat",) else value
    return point


def _finite_positive(**values):
    for name, value in values.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise DesignError(f"triode reference: {name} is {value!r}, not a number above zero")


def diode_vgs(table, current_w, l, vsb=0.0):
    """VGS of a diode-connected device, whose VDS is its own VGS."""
    vgs = 0.5
    for _ in range(40):
        updated = table.lookup("vgs", l=l, vds=vgs, vsb=vsb, id_w=current_w)
        if abs(updated - vgs) < 1e-7:
            break
        vgs = updated
    return updated


def triode_current_w(table, l, vgs, vds, vsb=0.0):
    """Current per um of a device in its linear region, at VGS and VDS."""
    grid = table.grid["vds"]
    if not grid[0] <= vds <= grid[-1]:
        raise DesignError(f"triode reference: VDS = {vds * 1e3:.1f} mV is outside the tables' "
                          f"{grid[0] * 1e3:.0f} mV to {grid[-1]:g} V")

    # The tables interpolate currents as logarithms, which reads a triode
    # current about 6% low halfway between the 50 and 100 mV grid points. A
    # parabola through the origin and the two grid points around VDS is used
    # instead, as the linear region's current is near one.
    index = min(int(np.searchsorted(grid, vds, side="right")) - 1, len(grid) - 2)
    slope, bend = triode_parabola(table, l, vgs, float(grid[index]), float(grid[index + 1]), vsb)
    return slope * vds + bend * vds ** 2


def triode_parabola(table, l, vgs, low, high, vsb=0.0):
    """Slope and bend of the parabola through the origin and the currents at VDS low and high."""
    at_low, at_high = table.at("id", l, vgs, low, vsb), table.at("id", l, vgs, high, vsb)
    span = low * high * (high - low)
    return (at_low * high ** 2 - at_high * low ** 2) / span, (at_high * low - at_low * high) / span


def switch_resistance(table, w, l, vgs, vsb=0.0):
    """On-resistance of a switch near zero VDS, from the parabola on the tables' two least VDS."""
    grid = table.grid["vds"]
    slope, _ = triode_parabola(table, l, vgs, float(grid[0]), float(grid[1]), vsb)
    if not (math.isfinite(slope) and slope > 0):
        raise DesignError(f"switch: W = {w:g} um at VGS = {vgs:.3f} V does not conduct in the tables")
    return 1 / (w * slope)


def solve_triode(table, current, diode, ratio, triode_ratio, l=TRIODE_L_UM, wide_vds=WIDE_VDS_V,
                 shifts=(DROP_SHIFT_V, GATE_SHIFT_V), triode_gain=TRIODE_GAIN):
    """Gate diode of a reference whose triode device stands in for its resistor.

    `diode` is (W, L) of the core's diode, and the wide device is `ratio` times
    as wide. Every branch carries `current`, so the triode device, `triode_ratio`
    times as wide as the gate diode, carries twice that at the wide device's
    source drop. Returns the gate diode's width, the drop and the gate voltage.
    """
    if not isinstance(diode, (tuple, list)) or len(diode) != 2:
        raise DesignError(f"triode reference: the diode is {diode!r}, not its W and L")
    diode_w, diode_l = diode
    _finite_positive(current=current, diode_w=diode_w, diode_l=diode_l, ratio=ratio, triode_ratio=triode_ratio)
    least = DEVICES["nfet_01v8_lvt"]["min_w"] / 1000
    core_vgs = diode_vgs(table, current / diode_w, diode_l)

    # drop at the wide device's source
    def excess(drop):
        wide_vgs = table.lookup("vgs", l=diode_l, vds=wide_vds, vsb=drop, id_w=current / (ratio * diode_w))
        return wide_vgs + drop - core_vgs
    if not excess(0.0) < 0:
        raise DesignError(f"triode reference: a wide device {ratio:g} times the diode leaves no drop at "
                          f"{current * 1e6:g} uA")
    low, high = 0.0, min(core_vgs, table.grid["vsb"][-1])
    for _ in range(50):
        drop = (low + high) / 2
        low, high = (drop, high) if excess(drop) < 0 else (low, drop)
    drop_shift, gate_shift = shifts
    drop += drop_shift
    floor = table.grid["vds"][0]
    if drop < floor:
        raise DesignError(f"triode reference: the drop of {drop * 1e3:.1f} mV is below the tables' "
                          f"least VDS of {floor * 1e3:.0f} mV")

    # Gate diode width that balances the triode device's current. The balance
    # rises with the width, and a width whose gate lies above the tables' VGS
    # counts as too narrow.
    def balance(width):
        try:
            gate_v = drop + diode_vgs(table, current / width, l, drop) + gate_shift
            return triode_gain * triode_ratio * width * triode_current_w(table, l, gate_v, drop) - 2 * current
        except DesignError:
            return -math.inf
    if balance(least) > 0:
        raise DesignError(f"triode reference: the gate diode would be narrower than the kit's {least:g} um "
                          f"at {current * 1e6:g} uA")
    if balance(GATE_MAX_W_UM) < 0:
        raise DesignError(f"triode reference: no gate diode up to {GATE_MAX_W_UM:g} um carries "
                          f"{current * 1e6:g} uA at a drop of {drop * 1e3:.1f} mV")
    low, high = math.log(least), math.log(GATE_MAX_W_UM)
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if balance(math.exp(middle)) < 0 else (low, middle)
    width = math.exp((low + high) / 2)
    gate_v = drop + diode_vgs(table, current / width, l, drop) + gate_shift
    return {"gate_w_um": width, "drop_v": drop, "gate_v": gate_v}


def solve_increasing(function, target, low, high, name):
    """Argument in [low, high] at which an increasing function reaches `target`, by bisection in log."""
    if not function(low) <= target <= function(high):
        raise DesignError(f"{name}: no solution between {low:g} and {high:g}")
    for _ in range(50):
        middle = math.sqrt(low * high)
        if function(middle) < target:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def shift_corners(tables, pair_gm, pair_w, cascode_l, cascode_w, side_tt, level):
    """Bias of the pair, its cascode and the shift at each shift corner.

    The servo holds gm at 1/R, so the pair's gm follows the resistance, and the
    shift's sink copies the tail line, so its current follows the pair's.
    """
    pair_l = CELLS["allpass_pair"]["l"]
    corners = {}
    for name in SHIFT_CORNERS:
        condition = design_point.lookup_condition(name)
        p = tables[("pfet_01v8_lvt", condition.process, condition.temp)]
        gm = pair_gm / design_point.resistance_factor(condition)
        vsb = 0.45
        for _ in range(3):
            vsg, side = design_point.bias_for_gm(p, pair_w, pair_l, PAIR_VDS_V, vsb, gm)
            vsb = min(max(condition.vdd * (1 - level) - vsg, 0.0), 0.8)

        # The cascodes share a well with the shift diode at the tail, so their VSB is
        # the pair's VSD, whatever the level
        corners[name] = {
            "pfet": p,
            "shift_a": SHIFT_A * side / side_tt,
            "pair_vdsat": abs(p.at("vdsat", pair_l, vsg, PAIR_VDS_V, vsb)),
            "cascode_vsg": p.lookup("vgs", l=cascode_l, vds=0.3, vsb=PAIR_VDS_V, id_w=side / cascode_w),
        }
    return corners


def margins_at(corners, shift_w):
    """Pair VSD over its VDSAT at each corner, with the cascode gate one shift VSG below the tail."""
    return {name: diode_vgs(point["pfet"], point["shift_a"] / shift_w, SHIFT_L_UM)
            - point["cascode_vsg"] - point["pair_vdsat"] for name, point in corners.items()}


def shift_width(margins_of, least_w, band=SHIFT_MARGIN_V, most_w=SHIFT_MOST_W_UM, step=0.01):
    """Width of the cascode gate shift, and the pair's margins at each corner.

    `margins_of(w)` gives the margins at width w and must fall as w grows. The width
    centres them in `band`, or is `least_w` where that already puts them below the centre.
    """
    low, high = checked_band(band)

    def middle(w):
        margins = margins_of(w)
        values = list(margins.values()) if isinstance(margins, dict) else []
        if not values or not all(isinstance(value, float) and math.isfinite(value) for value in values):
            raise DesignError(f"cascode gate shift: the margins at W = {w:g} um are {margins!r}, not a "
                              f"voltage per corner")
        return (max(values) + min(values)) / 2

    centre = (low + high) / 2
    if middle(most_w) > centre:
        raise DesignError(f"cascode gate shift: even at W = {most_w:g} um the pair's margin is centred at "
                          f"{middle(most_w) * 1e3:.0f} mV, above {centre * 1e3:.0f} mV")
    if middle(least_w) <= centre:
        return least_w, margins_of(least_w)
    w = solve_increasing(lambda width: -middle(width), -centre, least_w, most_w, "cascode gate shift")
    w = max(round_um(w, step), least_w)
    return w, margins_of(w)


def shift_misses(margins, band=SHIFT_MARGIN_V):
    """Corners whose pair margin lies outside `band`, as budget misses."""
    low, high = checked_band(band)
    misses = []
    for name, value in margins.items():
        if not (isinstance(value, float) and math.isfinite(value)):
            raise DesignError(f"cascode gate shift: the margin at {name} is {value!r}, not a voltage")
        if value < low:
            misses.append((f"pair_margin_v at {name}", value, low))
        elif value > high:
            misses.append((f"pair_margin_v at {name}", value, high))
    return misses


def checked_band(band):
    low, high = band
    if not all(isinstance(edge, (int, float)) and math.isfinite(edge) for edge in band) or not 0 < low < high:
        raise DesignError(f"cascode gate shift: the margin band {band!r} is not two rising voltages above zero")
    return low, high


# ------------------------------------------------------------------------------
# Gain trims
# ------------------------------------------------------------------------------

def round_up_um(value, step=0.05):
    return round(math.ceil(value / step - 1e-9) * step, 6)


def bar_width(ohm, share=HEAD_SHARE, least=RESISTOR_W_UM, most=SEGMENT_MOST_W_UM):
    """Narrowest whole multiple of `least` whose head is at most `share` of a bar of `ohm`."""
    if not (isinstance(ohm, (int, float)) and math.isfinite(ohm) and ohm > 0):
        raise DesignError(f"R1 trim: a segment of {ohm!r} ohm is not a resistance above zero")
    # head_ohm(w) at most share * ohm, solved for w
    needed = HEAD_SHEET / (share * ohm) - HEAD_DW_UM + BODY_DW_UM
    width = max(math.ceil(needed / least - 1e-9), 1) * least
    if width > most:
        raise DesignError(f"R1 trim: a {ohm:.1f} ohm segment needs a bar {width:g} um wide to keep its head "
                          f"within {share:.0%} of it, wider than {most:g} um")
    return width


def shorted(segment, switch_ohm):
    return segment * switch_ohm / (segment + switch_ohm)


def segment_voltages(side, code, current, vdd, count=GAIN_BITS):
    """Drop across each of the first `count` segments from the rail, a shorted one in parallel with its switch.

    The least bit's segment sits at the rail, so a switch's source lies below
    vdd (Ra's PMOS) or above vss (Rb's NMOS) by the drop of the segments
    outside it, which lowers its VGS and raises its VSB alike.
    """
    drop, voltages = 0.0, []
    for bit in range(count):
        segment = side["segments"][bit]
        if code >> bit & 1:
            segment = shorted(segment, switch_resistance(side["table"], side["switch_w"][bit], side["switch_l"],
                                                         vdd - drop, drop))
        voltages.append(segment * current)
        drop += segment * current
    return voltages


def side_value(side, code, current, vdd):
    """Ra or Rb at a code, as the DC level at p sees it."""
    return side["bar_ohm"] + sum(segment_voltages(side, code, current, vdd)) / current


def increment(voltage, current, share=1e-3):
    """Small-signal resistance of a drop that `voltage(current)` gives."""
    return (voltage(current * (1 + share)) - voltage(current * (1 - share))) / (2 * share * current)


def side_increment(side, code, current, vdd):
    """Ra or Rb at a code, as the signal sees it.

    A switch's on-resistance follows the drop outside it, which the signal
    moves, so the small-signal value differs from the DC one by up to a few
    ohm at the top bits.
    """
    return side["bar_ohm"] + increment(lambda flowing: sum(segment_voltages(side, code, flowing, vdd)), current)


def r1_codes(sides, vdd):
    """Small-signal Ra, Rb and R1, and the DC level at p (a share of VDD), at every code."""
    codes = []
    for code in range(2 ** GAIN_BITS):
        current = vdd / (sides["ra"]["nominal_ohm"] + sides["rb"]["nominal_ohm"])
        for _ in range(4):
            ra, rb = (side_value(sides[name], code, current, vdd) for name in ("ra", "rb"))
            current = vdd / (ra + rb)
        ra_signal, rb_signal = (side_increment(sides[name], code, current, vdd) for name in ("ra", "rb"))
        codes.append({"ra_ohm": ra_signal, "rb_ohm": rb_signal,
                      "r1_ohm": ra_signal * rb_signal / (ra_signal + rb_signal), "level": rb / (ra + rb)})
    return codes


def trim_side(nominal, table, vdd, current_at):
    """Segments, switches and plain bar of Ra or Rb for R1_STEP per code.

    `current_at(code)` is the pair's current at a code. Each switch is held to
    SWITCH_SHARE of its own step at its lowest VGS, and each segment is
    lengthened by the small-signal value of its shorted state, the mean over the
    codes that short it, so every step stays equal with the switch counted in.
    """
    kind = table.key.device
    l = SWITCH_L_UM[kind]
    steps = [2 ** bit * R1_STEP * nominal for bit in range(GAIN_BITS)]
    widths = []
    for bit in range(GAIN_BITS):
        drop = sum(steps[outer] * (1 + SWITCH_SHARE[outer]) for outer in range(bit)) * current_at(0)
        per_um = switch_resistance(table, 1.0, l, vdd - drop, drop)
        widths.append(round_up_um(per_um / (SWITCH_SHARE[bit] * steps[bit])))

    side = {"table": table, "switch_w": widths, "switch_l": l, "segments": [None] * GAIN_BITS}
    bars, switch_ohm, residual_ohm = [None] * GAIN_BITS, [None] * GAIN_BITS, [None] * GAIN_BITS
    for bit in range(GAIN_BITS):
        shorting = [code for code in range(2 ** GAIN_BITS) if code >> bit & 1]
        target = steps[bit] * (1 + SWITCH_SHARE[bit])
        for _ in range(4):
            side["segments"][bit] = target
            residual_ohm[bit] = sum(increment(lambda flowing: segment_voltages(side, code, flowing, vdd, bit + 1)[bit],
                                              current_at(code)) for code in shorting) / len(shorting)
            target = steps[bit] + residual_ohm[bit]
        outside = [sum(segment_voltages(side, code, current_at(code), vdd, bit)) for code in shorting]
        switch_ohm[bit] = sum(switch_resistance(table, widths[bit], l, vdd - drop, drop)
                              for drop in outside) / len(shorting)
        width = bar_width(target)
        length = resistor_length(target, width)
        bars[bit] = {"w": width, "l": length}
        side["segments"][bit] = resistor_value(length, width)

    # plain bar at p, which sets the centre code to the nominal value
    side["bar_ohm"] = 0.0
    bar_length = resistor_length(nominal - side_increment(side, GAIN_CENTRE, current_at(GAIN_CENTRE), vdd))
    side.update(bar_ohm=resistor_value(bar_length), nominal_ohm=nominal, bar={"w": RESISTOR_W_UM, "l": bar_length},
                bars=bars, switch_ohm=switch_ohm, residual_ohm=residual_ohm, steps=steps)
    return side


def r1_trim(r1, ratio, tables, vdd):
    """R1's trim: Ra and Rb scaled together by 1 + (GAIN_CENTRE - code) R1_STEP."""
    nominal = {"ra": r1 / ratio, "rb": r1 / (1 - ratio)}

    def current_at(code):
        return vdd / ((1 + (GAIN_CENTRE - code) * R1_STEP) * (nominal["ra"] + nominal["rb"]))

    sides = {"ra": trim_side(nominal["ra"], tables["pfet_01v8_lvt"], vdd, current_at),
             "rb": trim_side(nominal["rb"], tables["nfet_01v8_lvt"], vdd, current_at)}
    codes = r1_codes(sides, vdd)
    deviation = check_steps([code["r1_ohm"] for code in codes], -R1_STEP, "R1 trim")
    levels = [code["level"] for code in codes]
    if max(levels) - min(levels) > LEVEL_TOLERANCE:
        raise DesignError(f"R1 trim: the level at p moves from {min(levels):.4f} to {max(levels):.4f} of VDD over "
                          f"the codes, more than {LEVEL_TOLERANCE:g}")
    record = {"step": R1_STEP, "centre": GAIN_CENTRE, "switch_share": list(SWITCH_SHARE), "step_deviation": deviation,
              "codes": codes, "sides": {}}
    for name, side in sides.items():
        record["sides"][name] = {
            "nominal_ohm": side["nominal_ohm"], "bar_ohm": side["bar_ohm"],
            "segments": [{"ohm": side["segments"][bit], "step_ohm": side["steps"][bit],
                          "switch_ohm": side["switch_ohm"][bit], "residual_ohm": side["residual_ohm"][bit]}
                         for bit in range(GAIN_BITS)]}
    return record, sides


def check_steps(values, step, name, tolerance=None):
    """Largest deviation of a trim's steps from `step` (a share of the centre code's value, signed).

    A step off by more than `tolerance` is refused, so every step also keeps its sign.
    """
    if len(values) != 2 ** GAIN_BITS or not all(isinstance(value, (int, float)) and math.isfinite(value)
                                                and value > 0 for value in values):
        raise DesignError(f"{name}: {values!r} is not a value above zero for each of the "
                          f"{2 ** GAIN_BITS} codes")
    tolerance = STEP_TOLERANCE if tolerance is None else tolerance
    centre = values[GAIN_CENTRE]
    deviation = 0.0
    for code in range(1, len(values)):
        error = (values[code] - values[code - 1]) / centre - step
        if abs(error) > tolerance:
            raise DesignError(f"{name}: the step to code {code} is {(error + step) * 100:+.3f}% against "
                              f"{step * 100:+.3f}%, more than {tolerance * 100:g}% apart")
        deviation = max(deviation, abs(error))
    return deviation


def tail_slices(tail_w, tail_current, table, vdd):
    """The C pair's tail as a fixed part and binary slices of TAIL_STEP, each with its source switch."""
    unit = round_um(TAIL_STEP * tail_w, 0.01)
    fixed = round_um(tail_w - GAIN_CENTRE * unit, 0.01)
    ron_w = switch_resistance(table, 1.0, SWITCH_L_UM["pfet_01v8_lvt"], vdd)
    slices = []
    for bit in range(GAIN_BITS):
        width = round_um(unit * 2 ** bit, 0.01)
        current = tail_current * width / tail_w
        switch_w = round_up_um(current * ron_w / SLICE_DROP_V)
        slices.append({"w": width, "current_a": current, "switch_w": switch_w, "drop_v": current * ron_w / switch_w})
    codes = [(fixed + sum(piece["w"] for bit, piece in enumerate(slices) if code >> bit & 1)) / tail_w
             for code in range(2 ** GAIN_BITS)]
    deviation = check_steps(codes, TAIL_STEP, "tail trim")
    return {"step": TAIL_STEP, "centre": GAIN_CENTRE, "tail_w_um": tail_w, "fixed_w_um": fixed, "slices": slices,
            "codes": codes, "step_deviation": deviation}


# ------------------------------------------------------------------------------
# Sizing
# ------------------------------------------------------------------------------

# The sweep's stage. The terms that the model can't derive come from runs H, M, N
# and R of the section's study (study_section, op_branches and study_stage at the six
# corners), with their spread over those runs.
STAGE = design_point.Stage(
    body_tie=False, pair_vds=PAIR_VDS_V, tail_gm_id=TAIL_GM_ID, mirror_gm_id=MIRROR_GM_ID,
    cascode_l=CASCODE_CHOICES[0][0], cascode_gm_id=CASCODE_CHOICES[0][1],
    divider_scale=DIVIDER_SCALE,
    effective=0.925,                              # stage_gm_us over pair_gm_us, 0.917 to 0.932
    servo_gain=SERVO_COMPRESSION / SERVO_RATIO,
    servo_share=0.206,                            # tails, shifts and servo over four sides, 0.192 to 0.225
    # Each edge is moved by the mean of the simulated saturation margins less the
    # model's: the tail's up 20 mV (5 to 33), the NMOS cascode's at n up 35 mV (11 to
    # 65) and the room of the pair and its cascode down 71 mV (45 to 109)
    offsets={"tail": 0.020, "nmos": 0.035, "stack": -0.071},
    thd_gain=1.9)                                 # stage_thd_pct over the model's where the window holds
_SWEEPS = {}


def sweep(folder, tables):
    """The design-point sweep over R1 and the pairs' gm/ID, once per table folder."""
    key = (str(Path(folder).resolve()), repr(STAGE), tuple(sorted(CONVEYOR_SUPPLY_A.items())))
    if key not in _SWEEPS:
        _SWEEPS[key] = design_point.sweep(tables, STAGE, CONVEYOR_SUPPLY_A)
    return _SWEEPS[key]


def size(request=Request()):
    low, high = POLE_RANGE_HZ
    if not low <= request.pole_hz <= high:
        raise DesignError(f"pole: {request.pole_hz / 1e6:g} MHz is outside the {low / 1e6:g} to {high / 1e6:g} MHz "
                          f"whose gain and phase budgets the section's sizing meets")
    tables = {(kind, corner, temp): lut.load(kind, corner, temp, request.tables)
              for kind in ("nfet_01v8_lvt", "pfet_01v8_lvt") for corner, temp in design_point.TABLE_KEYS}
    nfet, pfet = tables[("nfet_01v8_lvt", "tt", 27)], tables[("pfet_01v8_lvt", "tt", 27)]
    pair_cell = CELLS["allpass_pair"]
    pair_w = PAIR_CELLS * pair_cell["w"]

    # design point, and the drawn pair that it needs
    points = sweep(request.tables, tables)
    if request.point is None:
        chosen = design_point.pick(points)
    else:
        r1, gm_id = request.point
        if not (POINT_R1_OHM[0] <= r1 <= POINT_R1_OHM[1] and POINT_GM_ID[0] <= gm_id <= POINT_GM_ID[1]):
            raise DesignError(f"point: R1 {r1:g} ohm and gm/ID {gm_id:g} lie outside the {POINT_R1_OHM[0]:g} to "
                              f"{POINT_R1_OHM[1]:g} ohm and {POINT_GM_ID[0]:g} to {POINT_GM_ID[1]:g} that the "
                              f"design-point model covers")
        chosen = design_point.evaluate(tables, STAGE, design_point.Point(r1, gm_id), CONVEYOR_SUPPLY_A)
    if abs(pair_w - chosen["width_um"]) > PAIR_WIDTH_TOLERANCE * chosen["width_um"]:
        raise DesignError(f"the chosen point (R1 {chosen['r1_ohm']:g} ohm, gm/ID {chosen['gm_id']:g}) needs "
                          f"{chosen['width_um']:.1f} um per side, but {PAIR_CELLS} allpass_pair cells of "
                          f"W = {pair_cell['w']:g} um give {pair_w:g} um: redraw the cell in params.py")

    # pair current and gm
    vsb = chosen["vsb_tt"]
    side = pair_w * pfet.lookup("id/w", l=pair_cell["l"], vds=PAIR_VDS_V, vsb=vsb, gm_id=chosen["gm_id"])
    side = round(side * 1e7) / 1e7
    pair = bias(pfet, pair_w, pair_cell["l"], side, PAIR_VDS_V, vsb)

    return first_met(CASCODE_CHOICES,
                     lambda cascode_l, gm_id: _size_at(request, tables, pair, side, cascode_l, gm_id,
                                                       points, chosen))


def first_met(choices, evaluate):
    """The design of the first cascode choice (L, gm/ID) that meets every budget."""
    tried = []
    for cascode_l, cascode_gm_id in choices:
        design = evaluate(cascode_l, cascode_gm_id)
        misses = [miss for miss in design["budget_misses"] if miss[0] not in REPORTED_BUDGETS]
        if not misses:
            return design
        tried.append((cascode_l, cascode_gm_id, misses))
    names = "; ".join(f"cascode L {l:g} um gm/ID {gm_id:g}: "
                      + ", ".join(f"{name} {value:.3g} against {limit:g}" for name, value, limit in misses)
                      for l, gm_id, misses in tried)
    raise DesignError(f"the tables can't meet the section's budgets ({names})")


def level_misses(windows):
    """Windows that leave out the reference level, with the distance in V (positive above)."""
    misses = {}
    for name, window in windows.items():
        level = window["reference_v"]
        if level > window["upper_v"]:
            misses[name] = level - window["upper_v"]
        elif level < window["lower_v"]:
            misses[name] = level - window["lower_v"]
    return misses


def _size_at(request, tables, pair, side, cascode_l, cascode_gm_id, points, chosen):
    nfet, pfet = tables[("nfet_01v8_lvt", "tt", 27)], tables[("pfet_01v8_lvt", "tt", 27)]
    pair_cell = CELLS["allpass_pair"]
    pair_w = PAIR_CELLS * pair_cell["w"]
    devices = {}

    shift_current = SHIFT_A

    # stage, whose tail also carries the shift current
    tail_current = 2 * side + shift_current
    devices["tail"] = device("pfet_01v8_lvt", width_for(pfet, tail_current, 1.0, 0.3, TAIL_GM_ID, name="tail"), 1.0)
    devices["cascode_p"] = device("pfet_01v8_lvt", width_for(pfet, side, cascode_l, 0.3, cascode_gm_id, PAIR_VDS_V,
                                                             "cascode_p"), cascode_l)
    devices["mirror_n"] = device("nfet_01v8_lvt", width_for(nfet, side, 1.0, 0.15, MIRROR_GM_ID,
                                                            name="mirror_n"), 1.0)
    devices["cascode_n"] = device("nfet_01v8_lvt", width_for(nfet, side, 0.5, 0.2, MIRROR_GM_ID, 0.15,
                                                             "cascode_n"), 0.5)
    cascode = bias(pfet, devices["cascode_p"]["w"], cascode_l, side, 0.3, PAIR_VDS_V)
    mirror = bias(nfet, devices["mirror_n"]["w"], 1.0, side, 0.15)
    cascode_n = bias(nfet, devices["cascode_n"]["w"], 0.5, side, 0.2, 0.15)

    # Effective transconductance: the pair's own output conductance shares
    # the signal with the cascode's source.
    gm_effective = pair["gm"] * (1 / pair["gds"]) / (1 / pair["gds"] + 1 / cascode["gm"])
    r1 = round(1 / gm_effective / 10) * 10

    # Tail line and its servo. A replica at 1/SERVO_SCALE of one pair sees
    # SERVO_DROP_A through the servo resistor at its gates and must deliver the
    # same current, so the stage's effective gm is 1/R1 whatever the corner.
    devices["tail_diode"] = device("pfet_01v8_lvt",
                                   round_um(devices["tail"]["w"] * LINE_A / tail_current, 0.05), 1.0)
    for name, role in (("replica_pair", None), ("replica_tail", "tail"), ("replica_cascode", "cascode_p"),
                       ("replica_mirror_n", "mirror_n"), ("replica_cascode_n", "cascode_n")):
        if role is None:
            devices[name] = device("pfet_01v8_lvt", round_um(REPLICA_PAIR_STRETCH * pair_w / SERVO_SCALE, 0.05),
                                   REPLICA_PAIR_STRETCH * pair_cell["l"])
        else:
            # the replica's NMOS mirror needs only to copy, so it may stay at the kit's least width
            least = DEVICES[devices[role]["device"]]["min_w"] / 1000
            stretch = REPLICA_MIRROR_STRETCH if name == "replica_mirror_n" else 1
            devices[name] = device(devices[role]["device"],
                                   max(round_um(stretch * devices[role]["w"] / SERVO_SCALE, 0.05), least),
                                   stretch * devices[role]["l"])
    servo_w = round_um(SERVO_DROP_A / REFERENCE_A * FIXED["reference_p"][1], 0.01)
    devices["servo_source_p"] = device("pfet_01v8_lvt", SERVO_SOURCE_STRETCH * servo_w,
                                       SERVO_SOURCE_STRETCH * FIXED["reference_p"][2])
    devices["servo_cascode_p"] = device("pfet_01v8_lvt", servo_w, 1.0)
    devices["servo_sink_n"] = device("nfet_01v8_lvt", round_um(SERVO_DROP_A / REFERENCE_A * FIXED["reference_n"][1],
                                                               0.01), 2.0)
    servo_resistor = SERVO_SCALE * r1 * SERVO_RATIO

    vcn_stage = cascode_n["vgs"] + mirror["vdsat"] + 0.05
    devices["cascode_feed"] = device("pfet_01v8_lvt",
                                     round_um(devices["tail"]["w"] * FEED_A / tail_current, 0.05), 1.0)
    feed_vgs = vcn_stage - FEED_SHIFT_V
    devices["stage_cascode_bias"] = device("nfet_01v8_lvt", round_um(
        FEED_A / nfet.lookup("id/w", l=4.0, vds=feed_vgs, vgs=feed_vgs), 0.05), 4.0)

    # shift sinks, copies of the tail line on the cascode gate diode
    sink_w = round_um(devices["stage_cascode_bias"]["w"] * SHIFT_A / FEED_A, 0.01 * SERVO_SCALE)
    devices["shift_sink_n"] = device("nfet_01v8_lvt", sink_w, 4.0)
    # the replica's sink keeps the W/L of a sixth, at the kit's least width
    least = DEVICES["nfet_01v8_lvt"]["min_w"] / 1000
    replica_w = max(round_um(sink_w / SERVO_SCALE, 0.01), least)
    devices["replica_shift_sink_n"] = device("nfet_01v8_lvt", replica_w,
                                             round_um(4.0 * replica_w * SERVO_SCALE / sink_w, 0.01))

    # conveyor reference, sized at slow, with its core at a share of the copy's current
    _, diode_w, diode_l = FIXED["reference_diode"]
    core = CORE_SHARE * REFERENCE_SLOW_A
    reference = solve_triode(tables[("nfet_01v8_lvt", "ss", 85)], core, (diode_w, diode_l), REFERENCE_RATIO,
                             TRIODE_RATIO)
    gate_w = round_um(reference["gate_w_um"], 0.01)
    reference.update(current_a=REFERENCE_SLOW_A, core_a=core, corner="slow", gate_w_um=gate_w,
                     triode_w_um=round_um(TRIODE_RATIO * gate_w, 0.01))
    reference_w = FIXED["reference_n"][1]
    for name, spec in FIXED.items():
        devices[name] = device(*spec)
    kind, reference_p_w, reference_p_l = FIXED["reference_p"]
    devices["core_p"] = device(kind, round_um(CORE_SHARE * reference_p_w, 0.01), reference_p_l)
    devices["reference_wide"] = device("nfet_01v8_lvt", REFERENCE_RATIO * diode_w, diode_l)
    devices["reference_gate"] = device("nfet_01v8_lvt", gate_w, TRIODE_L_UM)
    devices["reference_triode"] = device("nfet_01v8_lvt", reference["triode_w_um"], TRIODE_L_UM)
    quiescent = QUIESCENT_RATIO * CONVEYOR_RATIOS["stack"] * REFERENCE_A
    for stack, out in (("stack_n_out", "out_n"), ("stack_p_out", "out_p")):
        devices[stack] = device(devices[out]["device"], round_um(devices[out]["w"] / QUIESCENT_RATIO, 0.01),
                                devices[out]["l"])
    for name, ratio in CONVEYOR_RATIOS.items():
        devices[f"{name}_p"] = device("pfet_01v8_lvt", round_um(ratio * FIXED["reference_p"][1], 0.01), 2.0)
        devices[f"{name}_n"] = device("nfet_01v8_lvt", round_um(ratio * reference_w, 0.01), 2.0)
    # the shunt's replica diode copies the shunt's diode, not the reference core
    _, shunt_w, shunt_l = FIXED["shunt_diode"]
    devices["shunt_reference_n"] = device("nfet_01v8_lvt", round_um(shunt_w / SHUNT_SCALE, 0.01), shunt_l)

    # capacitance at n and p
    out_n = bias(nfet, devices["out_nc"]["w"], 0.5, quiescent, 0.3, 0.15)
    out_p = bias(pfet, devices["out_pc"]["w"], 1.0, quiescent, 0.3, 0.3)
    cn = 2 * pair["cgs"] / 2 + cascode["cdd"] + cascode_n["cdd"] + out_n["cdd"] + out_p["cdd"]
    cp = 2 * pair["cgs"] / 2 + out_n["cdd"] + out_p["cdd"]

    # C1 and its trim
    stage_gm = SERVO_COMPRESSION / (SERVO_RATIO * r1)
    c_total = stage_gm / (2 * math.pi * request.pole_hz)
    c_nom = c_total - cn
    unit = TRIM_STEP * c_nom
    if c_nom <= 0 or unit < MIM_CA_F_UM2 * (2 + MIM_DW_UM) ** 2:
        raise DesignError(f"pole: {request.pole_hz / 1e6:g} MHz needs C1 = {c_total * 1e12:.3g} pF, which "
                          f"leaves no trim unit of at least 2 um after {cn * 1e12:.3g} pF at n")
    unit_side = round_um(math.sqrt(unit / MIM_CA_F_UM2) - MIM_DW_UM, 0.01)
    fixed_units = round(TRIM_FLOOR / TRIM_STEP)
    spread = {}
    for res, cap in (("high", "high"), ("low", "low")):
        r_ratio = RES_SHEET[res] / RES_SHEET["nom"]
        c_ratio = mim_value(unit_side, cap) / mim_value(unit_side)
        spread[f"res_{res}_cap_{cap}"] = 1 / (r_ratio * c_ratio)
    low, high = min(spread.values()), max(spread.values())
    top = TRIM_FLOOR + (TRIM_CODES - 1) * TRIM_STEP
    if low < TRIM_FLOOR or high > top:
        raise DesignError(f"pole: the R C spread needs {low:.3f} to {high:.3f} of C_nom, beyond the trim's "
                          f"{TRIM_FLOOR:.2f} to {top:.3f}")

    # cascode gate shift, sized over the corners
    pair_gm = stage_gm * pair["gm"] / gm_effective
    corners = shift_corners(tables, pair_gm, pair_w, cascode_l, devices["cascode_p"]["w"], side, chosen["level"])
    least = DEVICES["pfet_01v8_lvt"]["min_w"] / 1000 * SERVO_SCALE
    shift_w, shift_margins = shift_width(lambda w: margins_at(corners, w), least, step=0.01 * SERVO_SCALE)
    devices["shift_p"] = device("pfet_01v8_lvt", shift_w, SHIFT_L_UM)
    devices["replica_shift_p"] = device("pfet_01v8_lvt", round_um(shift_w / SERVO_SCALE, 0.01), SHIFT_L_UM)

    # output resistance at n and p
    conveyor_rout = 1 / (out_n["gds"] / (out_n["gm"] / out_n["gds"])) if out_n["gds"] else math.inf
    stage_p_rout = (1 / pair["gds"]) * cascode["gm"] / cascode["gds"]
    stage_n_rout = (1 / mirror["gds"]) * cascode_n["gm"] / cascode_n["gds"]
    conveyor_p_rout = (out_p["gm"] / out_p["gds"]) / out_p["gds"]
    rn = 1 / (1 / stage_p_rout + 1 / stage_n_rout + 1 / conveyor_rout + 1 / conveyor_p_rout)
    rp = 1 / (1 / conveyor_rout + 1 / conveyor_p_rout)

    # stage pole at the PMOS cascode's source
    stage_pole = cascode["gm"] / (2 * math.pi * (cascode["cgs"] + pair["cdd"]))

    section = Section(gm=stage_gm, r1=r1, c1=c_nom, rn=rn, rp=rp, cp=cp, cn=cn, stage_pole_hz=stage_pole)
    model = figures(section)
    misses = budget_misses(section)
    if not PHASE_ROW_DEG[0] < model["phase_deg"] < PHASE_ROW_DEG[1]:
        misses.append(("phase_deg", model["phase_deg"], PHASE_ROW_DEG[0]))
    if model["gain_error_db"] > GAIN_ROW_DB:
        misses.append(("gain_error_db", model["gain_error_db"], GAIN_ROW_DB))
    misses += shift_misses(shift_margins)

    # reference level in the middle of the window that every condition shares
    reference_ratio = round(chosen["level"], 3)
    windows = {}
    for name, window in chosen["windows"].items():
        windows[name] = {key: window[key] for key in ("vdd", "lower_v", "upper_v", "stack_v", "width_v")}
        windows[name]["reference_v"] = reference_ratio * window["vdd"]
    outside = level_misses(windows)

    # gain trims, R1's segments at the rails and the C pair's tail slices
    trim_tables = {kind: tables[(kind, "tt", 27)] for kind in ("pfet_01v8_lvt", "nfet_01v8_lvt")}
    r1_record, sides = r1_trim(r1, reference_ratio, trim_tables, request.vdd)
    tail_record = tail_slices(devices["tail"]["w"], tail_current, pfet, request.vdd)
    trim_bars = {}
    for name, leg in sides.items():
        trim_bars[name] = leg["bar"]
        kind = leg["table"].key.device
        for bit in range(GAIN_BITS):
            trim_bars[f"{name}_segment{bit}"] = leg["bars"][bit]
            devices[f"{name}_switch{bit}"] = device(kind, leg["switch_w"][bit], leg["switch_l"])
    devices["tail_fixed"] = device("pfet_01v8_lvt", tail_record["fixed_w_um"], devices["tail"]["l"])
    for bit, piece in enumerate(tail_record["slices"]):
        devices[f"tail_slice{bit}"] = device("pfet_01v8_lvt", piece["w"], devices["tail"]["l"])
        devices[f"slice_switch{bit}"] = device("pfet_01v8_lvt", piece["switch_w"], SWITCH_L_UM["pfet_01v8_lvt"])

    # resistors
    resistors = {
        "r_servo": resistor_length(servo_resistor),
        "r_limit": resistor_length(LIMIT_OHM),
        "rc":      resistor_length(COMPENSATION["rc_ohm"]),
        "shunt":   resistor_length(COMPENSATION["shunt_ohm"]),
        "d_top":   resistor_length(DIVIDER_SCALE * r1 / reference_ratio),
        "d_mid":   resistor_length(DIVIDER_SCALE * r1 / (1 - reference_ratio)
                                   * (1 - CASCODE_GATE_RATIO / reference_ratio)),
        "d_low":   resistor_length(DIVIDER_SCALE * r1 / (1 - reference_ratio)
                                   * CASCODE_GATE_RATIO / reference_ratio),
    }

    return {
        "request": asdict(request),
        "pair": {"cell": "allpass_pair", "cells_per_side": PAIR_CELLS, "current_a": side,
                 "gm_s": pair["gm"], "gm_id": pair["gm"] / side},
        "cascode_gm_id": cascode_gm_id,
        "cascode_l_um": cascode_l,
        "gm_effective_s": gm_effective,
        "stage_gm_s": stage_gm,
        "r1_ohm": r1,
        "reference_ratio": reference_ratio,
        "servo_resistor_ohm": servo_resistor,
        "servo": {"scale": SERVO_SCALE, "drop_a": SERVO_DROP_A, "cap_um": SERVO_CAP_UM},
        "reference": reference,
        "shift": {"current_a": shift_current, "cap_um": SHIFT_CAP_UM,
                  "replica_cap_um": round_um((SHIFT_CAP_UM + MIM_DW_UM) / math.sqrt(SERVO_SCALE) - MIM_DW_UM),
                  "margins_v": shift_margins},
        "quiescent_a": quiescent,
        "c1": {"c_nom_f": c_nom, "c_parasitic_f": cn, "unit_side_um": unit_side, "fixed_units": fixed_units,
               "bits": [1, 2, 4, 8, 16], "switch_w_um": SWITCH_W_UM, "spread": spread},
        "compensation": COMPENSATION,
        "windows": windows,
        "design_point": design_point.record(points, chosen),
        "level_misses": outside,
        "model": model,
        "budget_misses": misses,
        "section": asdict(section),
        "devices": devices,
        "resistors": {**trim_bars, **{name: {"w": RESISTOR_W_UM, "l": length} for name, length in resistors.items()}},
        "r1_trim": r1_record,
        "tail_trim": tail_record,
    }


# ------------------------------------------------------------------------------
# Report and files
# ------------------------------------------------------------------------------

def report(design):
    model = design["model"]
    lines = [
        "All-pass section sizing",
        f"  pole                {design['request']['pole_hz'] / 1e6:8.3f} MHz",
        f"  pair current        {design['pair']['current_a'] * 1e6:8.2f} uA per side "
        f"(gm/ID {design['pair']['gm_id']:.2f}, {design['pair']['cells_per_side']} cells per side)",
        f"  pair gm             {design['pair']['gm_s'] * 1e3:8.4f} mS",
        f"  effective gm        {design['gm_effective_s'] * 1e3:8.4f} mS (cascode gm/ID "
        f"{design['cascode_gm_id']:g} at L {design['cascode_l_um']:g} um)",
        f"  R1                  {design['r1_ohm']:8.0f} ohm",
        f"  stage gm (servo)    {design['stage_gm_s'] * 1e3:8.4f} mS",
        f"  reference level     {design['reference_ratio']:8.3f} of VDD",
        f"  C_nom               {design['c1']['c_nom_f'] * 1e12:8.3f} pF, unit "
        f"{design['c1']['unit_side_um']:.2f} um on a side, {design['c1']['fixed_units']} fixed units",
        f"  servo resistor      {design['servo_resistor_ohm']:8.0f} ohm",
        f"  conveyor reference  {design['reference']['current_a'] * 1e6:8.2f} uA to wn at slow, "
        f"{design['reference']['core_a'] * 1e6:.2f} uA per core branch, "
        f"gate diode W {design['reference']['gate_w_um']:.2f} um, drop {design['reference']['drop_v'] * 1e3:.0f} mV",
        "Reference-level window",
    ]
    for name, window in design["windows"].items():
        lines.append(f"  {name:18} {window['vdd']:.2f} V  {window['lower_v']:.3f} to {window['upper_v']:.3f} V, "
                     f"stack {window['stack_v'] * 1e3:4.0f} mV, width {window['width_v'] * 1e3:4.0f} mV, "
                     f"reference {window['reference_v']:.3f} V")
    for name, distance in design["level_misses"].items():
        side = "above" if distance > 0 else "below"
        lines.append(f"  miss: the reference level is {abs(distance) * 1e3:.0f} mV {side} the {name} window")
    shift, diode = design["shift"], design["devices"]["shift_p"]
    lines += ["Cascode gate shift",
              f"  diode               W {diode['w']:g} um, L {diode['l']:g} um at {shift['current_a'] * 1e6:.2f} uA "
              f"per pair, MIM {shift['cap_um']:g} um to the tail",
              "  pair VSD over VDSAT " + ", ".join(f"{name} {value * 1e3:.0f}" for name, value in
                                                  shift["margins_v"].items()) + " mV"]
    lines += trim_report(design)
    lines += point_report(design["design_point"])
    lines.append("Behavioural model at tt")
    for name in ("pole_mhz", "phase_deg", "gain_error_db", "excess_phase_deg", "gm_r1_eff", "r1_cp_pole_mhz"):
        lines.append(f"  {name:18} {model[name]:10.4g}")
    lines.append("  every gain and phase budget met" if not design["budget_misses"] else
                 "  misses: " + ", ".join(f"{name} {value:.3g} against {limit:g}"
                                          for name, value, limit in design["budget_misses"]))
    return "\n".join(lines) + "\n"


def trim_report(design):
    r1, tail = design["r1_trim"], design["tail_trim"]
    codes = r1["codes"]
    centre = codes[GAIN_CENTRE]["r1_ohm"]
    levels = [code["level"] for code in codes]
    lines = [f"Gain trims (code {GAIN_CENTRE} untrimmed)",
             f"  R1 (rtrim)          {codes[0]['r1_ohm']:.0f} to {codes[-1]['r1_ohm']:.0f} ohm, {centre:.0f} at code "
             f"{GAIN_CENTRE}, steps within {r1['step_deviation']:.3%} of R1 of {R1_STEP:.1%}, level "
             f"{min(levels):.4f} to {max(levels):.4f} of VDD"]
    for name, side in r1["sides"].items():
        bars = [design["resistors"][f"{name}_segment{bit}"] for bit in range(GAIN_BITS)]
        switches = [design["devices"][f"{name}_switch{bit}"] for bit in range(GAIN_BITS)]
        lines.append(f"  {name} segments         " + ", ".join(f"{bar['w']:g}/{bar['l']:g}" for bar in bars)
                     + " um, switches " + ", ".join(f"{switch['w']:g}" for switch in switches)
                     + f"/{switches[0]['l']:g} um, bar at p {design['resistors'][name]['w']:g}/"
                     f"{design['resistors'][name]['l']:g} um ({side['bar_ohm']:.0f} ohm)")
    lines.append(f"  C pair tail (gtrim) fixed {tail['fixed_w_um']:g} um, slices "
                 + ", ".join(f"{piece['w']:g}" for piece in tail["slices"]) + " um, switches "
                 + ", ".join(f"{piece['switch_w']:g}" for piece in tail["slices"])
                 + f" um, {max(piece['drop_v'] for piece in tail['slices']) * 1e3:.2f} mV at most")
    return lines


def point_report(record):
    chosen = record["chosen"]
    figures, limits = chosen["figures"], chosen["limits"]
    lines = [f"Design point (R1 against the pairs' gm/ID; supply with R1 trimmed {record['r1_trim']:.1%} down "
             f"and the servo's gm {3 * record['servo_sigma']:.1%} up)"]
    lines += ["  " + line for line in design_point.region_text(record["grid"], (chosen["r1_ohm"], chosen["gm_id"]))]
    lines += [
        f"  chosen              R1 {chosen['r1_ohm']:g} ohm, gm/ID {chosen['gm_id']:g}, "
        f"{chosen['width_um']:.1f} um and {chosen['side_a'] * 1e6:.1f} uA per side at tt, "
        f"bodies {'at the common source' if chosen['body_tie'] else 'at vdd'}",
    ]
    labels = {"supply": "supply", "window": "narrowest window", "common": "shared window",
              "cp": "capacitance on p", "thd": "THD share at slow_cold"}
    lines += [f"  {labels[name]:22} {design_point.describe(name, figures, limits[name])}"
              for name in design_point.BUDGETS]
    for name in design_point.BUDGETS:
        if chosen["margins"][name] < 0:
            lines.append(f"  miss: the {name} budget, "
                         f"{design_point.describe(name, figures, limits[name])}")
    for name, branches in chosen["supply"].items():
        lines.append(f"  supply at {name:18} " + ", ".join(
            f"{branch} {value * 1e6:.1f}" for branch, value in branches.items()) + " uA")
    lines.append("  supply untrimmed    " + ", ".join(
        f"{name} {value * 1e6:.0f}" for name, value in chosen["supply_nominal"].items()) + " uA")
    return lines


def write(design, folder="build/size"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "allpass.json").write_text(json.dumps(design, indent=1, sort_keys=True) + "\n")
    (folder / "allpass.txt").write_text(report(design))
    record = design["design_point"]
    design_point.plot_region(record["grid"], (record["chosen"]["r1_ohm"], record["chosen"]["gm_id"]),
                             folder / "allpass_region.png")
    return folder / "allpass.json"


def load(path="build/size/allpass.json"):
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"{path} is missing: run `altphase-sizer size allpass` first")
    try:
        design = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{path} is garbled ({error})") from None
    if not isinstance(design, dict):
        raise DesignError(f"{path} holds a {type(design).__name__}, not a sizing record")
    return design
