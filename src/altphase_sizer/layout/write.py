# ==============================================================================
# write.py  GDS output of the drawn cells
# ==============================================================================
import datetime
from pathlib import Path

from altphase_sizer import DesignError
from altphase_sizer.kit import check_kit
from altphase_sizer.layout.blocks import CELLS

# A fixed stamp keeps the file the same from run to run
STAMP = datetime.datetime(2026, 1, 1)


def write(cell, size, folder, kit="sky130"):
    """Draw CELL and write build/gds/CELL.gds; nothing is written when drawing fails."""
    check_kit(kit)
    if cell not in CELLS:
        raise DesignError(f"no layout generator for cell '{cell}'")
    canvas, _ = CELLS[cell](size)
    library = canvas.to_library()
    path = Path(folder) / f"{cell}.gds"
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path), timestamp=STAMP)
    return path
