# ==============================================================================
# netlist.py  SPICE writers for the cells
# ==============================================================================
from pathlib import Path

from altphase_sizer import DesignError
from altphase_sizer.kit import DEVICES, check_kit, check_size

RULE = "* " + "=" * 78


def banner(cell, description):
    return [RULE,
            f"* {cell}.spice  {description}",
            RULE,
            "* Written by `altphase-sizer netlist` (src/altphase_sizer/netlist.py) from",
            "* src/altphase_sizer/params.py. Do not edit: change the generator or the sizes.",
            ""]


def fet(name, drain, gate, source, body, device, w_um, l_um):
    model = DEVICES[device]["model"]
    return f"{name} {drain} {gate} {source} {body} {model} w={w_um:.4g} l={l_um:.4g}"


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


def allpass_mirror(size):
    return matched_pair("allpass_mirror", "NMOS mirror load of the transconductance stage", size,
                        {"A": ("diode", "diode", "vss", "vss"),
                         "B": ("out", "diode", "vss", "vss"),
                         "dummy": ("vss", "vss", "vss", "vss")})


WRITERS = {"allpass_pair": allpass_pair, "allpass_mirror": allpass_mirror}


def write(cell, size, folder, kit="sky130"):
    """Write cells/CELL.spice; nothing is written when the request is refused."""
    check_kit(kit)
    if cell not in WRITERS:
        raise DesignError(f"no netlist writer for cell '{cell}'")
    text = "\n".join(WRITERS[cell](size)) + "\n"
    path = Path(folder) / f"{cell}.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
