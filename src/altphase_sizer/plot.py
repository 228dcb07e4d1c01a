# ==============================================================================
# plot.py  Design charts of the gm/ID tables
# ==============================================================================
from pathlib import Path

import numpy as np

from altphase_sizer.lut import LENGTHS

VDS_PLOT = 0.75


def lut_chart(table, folder):
    """gm/ID against ID/W, fT and gm ro, one curve per length, at VDS = 0.75 V and VSB = 0."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(1, 3, figsize=(15, 4.5), constrained_layout=True)
    for length in LENGTHS[table.key.device]:
        gm = np.exp(table.curve("gm", length, VDS_PLOT))
        current = np.exp(table.curve("id", length, VDS_PLOT))
        gds = np.exp(table.curve("gds", length, VDS_PLOT))
        cgg = table.curve("cgg", length, VDS_PLOT)
        gm_id = gm / current
        # Past the gm/ID peak only, so that each curve is single-valued
        shown = (table.grid["vgs"] >= table.grid["vgs"][np.argmax(gm_id)]) & (gm_id >= 2) & (gm_id <= 30)
        label = f"L = {length:g} um"
        axes[0].semilogy(gm_id[shown], current[shown] * 1e6, label=label)
        axes[1].semilogy(gm_id[shown], gm[shown] / (2 * np.pi * cgg[shown]) / 1e9, label=label)
        axes[2].semilogy(gm_id[shown], (gm / gds)[shown], label=label)
    for axis, title in zip(axes, ("ID/W (uA/um)", "fT (GHz)", "gm ro")):
        axis.set_xlabel("gm/ID (1/V)")
        axis.set_ylabel(title)
        axis.set_xlim(2, 30)
        axis.grid(True, which="both", alpha=0.3)
    axes[0].legend(fontsize=7)
    figure.suptitle(f"{table.key}, VDS = {VDS_PLOT:g} V, VSB = 0 V")
    path = Path(folder) / f"{table.key.name}.png"
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100)
    pyplot.close(figure)
    return path
