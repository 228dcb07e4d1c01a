# ==============================================================================
# __init__.py  Figures computed from bench results
# ==============================================================================
import os
from pathlib import Path

from altphase_sizer import DesignError


def run_folder(given=None):
    """The bench run's folder: the one given, or signoff's $SIGNOFF_DIR."""
    folder = given or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DesignError("no run folder given and SIGNOFF_DIR is not set")
    folder = Path(folder)
    if not folder.is_dir():
        raise DesignError(f"no run folder at {folder}")
    return folder
