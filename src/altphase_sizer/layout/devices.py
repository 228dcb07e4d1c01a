# ==============================================================================
# devices.py  Transistor rows, contacts, taps and guard rings
# ==============================================================================
from dataclasses import dataclass

from altphase_sizer import DesignError
from altphase_sizer.layout import rules
from altphase_sizer.layout.rules import RULES as R, snap

# ------------------------------------------------------------------------------
# Derived dimensions (nm)
# ------------------------------------------------------------------------------

CONTACT = R["licon.1"]
LICON_PITCH = R["licon.1"] + R["licon.2"]
MCON_PITCH = R["ct.1"] + R["ct.2"]
VIA = R["via.1a"]

SD_WIDTH = 2 * R["licon.11"] + CONTACT + 10         # source or drain between two gates
STRAP = VIA + 2 * R["via.4a"] + 30                  # met1 strap over a source or drain
BAR_GAP = R["poly.8"] + R["poly.2"] + R["li.3"]     # diff edge to the gate contact bar
BAR = CONTACT + 2 * R["licon.8"]                    # poly bar height
BUS = VIA + 2 * R["m2.5"] + 80                      # met2 bus height
RING = CONTACT + 2 * R["licon.7"]                   # tap ring width

# Clearances with margin over difftap.3, difftap.10 and difftap.11
RING_CLEAR = 600                                    # row content, implants included, to the ring
WELL_MARGIN = 300                                   # n+ ring to the nwell edge
OUTER_GAP = 400                                     # nwell edge to the outer p+ ring


def centred(count, pitch, size, low, high):
    """Lower edges of `count` squares of `size` at `pitch`, centred in [low, high]."""
    span = (count - 1) * pitch + size
    start = snap(low + (high - low - span) / 2)
    return [start + index * pitch for index in range(count)]


def fit(pitch, size, length):
    """How many squares of `size` at `pitch` fit in `length`."""
    if length < size:
        return 0
    return (length - size) // pitch + 1


# ------------------------------------------------------------------------------
# Transistor row
# ------------------------------------------------------------------------------

@dataclass
class Finger:
    device: str          # name of the device that owns the gate, or "dummy"
    gate: str            # gate net
    side: str            # where the gate is contacted: top, bottom or both


@dataclass
class Row:
    """One diffusion strip: fingers[i] lies between regions[i] and regions[i + 1]."""
    polarity: str        # "n" or "p"
    width: int           # finger width (nm)
    length: int          # gate length (nm)
    fingers: list
    regions: list        # net of each source or drain region
    buses: list          # nets carried on met2 over the row, top to bottom


def draw_row(canvas, row):
    """Draw a finger row with its contacts, straps, gate bars and met2 buses.

    Returns the drawn strap boxes of each region, the gate bus boxes by (side, net)
    and the finger boxes by device, for the caller to join to rings and label.
    """
    if len(row.regions) != len(row.fingers) + 1:
        raise DesignError("a row needs exactly one more region than fingers")
    width, length = row.width, row.length
    sd = max(SD_WIDTH, snap(540 - length))
    pitch = length + sd

    # diffusion
    x_end = len(row.fingers) * pitch + sd
    canvas.rect(rules.DIFF, 0, 0, x_end, width)
    implant, enclosure = (rules.PSDM, R["psd.5a"]) if row.polarity == "p" else (rules.NSDM, R["nsd.5a"])
    canvas.rect(implant, -enclosure, -enclosure, x_end + enclosure, width + enclosure)
    canvas.rect(rules.LVTN, -R["lvtn.4b"], -R["lvtn.4b"], x_end + R["lvtn.4b"], width + R["lvtn.4b"])

    # gate bar levels
    bar_low = {"top": width + BAR_GAP, "bottom": -BAR_GAP - BAR}
    contact_low = {side: bar_low[side] + R["licon.8"] for side in bar_low}

    # source and drain contacts
    straps = []
    licon_count = fit(LICON_PITCH, CONTACT, width - 2 * R["licon.5c"])
    if licon_count < 1:
        raise DesignError(f"finger width {width / 1000:g} um leaves no room for a contact")
    licon_y = centred(licon_count, LICON_PITCH, CONTACT, 0, width)
    li_low = licon_y[0] - R["li.5"]
    li_high = licon_y[-1] + CONTACT + R["li.5"]
    mcon_y = centred(fit(MCON_PITCH, CONTACT, li_high - li_low), MCON_PITCH, CONTACT, li_low, li_high)
    strap_low = min(0, mcon_y[0] - R["m1.5"])
    strap_high = max(width, mcon_y[-1] + CONTACT + R["m1.5"])
    for index, net in enumerate(row.regions):
        centre = index * pitch + sd // 2
        x0 = centre - CONTACT // 2
        for y in licon_y:
            canvas.rect(rules.LICON, x0, y, x0 + CONTACT, y + CONTACT)
        canvas.rect(rules.LI, x0, li_low, x0 + CONTACT, li_high)
        for y in mcon_y:
            canvas.rect(rules.MCON, x0, y, x0 + CONTACT, y + CONTACT)
        straps.append(canvas.rect(rules.MET1, centre - STRAP // 2, strap_low, centre + STRAP // 2, strap_high))

    # gates and their contacts
    fingers_by_device = {}
    contacts = {}
    for index, finger in enumerate(row.fingers):
        gx = index * pitch + sd
        top = width + R["poly.8"]
        bottom = -R["poly.8"]
        sides = ("top", "bottom") if finger.side == "both" else (finger.side,)
        for side in sides:
            if side == "top":
                top = bar_low["top"] + BAR
            elif side == "bottom":
                bottom = bar_low["bottom"]
            else:
                raise DesignError(f"gate side '{side}' is not top, bottom or both")
            # each dummy gets a pad of its own, so that no bar runs along the row
            key = finger.gate if finger.device != "dummy" else f"{finger.gate}#{index}"
            contacts.setdefault((side, key), []).append((gx, gx + length))
        canvas.rect(rules.POLY, gx, bottom, gx + length, top)
        fingers_by_device.setdefault(finger.device, []).append((gx, 0, gx + length, width))

    gate_buses = {}
    for (side, net), spans in contacts.items():
        low = bar_low[side]
        centres = [snap((x0 + x1) / 2) for x0, x1 in spans]
        contact_x = [centre - CONTACT // 2 for centre in centres]
        reach = CONTACT // 2 + R["licon.8a"]
        canvas.rect(rules.POLY, min(min(s[0] for s in spans), centres[0] - reach), low,
                    max(max(s[1] for s in spans), centres[-1] + reach), low + BAR)
        y = contact_low[side]
        for x in contact_x:
            canvas.rect(rules.LICON, x, y, x + CONTACT, y + CONTACT)
            canvas.rect(rules.MCON, x, y, x + CONTACT, y + CONTACT)
        canvas.rect(rules.LI, contact_x[0] - R["li.5"], y - R["m1.4"],
                    contact_x[-1] + CONTACT + R["li.5"], y + CONTACT + R["m1.4"])
        gate_buses[(side, net)] = canvas.rect(
            rules.MET1, contact_x[0] - R["m1.5"], y - R["m1.4"],
            contact_x[-1] + CONTACT + R["m1.5"], y + CONTACT + R["m1.4"])
        canvas.rect(rules.NPC, contact_x[0] - R["licon.15"], y - R["licon.15"],
                    contact_x[-1] + CONTACT + R["licon.15"], y + CONTACT + R["licon.15"])

    # met2 buses over the row
    bus_boxes = {}
    slot = width // max(1, len(row.buses))
    if row.buses and slot < BUS + R["m2.2"]:
        raise DesignError(f"finger width {width / 1000:g} um is too narrow for {len(row.buses)} met2 buses")
    for order, net in enumerate(row.buses):
        centre = snap(width - slot * order - slot / 2)
        columns = [index for index, region in enumerate(row.regions) if region == net]
        if not columns:
            raise DesignError(f"bus '{net}' has no region in the row")
        xs = [index * pitch + sd // 2 for index in columns]
        for x in xs:
            canvas.rect(rules.VIA1, x - VIA // 2, centre - VIA // 2, x + VIA // 2, centre + VIA // 2)
        reach = VIA // 2 + R["m2.5"] + 5
        bus_boxes[net] = canvas.rect(rules.MET2, xs[0] - reach, centre - BUS // 2, xs[-1] + reach, centre + BUS // 2)

    return {"straps": straps, "gate_buses": gate_buses, "buses": bus_boxes, "fingers": fingers_by_device}


# ------------------------------------------------------------------------------
# Taps and guard rings
# ------------------------------------------------------------------------------

def ring_sides(box, width):
    """Four rectangles of a ring of `width` around the inner box."""
    x0, y0, x1, y1 = box
    return [(x0 - width, y0 - width, x1 + width, y0),
            (x0 - width, y1, x1 + width, y1 + width),
            (x0 - width, y0, x0, y1),
            (x1, y0, x1 + width, y1)]


def contact_ring(canvas, box, width, layer, size, pitch):
    """Contacts of one layer along a ring, clear of each other at the corners."""
    x0, y0, x1, y1 = box
    margin = (width - size) // 2
    across = [x0 - width + margin, x1 + width - margin]
    count = fit(pitch, size, across[1] - across[0])
    for y in (y0 - width + margin, y1 + margin):
        for x in centred(count, pitch, size, *across):
            canvas.rect(layer, x, y, x + size, y + size)
    along = [y0 + pitch - size, y1 - pitch + size]
    count = fit(pitch, size, along[1] - along[0])
    for x in (x0 - width + margin, x1 + margin):
        for y in centred(count, pitch, size, *along):
            canvas.rect(layer, x, y, x + size, y + size)


def guard_ring(canvas, box, net, kind):
    """A tap ring with li and met1 around the inner box; kind 'n' is an n+ tap in nwell.

    Returns the outer box of the ring and the met1 box of its bottom side.
    """
    implant, enclosure = (rules.NSDM, R["nsd.5a"]) if kind == "n" else (rules.PSDM, R["psd.5a"])
    for side in ring_sides(box, RING):
        canvas.rect(rules.TAP, *side)
        canvas.rect(rules.LI, *side)
        canvas.rect(rules.MET1, *side)
    shrunk = (box[0] + enclosure, box[1] + enclosure, box[2] - enclosure, box[3] - enclosure)
    for side in ring_sides(shrunk, RING + 2 * enclosure):
        canvas.rect(implant, *side)
    contact_ring(canvas, box, RING, rules.LICON, CONTACT, LICON_PITCH)
    contact_ring(canvas, box, RING, rules.MCON, CONTACT, MCON_PITCH)
    bottom = ring_sides(box, RING)[0]
    canvas.label(net, rules.MET1, bottom)
    outer = (box[0] - RING, box[1] - RING, box[2] + RING, box[3] + RING)
    return outer, bottom
