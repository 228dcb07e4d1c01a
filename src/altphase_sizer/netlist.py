# ==============================================================================
# netlist.py  SPICE writers for the cells
# ==============================================================================
import math
from pathlib import Path

from altphase_sizer import DesignError
from altphase_sizer.kit import DEVICES, check_device, check_kit, check_size

RULE = "* " + "=" * 78


def banner(cell, description, command="altphase-sizer netlist", source="src/altphase_sizer/params.py",
           sizes="sizes"):
    return [RULE,
            f"* {cell}.spice  {description}",
            RULE,
            f"* Written by `{command}` (src/altphase_sizer/netlist.py) from",
            f"* {source}. Do not edit: change the generator or the {sizes}.",
            ""]


def fet(name, drain, gate, source, body, device, w_um, l_um):
    model = DEVICES[device]["model"]
    return f"{name} {drain} {gate} {source} {body} {model} w={w_um:.6g} l={l_um:.6g}"


def matched_pair(cell, description, size, terminals):
    """Two matched devices, finger by finger, and one dummy at each end of the row.

    `terminals` gives drain, gate, source and body of A, B and the dummies.
    """
    check_size(size)
    device, w, l, n = size["device"], size["w"] / size["fingers"], size["l"], size["fingers"]
    lines = banner(cell, description)
    lines.append(f".subckt {cell} " + " ".join(size["ports"]))
    for name in ("A", "B"):
        lines += [fet(f"X{name}{k + 1}", *terminals[name], device, w, l) for k in range(n)]
    lines.append("* dummies, off, at the ends of the row")
    lines += [fet(f"XD{k + 1}", *terminals["dummy"], device, w, l) for k in range(2)]
    lines.append(f".ends {cell}")
    return lines


def allpass_pair(size):
    return matched_pair("allpass_pair", "PMOS input pair of the transconductance stage", size,
                        {"A": ("dp", "inp", "tail", "vdd"),
                         "B": ("dn", "inn", "tail", "vdd"),
                         "dummy": ("vdd", "vdd", "tail", "vdd")})


WRITERS = {"allpass_pair": allpass_pair}


def write(cell, size, folder, kit="sky130"):
    """Write cells/CELL.spice, and the section's bench targets beside it.

    Returns the paths written. Nothing is written when the request is refused.
    """
    check_kit(kit)
    if cell == "allpass":
        texts = {cell: section(size), f"{cell}_targets": section_targets(size)}
    elif cell in WRITERS:
        texts = {cell: WRITERS[cell](size)}
    else:
        raise DesignError(f"no netlist writer for cell '{cell}'")
    paths = []
    for name, lines in texts.items():
        path = Path(folder) / f"{name}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")
        paths.append(path)
    return paths


# ------------------------------------------------------------------------------
# All-pass section
# ------------------------------------------------------------------------------

GAIN_BITS     = 4         # bits of each gain trim, which the sizing steps
C1_TRIM       = [f"trim{bit}" for bit in range(5)]
R1_TRIM       = [f"rtrim{bit}" for bit in range(GAIN_BITS)]
TAIL_TRIM     = [f"gtrim{bit}" for bit in range(GAIN_BITS)]
SECTION_PORTS = ["vdd", "vss", "in", "out", *C1_TRIM, *R1_TRIM, *TAIL_TRIM, "tune"]
RESISTOR = "sky130_fd_pr__res_high_po"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def sizing_value(design, *keys):
    """One entry of the sizing record, refused by its dotted name when missing."""
    value = design
    for depth, key in enumerate(keys):
        held = (key in value) if isinstance(value, dict) else (
            isinstance(value, list) and isinstance(key, int) and 0 <= key < len(value))
        if not held:
            name = ".".join(str(part) for part in keys[:depth + 1])
            raise DesignError(f"the sizing record has no '{name}'")
        value = value[key]
    return value


def sizing_number(design, *keys, whole=False):
    """A positive number of the sizing record, refused by name when garbled."""
    value = sizing_value(design, *keys)
    name = ".".join(str(part) for part in keys)
    kinds = (int,) if whole else (int, float)
    if isinstance(value, bool) or not isinstance(value, kinds) or not math.isfinite(value) or value <= 0:
        wanted = "a whole number" if whole else "a number"
        raise DesignError(f"the sizing record's '{name}' is {value!r}, not {wanted} above zero")
    return value


class Cell:
    """Lines of one subcircuit, with kit devices taken from the sizing record."""

    def __init__(self, name, ports, design):
        self.name, self.design = name, design
        self.lines = [f".subckt {name} " + " ".join(ports)]

    def fet(self, name, role, drain, gate, source, body=None):
        kind = sizing_value(self.design, "devices", role, "device")
        w_um, l_um = (sizing_number(self.design, "devices", role, key) for key in ("w", "l"))
        if kind not in DEVICES:
            raise DesignError(f"the sizing record's device '{role}' is a '{kind}', which is not one of "
                              f"{', '.join(sorted(DEVICES))}")
        if body is None:
            body = "vdd" if DEVICES[kind]["polarity"] == "p" else "vss"
        self.device(name, drain, gate, source, body, kind, w_um, l_um)

    def device(self, name, drain, gate, source, body, kind, w_um, l_um):
        check_device(kind, round(w_um * 1000), round(l_um * 1000), 1)
        self.lines.append(fet(f"X{name}", drain, gate, source, body, kind, w_um, l_um))

    def resistor(self, name, role, first, second):
        w_um, l_um = (sizing_number(self.design, "resistors", role, key) for key in ("w", "l"))
        self.lines.append(f"X{name} {first} {second} vss {RESISTOR} w={w_um:.4g} l={l_um:.4g}")

    def capacitor(self, name, top, bottom, side):
        self.lines.append(f"X{name} {top} {bottom} {MIM} w={side:.4g} l={side:.4g}")

    def comment(self, text):
        self.lines.append(f"* {text}")

    def end(self):
        return self.lines + [f".ends {self.name}", ""]


def section_bias(design):
    cell = Cell("allpass_bias", ["vdd", "vss", "pt", "vcnt", "vcpt", "vrc", "wp", "wn"], design)
    cell.comment("tail line, which is the tune port of the section")
    cell.fet("TAILDIODE", "tail_diode", "pt", "pt", "vdd")
    cell.comment("cascode gate of the stage's NMOS mirrors")
    cell.fet("VCNTFEED", "cascode_feed", "vcnt", "pt", "vdd")
    cell.fet("VCNT", "stage_cascode_bias", "vcnt", "vcnt", "vss")
    cell.comment("reference of the conveyor, a triode device in place of its resistor")
    cell.fet("REFD", "reference_diode", "wd", "wd", "vss")
    cell.fet("REFK", "reference_wide", "wk", "wd", "wt")
    cell.fet("REFKC", "wide_cascode", "wp", "wg", "wk")
    cell.fet("REFG", "reference_gate", "wg", "wg", "wt")
    cell.fet("REFT", "reference_triode", "wt", "wg", "vss")
    cell.fet("REFP", "core_p", "wp", "wp", "vdd")
    cell.fet("REFPD", "core_p", "wd", "wp", "vdd")
    cell.fet("REFPG", "core_p", "wg", "wp", "vdd")
    cell.comment("copy to wn, for the NMOS devices that the reference biases")
    cell.fet("REFPCOPY", "reference_p", "wn", "wp", "vdd")
    cell.fet("REF", "reference_n", "wn", "wn", "vss")
    cell.comment("start-up into the core's diode, until wn is up")
    cell.fet("STARTW", "start", "wp", "suw", "wd")
    cell.fet("SENSEW", "start_sense", "suw", "wn", "vss")
    cell.fet("PULLUPW", "start_pullup", "suw", "vss", "vdd")
    cell.comment("reference level and PMOS cascode gate, from VDD")
    cell.resistor("DTOP", "d_top", "vdd", "vrc")
    cell.resistor("DMID", "d_mid", "vrc", "vcpt")
    cell.resistor("DLOW", "d_low", "vcpt", "vss")
    return cell.end()


def section_servo(design):
    cell = Cell("allpass_servo", ["vdd", "vss", "pt", "vcnt", "vcpt", "vrc", "wp", "wn"], design)
    cell.comment("drop across the servo resistor, returned to the reference level")
    cell.fet("SRC", "servo_source_p", "sa", "wp", "vdd")
    cell.fet("SRCC", "servo_cascode_p", "ga", "vcpt", "sa")
    cell.resistor("RSERVO", "r_servo", "ga", "vrc")
    cell.fet("SINK", "servo_sink_n", "vrc", "wn", "vss")
    cell.comment("replica of one pair, its cascodes and its mirror")
    cell.fet("RTAIL", "replica_tail", "rt", "pt", "vdd")
    cell.fet("RA", "replica_pair", "ra", "ga", "rt")
    cell.fet("RB", "replica_pair", "rb", "vrc", "rt")
    cell.fet("RCASA", "replica_cascode", "x", "rg", "ra", "rt")
    cell.fet("RCASB", "replica_cascode", "rm", "rg", "rb", "rt")
    shift(cell, "R", "rt", "rg", "replica_shift_p", "replica_shift_sink_n",
          sizing_number(design, "shift", "replica_cap_um"))
    cell.fet("RMIRIN", "replica_cascode_n", "rm", "vcnt", "rms")
    cell.fet("RMIRINB", "replica_mirror_n", "rms", "rm", "vss")
    cell.fet("RMIROUT", "replica_mirror_n", "rmo", "rm", "vss")
    cell.fet("RMIROUTC", "replica_cascode_n", "x", "vcnt", "rmo")
    cell.comment("copy of the drop current, compared with the replica's at x")
    cell.fet("CMP", "servo_source_p", "sb", "wp", "vdd")
    cell.fet("CMPC", "servo_cascode_p", "x", "vcpt", "sb")
    cell.capacitor("CX", "x", "vss", sizing_number(design, "servo", "cap_um"))
    cell.comment("x sets the tail line")
    cell.fet("TAILCOPY", "tail_copy", "pt", "x", "xs")
    cell.resistor("RLIMIT", "r_limit", "xs", "vss")
    return cell.end()


def shift(cell, label, tail, gate, diode, sink, cap_um):
    """Cascode gate one diode VSG below a pair's tail, held to the tail by a MIM."""
    cell.comment(f"cascode gate {gate}, one diode below {tail}")
    cell.fet(f"SHIFT{label}", diode, gate, gate, tail, tail)
    cell.fet(f"SHIFTSINK{label}", sink, gate, "vcnt", "vss")
    cell.capacitor(f"CSHIFT{label}", gate, tail, cap_um)


def inverter(cell, label, bit, inverted):
    cell.fet(f"INVP{label}", "inverter_p", inverted, bit, "vdd")
    cell.fet(f"INVN{label}", "inverter_n", inverted, bit, "vss")


def tail_slices(cell, tail):
    """The C pair's tail as a fixed part and binary slices, each switched at its source."""
    cell.comment("tail of pair C, a fixed part and slices on gtrim0 to gtrim3")
    cell.fet("TAILC", "tail_fixed", tail, "pt", "vdd")
    for bit, port in enumerate(TAIL_TRIM):
        inverter(cell, f"G{bit}", port, f"gtrimb{bit}")
        cell.fet(f"SLICESW{bit}", f"slice_switch{bit}", f"slice{bit}", f"gtrimb{bit}", "vdd")
        cell.fet(f"SLICE{bit}", f"tail_slice{bit}", tail, "pt", f"slice{bit}")


def section_stage(design):
    cells_per_side = sizing_number(design, "pair", "cells_per_side", whole=True)
    cap_um = sizing_number(design, "shift", "cap_um")
    cell = Cell("allpass_ta", ["vdd", "vss", "p", "n", "out", "pt", "vcnt", *TAIL_TRIM], design)
    for label, a_out, b_out, mirrored in (("Z", "za", "n", "za"), ("C", "out", "cb", "cb")):
        tail, gate = f"t{label.lower()}", f"g{label.lower()}"
        cell.comment(f"pair {label}: A gate at p, B gate at n")
        if label == "C":
            tail_slices(cell, tail)
        else:
            cell.fet(f"TAIL{label}", "tail", tail, "pt", "vdd")
        for k in range(cells_per_side):
            cell.lines.append(f"XPAIR{label}{k + 1} p n a{label.lower()} b{label.lower()} {tail} vdd vss "
                              f"allpass_pair")
        cell.fet(f"CASA{label}", "cascode_p", a_out, gate, f"a{label.lower()}", tail)
        cell.fet(f"CASB{label}", "cascode_p", b_out, gate, f"b{label.lower()}", tail)
        shift(cell, label, tail, gate, "shift_p", "shift_sink_n", cap_um)
        target = "n" if label == "Z" else "out"
        cell.fet(f"MIRIN{label}", "cascode_n", mirrored, "vcnt", f"{mirrored}s")
        cell.fet(f"MIRINB{label}", "mirror_n", f"{mirrored}s", mirrored, "vss")
        cell.fet(f"MIROUT{label}", "mirror_n", f"{mirrored}o", mirrored, "vss")
        cell.fet(f"MIROUTC{label}", "cascode_n", target, "vcnt", f"{mirrored}o")
    return cell.end()


def section_conveyor(design):
    cell = Cell("allpass_conveyor", ["vdd", "vss", "in", "sense", "p", "n", "vcpt", "wp", "wn"], design)
    cell.comment("error amplifier, sensing w on the diode side")
    cell.fet("EATAIL", "ea_tail_p", "et", "wp", "vdd")
    cell.fet("EAA", "ea_pair", "ead", "sense", "et")
    cell.fet("EAB", "ea_pair", "ebd", "sref", "et")
    cell.fet("EACA", "ea_cascode_p", "ea", "vcpt", "ead")
    cell.fet("EACB", "ea_cascode_p", "gn", "vcpt", "ebd")
    cell.fet("EAMC1", "ea_cascode_n", "ea", "vcn", "eas")
    cell.fet("EAM1", "ea_mirror_n", "eas", "ea", "vss")
    cell.fet("EAM2", "ea_mirror_n", "ems", "ea", "vss")
    cell.fet("EAMC2", "ea_cascode_n", "gn", "vcn", "ems")
    cell.comment("class-AB control between the gate nodes")
    cell.fet("ABP", "class_ab_p", "gp", "wp", "vdd")
    cell.fet("ABN", "class_ab_n", "gn", "wn", "vss")
    cell.fet("FLOATN", "float_n", "gp", "vbn", "gn")
    cell.fet("FLOATP", "float_p", "gn", "vbp", "gp")
    cell.fet("STACKNF", "stack_p", "vbn", "wp", "vdd")
    cell.fet("STACKN1", "stack_diode_n", "vbn", "vbn", "xn")
    cell.fet("STACKN2", "stack_n_out", "xn", "xn", "vss")
    cell.fet("STACKPF", "stack_n", "vbp", "wn", "vss")
    cell.fet("STACKP1", "stack_diode_p", "vbp", "vbp", "xp")
    cell.fet("STACKP2", "stack_p_out", "xp", "xp", "vdd")
    cell.comment("nulling zero at gn")
    cell.resistor("RCN", "rc", "gn", "gnc")
    cell.capacitor("CCN", "gnc", "vss", sizing_number(design, "compensation", "cc_um"))
    cell.comment("shunt at w, copied to p and n")
    cell.comment("The shunt keeps w from acting as a second integrator in the loop. Its current is")
    cell.comment("conveyed, and the error amplifier compares w with the shunt's own replica (sref),")
    cell.comment("so the shunt carries only its bias at DC.")
    cell.resistor("RSHUNT", "shunt", "in", "sd")
    cell.fet("SHUNTC", "shunt_cascode", "sd", "vcs", "sds")
    cell.fet("SHUNT", "shunt_diode", "sds", "sd", "vss")
    for net in ("p", "n"):
        cell.fet(f"SHUNT{net.upper()}", "shunt_diode", f"sd{net}", "sd", "vss")
        cell.fet(f"SHUNTC{net.upper()}", "shunt_cascode", net, "vcs", f"sd{net}")
    cell.fet("SREFFEED", "shunt_reference_p", "sref", "wp", "vdd")
    cell.fet("SREF", "shunt_reference_n", "sref", "sref", "vss")
    cell.comment("cascode gate of the shunt")
    cell.fet("VCSFEED", "cascode_bias_p", "vcs", "wp", "vdd")
    cell.fet("VCS", "cascode_diode_n", "vcs", "vcs", "vss")
    cell.comment("cascode gates of the output pair")
    cell.fet("VCPSINK", "cascode_bias_n", "vcp", "wn", "vss")
    cell.fet("VCP", "cascode_diode_p", "vcp", "vcp", "vdd")
    cell.fet("VCNFEED", "cascode_bias_p", "vcn", "wp", "vdd")
    cell.fet("VCN", "out_cascode_diode_n", "vcn", "vcn", "vss")
    cell.comment("output pair at w and its copies to p and n, cascoded alike")
    for net in ("in", "p", "n"):
        tag = "W" if net == "in" else net.upper()
        cell.fet(f"OUTP{tag}", "out_p", f"ap{tag.lower()}", "gp", "vdd")
        cell.fet(f"OUTPC{tag}", "out_pc", net, "vcp", f"ap{tag.lower()}")
        cell.fet(f"OUTN{tag}", "out_n", f"an{tag.lower()}", "gn", "vss")
        cell.fet(f"OUTNC{tag}", "out_nc", net, "vcn", f"an{tag.lower()}")
    cell.comment("gate nodes tied at high frequency")
    cell.comment("Written last, because the kit's MIM capacitor draws mismatch and a device")
    cell.comment("written earlier would shift the draws of every device after it.")
    cell.capacitor("CCG", "gp", "gn", sizing_number(design, "compensation", "gate_cc_um"))
    return cell.end()


def section_r1(design):
    cell = Cell("allpass_r1", ["vdd", "vss", "p", *R1_TRIM], design)
    cell.comment("plain bars at p")
    cell.resistor("RA", "ra", f"ra{GAIN_BITS}", "p")
    cell.resistor("RB", "rb", "p", f"rb{GAIN_BITS}")
    cell.comment("Ra's segments at vdd and Rb's at vss, the least bit's outermost")
    for bit in range(GAIN_BITS):
        upper = "vdd" if bit == 0 else f"ra{bit}"
        lower = "vss" if bit == 0 else f"rb{bit}"
        inverter(cell, f"R{bit}", f"rtrim{bit}", f"rtrimb{bit}")
        cell.resistor(f"RASEG{bit}", f"ra_segment{bit}", upper, f"ra{bit + 1}")
        cell.fet(f"RASW{bit}", f"ra_switch{bit}", f"ra{bit + 1}", f"rtrimb{bit}", upper)
        cell.resistor(f"RBSEG{bit}", f"rb_segment{bit}", f"rb{bit + 1}", lower)
        cell.fet(f"RBSW{bit}", f"rb_switch{bit}", f"rb{bit + 1}", f"rtrim{bit}", lower)
    return cell.end()


def section_c1(design):
    fixed_units = sizing_number(design, "c1", "fixed_units", whole=True)
    unit_side, switch_w = (sizing_number(design, "c1", key) for key in ("unit_side_um", "switch_w_um"))
    bits = sizing_value(design, "c1", "bits")
    if not isinstance(bits, list) or len(bits) != 5:
        raise DesignError(f"the sizing record's 'c1.bits' is {bits!r}, not the units of the five trim bits")
    bits = [sizing_number(design, "c1", "bits", bit, whole=True) for bit in range(5)]
    cell = Cell("allpass_c1", ["n", "vss", *C1_TRIM], design)
    cell.comment(f"fixed part, {fixed_units} units")
    for k in range(fixed_units):
        cell.capacitor(f"CF{k + 1}", "n", "vss", unit_side)
    for bit, units in enumerate(bits):
        cell.comment(f"trim{bit}, {units} units on a bottom-plate switch")
        for k in range(units):
            cell.capacitor(f"CB{bit}_{k + 1}", "n", f"bottom{bit}", unit_side)
        cell.device(f"SW{bit}", f"bottom{bit}", f"trim{bit}", "vss", "vss", "nfet_01v8_lvt",
                    switch_w * units, 0.15)
    return cell.end()


def section_targets(design):
    """Parameters that the section's benches take from its sizing."""
    pole_hz, level = sizing_number(design, "request", "pole_hz"), sizing_number(design, "reference_ratio")
    lines = banner("allpass_targets", "Bench targets of the all-pass section", "altphase-sizer netlist allpass",
                   "build/size/allpass.json (`altphase-sizer size allpass`)", "sizing")
    lines += ["* pole that the trim search aims at, and the load's level at out as a share of vdd",
              f".param pole_target_hz = {pole_hz:.6g}",
              f".param ref = {level:.6g}",
              "* the trim search reads the target as a vector",
              ".csparam pole_target_hz = {pole_target_hz}"]
    return lines


def section(design):
    """Every subcircuit of the section but the drawn pair."""
    lines = banner("allpass", "First-order MCBTA all-pass section", "altphase-sizer netlist allpass",
                   "build/size/allpass.json (`altphase-sizer size allpass`)", "sizing")
    for writer in (section_bias, section_servo, section_stage, section_conveyor, section_r1, section_c1):
        lines += writer(design)
    lines.append(".subckt allpass " + " ".join(SECTION_PORTS))
    lines += ["XBIAS vdd vss tune vcnt vcpt vrc wp wn allpass_bias",
              "XSERVO vdd vss tune vcnt vcpt vrc wp wn allpass_servo",
              "XTA vdd vss p n out tune vcnt " + " ".join(TAIL_TRIM) + " allpass_ta",
              "XCONV vdd vss in in p n vcpt wp wn allpass_conveyor",
              "XR1 vdd vss p " + " ".join(R1_TRIM) + " allpass_r1",
              "XC1 n vss " + " ".join(C1_TRIM) + " allpass_c1",
              ".ends allpass"]
    return lines
