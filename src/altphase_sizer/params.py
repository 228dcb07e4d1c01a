# ==============================================================================
# params.py  Device sizes of the drawn cells
# ==============================================================================
"""Sizes of the drawn cells, in um.

Width and length are per device, and the device is drawn as `fingers` equal
fingers. The sizing places two pair cells in parallel per side and sets their
current for gm/ID 12.8; the servo holds it at 29 uA per side at tt in the
section's study (run A).
"""

CELLS = {
    "allpass_pair": {
        "device":  "pfet_01v8_lvt",
        "w":       24.0,
        "l":       0.5,
        "fingers": 4,
        "ports":   ["inp", "inn", "dp", "dn", "tail", "vdd", "vss"],
    },
}
