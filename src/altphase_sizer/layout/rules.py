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

LABELS = {MET1: (MET1_LABEL, MET1_PIN), MET2: (MET2_LABEL, MET2_PIN)}

# ------------------------------------------------------------------------------
# Rule values (nm)
# ------------------------------------------------------------------------------

RULES = {
    "difftap.3":    270,    # diff spacing
    "difftap.10":   180,    # nwell enclosure of n+ tap
    "difftap.11":   130,    # p+ tap spacing to nwell
    "poly.2":       210,    # poly spacing
    "poly.8":       130,    # poly extension past diff
    "licon.1":      170,    # licon size
    "licon.2":      170,    # licon spacing
    "licon.5c":      60,    # diff enclosure of licon, one direction
    "licon.7":      120,    # tap enclosure of licon, one direction
    "licon.8":       50,    # poly enclosure of licon
    "licon.8a":      80,    # poly enclosure of licon, one direction
    "licon.11":      55,    # licon spacing to gate
    "licon.15":     100,    # npc enclosure of poly licon
    "li.3":         170,    # li spacing
    "li.5":          80,    # li enclosure of licon, one direction
    "ct.1":         170,    # mcon size
    "ct.2":         190,    # mcon spacing
    "m1.4":          30,    # met1 enclosure of mcon
    "m1.5":          60,    # met1 enclosure of mcon, one direction
    "via.1a":       150,    # via size
    "via.4a":        55,    # met1 enclosure of via
    "m2.2":         140,    # met2 spacing
    "m2.5":          85,    # met2 enclosure of via, one direction
    "nsd.5a":       125,    # nsdm enclosure of n+ diff or tap
    "psd.5a":       125,    # psdm enclosure of p+ diff or tap
    "lvtn.4b":      180,    # lvtn enclosure of gate
}

def snap(value):
    """Round a length in nm to the manufacturing grid."""
    return int(round(value / GRID)) * GRID

