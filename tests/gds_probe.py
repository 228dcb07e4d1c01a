# ==============================================================================
# gds_probe.py  Shapes, labels and connectivity read back from GDS
# ==============================================================================
from pathlib import Path

import gdstk

from altphase_sizer.layout import rules

ROOT = Path(__file__).resolve().parent.parent

# Layers that conduct from one to the next through their cuts, bottom up
STACK = [rules.POLY, rules.LICON, rules.LI, rules.MCON, rules.MET1, rules.VIA1, rules.MET2]


def read(path):
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    assert len(tops) == 1, f"{path} has {len(tops)} top cells"
    return tops[0]


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return found


def labels(cell):
    return [(label.text, (label.layer, label.texttype), round(label.origin[0] * 1000), round(label.origin[1] * 1000))
            for label in cell.labels]


def overlap(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def conductors(cell):
    """Union-find groups of the conducting stack; diffusion is left out on purpose,
    so that a gate is never joined to its own source or drain."""
    shapes = [(layer, box) for layer in STACK for box in boxes(cell, layer)]
    parent = list(range(len(shapes)))

    def find(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    for i, (layer_i, box_i) in enumerate(shapes):
        for j in range(i + 1, len(shapes)):
            layer_j, box_j = shapes[j]
            step = abs(STACK.index(layer_i) - STACK.index(layer_j))
            if step <= 1 and overlap(box_i, box_j):
                parent[find(i)] = find(j)
    return shapes, find


def joined(cell, first, second):
    """True when the shapes (layer, box) first and second are in one conducting group."""
    shapes, find = conductors(cell)
    index = {shape: position for position, shape in enumerate(shapes)}
    return find(index[first]) == find(index[second])
