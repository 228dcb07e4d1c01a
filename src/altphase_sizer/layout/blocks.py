# ==============================================================================
# blocks.py  Drawn cells of the all-pass section
# ==============================================================================
from altphase_sizer.kit import DEVICES, check_size
from altphase_sizer.layout import rules
from altphase_sizer.layout.canvas import Canvas
from altphase_sizer.layout.devices import (OUTER_GAP, RING, RING_CLEAR, WELL_MARGIN, Row, draw_row,
                                           guard_ring)
from altphase_sizer.layout.matching import abba


def _row(size, first, second, source, tie, sides):
    _, l_nm, finger_w = check_size(size)
    fingers, regions = abba(size["fingers"], first, second, source, tie, *sides)
    polarity = DEVICES[size["device"]]["polarity"]
    buses = [first[2], source, second[2]]
    return Row(polarity, finger_w, l_nm, fingers, regions, buses)


def _tie_dummies(canvas, drawn, box):
    """Join both end straps and the dummy gates to the ring around `box`."""
    straps = drawn["straps"]
    for strap in (straps[0], straps[-1]):
        canvas.rect(rules.MET1, strap[0], box[1] - RING, strap[2], box[3] + RING)
    for (side, key), bus in drawn["gate_buses"].items():
        if "#" not in key:
            continue
        strap = straps[0] if bus[0] < straps[1][0] else straps[-1]
        canvas.rect(rules.MET1, min(bus[0], strap[0]), bus[1], max(bus[2], strap[2]), bus[3])


def _label_row(canvas, drawn, ports):
    for net, box in drawn["buses"].items():
        if net in ports:
            canvas.label(net, rules.MET2, box)
    for (side, net), box in drawn["gate_buses"].items():
        if net in ports and net not in drawn["buses"]:
            canvas.label(net, rules.MET1, box)


def grow(box, by):
    return (box[0] - by, box[1] - by, box[2] + by, box[3] + by)


def allpass_pair(size):
    """PMOS input pair, A B B A with end dummies, in an n-well ring and a p+ ring."""
    row = _row(size, ("A", "inp", "dp"), ("B", "inn", "dn"), "tail", "vdd", ("top", "bottom"))
    canvas = Canvas("allpass_pair")
    drawn = draw_row(canvas, row)
    inner = grow(canvas.bbox(), RING_CLEAR)
    _tie_dummies(canvas, drawn, inner)
    _label_row(canvas, drawn, size["ports"])
    ring, _ = guard_ring(canvas, inner, "vdd", "n")
    well = grow(ring, WELL_MARGIN)
    canvas.rect(rules.NWELL, *well)
    guard_ring(canvas, grow(well, OUTER_GAP), "vss", "p")
    return canvas, drawn


CELLS = {"allpass_pair": allpass_pair}
