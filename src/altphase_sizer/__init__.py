# ==============================================================================
# __init__.py  altphase-sizer package
# ==============================================================================
"""Sizing tool for current-mode blocks on SKY130 at a 1.5 V supply."""

__version__ = "0.1.0"


class DesignError(ValueError):
    """A request that the kit or the design rules cannot serve."""
