# ==============================================================================
# rules.py  SKY130 layer map and drawing rules
# ==============================================================================
"""Layer numbers and rule values for the gdstk generator.

Lengths are integer nanometres. Each rule carries its name from the kit's
periphery rules, so that a failing DRC line can be traced back here.
"""

GRID = 5

# ------------------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ------------------------------------------------------------------------------

NWELL      = (64, 20)
DIFF       = (65, 20)
TAP        = (65, 44)
POLY       = (66, 20)
LICON      = (66, 44)
LI         = (67, 20)
LI_LABEL   = (67, 5)
LI_PIN     = (67, 16)
MCON       = (67, 44)
MET1       = (68, 20)
MET1_LABEL = (68, 5)
MET1_PIN   = (68, 16)
VIA1       = (68, 44)
MET2       = (69, 20)
MET2_LABEL = (69, 5)
MET2_PIN   = (69, 16)
NSDM       = (93, 44)
PSDM       = (94, 20)
NPC        = (95, 20)
LVTN       = (125, 44)
BOUNDARY   = (235, 4)

LABELS = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN), LI: (LI_LABEL, LI_PIN)}

# ------------------------------------------------------------------------------
# Rule values (nm)
# ------------------------------------------------------------------------------

RULES = {
    "nwell.1":      840,    # nwell width
    "nwell.2a":    1270,    # nwell spacing
    "difftap.1":    150,    # diff or tap width
    "difftap.3":    270,    # diff spacing
    "difftap.8":    180,    # nwell enclosure of p+ diff
    "difftap.9":    340,    # n+ diff spacing to nwell
    "difftap.10":   180,    # nwell enclosure of n+ tap
    "difftap.11":   130,    # p+ tap spacing to nwell
    "poly.1a":      150,    # poly width
    "poly.2":       210,    # poly spacing
    "poly.4":        75,    # poly spacing to diff
    "poly.7":       250,    # diff extension past gate
    "poly.8":       130,    # poly extension past diff
    "licon.1":      170,    # licon size
    "licon.2":      170,    # licon spacing
    "licon.5a":      40,    # diff enclosure of licon
    "licon.5c":      60,    # diff enclosure of licon, one direction
    "licon.7":      120,    # tap enclosure of licon, one direction
    "licon.8":       50,    # poly enclosure of licon
    "licon.8a":      80,    # poly enclosure of licon, one direction
    "licon.11":      55,    # licon spacing to gate
    "licon.14":     190,    # poly licon spacing to diff
    "licon.15":     100,    # npc enclosure of poly licon
    "npc.1":        270,    # npc width
    "npc.2":        270,    # npc spacing
    "li.1":         170,    # li width
    "li.3":         170,    # li spacing
    "li.5":          80,    # li enclosure of licon, one direction
    "li.6":       56100,    # li area (nm^2 / 1000)
    "ct.1":         170,    # mcon size
    "ct.2":         190,    # mcon spacing
    "m1.1":         140,    # met1 width
    "m1.2":         140,    # met1 spacing
    "m1.4":          30,    # met1 enclosure of mcon
    "m1.5":          60,    # met1 enclosure of mcon, one direction
    "via.1a":       150,    # via size
    "via.2":        170,    # via spacing
    "via.4a":        55,    # met1 enclosure of via
    "via.5a":        85,    # met1 enclosure of via, one direction
    "m2.1":         140,    # met2 width
    "m2.2":         140,    # met2 spacing
    "m2.4":          55,    # met2 enclosure of via
    "m2.5":          85,    # met2 enclosure of via, one direction
    "nsd.5a":       125,    # nsdm enclosure of n+ diff or tap
    "psd.5a":       125,    # psdm enclosure of p+ diff or tap
    "nsd.1":        380,    # nsdm width
    "nsd.2":        380,    # nsdm spacing
    "lvtn.1a":      380,    # lvtn width
    "lvtn.4b":      180,    # lvtn enclosure of gate
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Least sizes that the kit's models bin for the two transistors in use.

DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "min_w": 420, "min_l": 150},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "min_w": 420, "min_l": 350},
}


def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID


def snap_down(value):
    return (int(value) // GRID) * GRID
