# ==============================================================================
# kit.py  Process kit, its model library and device checks
# ==============================================================================
import os
from pathlib import Path

from altphase_sizer import DesignError
from altphase_sizer.layout import rules
from altphase_sizer.layout.matching import check_fingers

KIT = "sky130"
PDK = "sky130A"
LIBRARY = "libs.tech/combined/sky130.lib.spice"

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# Least sizes (nm) that the kit's models bin for the two transistors in use.
# No pfet is drawn shorter than 0.35 um, although the model goes lower.

DEVICES = {
    "nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "polarity": "n", "min_w": 420, "min_l": 150},
    "pfet_01v8_lvt": {"model": "sky130_fd_pr__pfet_01v8_lvt", "polarity": "p", "min_w": 420, "min_l": 350},
}


def check_kit(name):
    if name != KIT:
        raise DesignError(f"kit '{name}' is not supported: this tool draws and sizes for '{KIT}' only")


def model_library(kit=KIT):
    """The kit's combined model library under PDK_ROOT."""
    check_kit(kit)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise DesignError("PDK_ROOT is not set, so the kit's model library can't be found")
    path = Path(root) / PDK / LIBRARY
    if not path.is_file():
        raise DesignError(f"the kit's model library {path} is missing")
    return path


def check_device(device, w_nm, l_nm, fingers):
    """Refuse a size that the kit's models do not bin or the tool does not draw."""
    if device not in DEVICES:
        raise DesignError(f"device '{device}' is not one of {', '.join(sorted(DEVICES))}")
    limits = DEVICES[device]
    if fingers < 1 or int(fingers) != fingers:
        raise DesignError(f"{device}: finger count {fingers} must be a whole number of at least 1")
    finger_w = w_nm / fingers
    if finger_w < limits["min_w"]:
        raise DesignError(
            f"{device}: finger width {finger_w / 1000:g} um is below the kit's minimum of {limits['min_w'] / 1000:g} um")
    if l_nm < limits["min_l"]:
        raise DesignError(
            f"{device}: length {l_nm / 1000:g} um is below the minimum of {limits['min_l'] / 1000:g} um")


def check_size(size):
    """Refuse a cell size that either writer can't serve; returns W, L and finger width in nm."""
    w_nm, l_nm = rules.snap(size["w"] * 1000), rules.snap(size["l"] * 1000)
    check_device(size["device"], w_nm, l_nm, size["fingers"])
    check_fingers(size["fingers"])
    finger_w = w_nm // size["fingers"]
    if finger_w * size["fingers"] != w_nm or finger_w % rules.GRID:
        raise DesignError(f"W = {size['w']:g} um does not split into {size['fingers']} fingers on the grid")
    return w_nm, l_nm, finger_w
