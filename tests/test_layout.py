# ==============================================================================
# test_layout.py  Invariants of the drawn cells
# ==============================================================================
import pytest

from altphase_sizer.layout import rules
from altphase_sizer.layout.blocks import CELLS as GENERATORS
from altphase_sizer.layout.write import write
from altphase_sizer.params import CELLS

import gds_probe

LABEL_TO_METAL = {rules.MET1_LABEL: rules.MET1, rules.MET2_LABEL: rules.MET2}


@pytest.fixture(scope="module", params=sorted(CELLS))
def drawn(request, tmp_path_factory):
    name = request.param
    path = write(name, CELLS[name], tmp_path_factory.mktemp(name))
    _, info = GENERATORS[name](CELLS[name])
    return name, gds_probe.read(path), info


def test_devices_share_the_cell_centre(drawn):
    name, cell, info = drawn
    (x0, y0), (x1, y1) = cell.bounding_box()
    centre = ((x0 + x1) * 500, (y0 + y1) * 500)
    gates = set(gds_probe.boxes(cell, rules.POLY))
    diffusion = gds_probe.boxes(cell, rules.DIFF)
    for device in ("A", "B"):
        fingers = info["fingers"][device]
        assert len(fingers) == CELLS[name]["fingers"]
        for box in fingers:
            assert any(gds_probe.overlap(box, strip) for strip in diffusion)
            assert any(poly[0] == box[0] and poly[2] == box[2] for poly in gates)
        cx = sum((b[0] + b[2]) / 2 for b in fingers) / len(fingers)
        cy = sum((b[1] + b[3]) / 2 for b in fingers) / len(fingers)
        assert abs(cx - centre[0]) <= rules.GRID, f"{name} {device}: x centroid {cx} against {centre[0]}"
        assert abs(cy - centre[1]) <= rules.GRID, f"{name} {device}: y centroid {cy} against {centre[1]}"


def test_dummies_close_the_row_and_are_tied(drawn):
    name, cell, info = drawn
    dummies = info["fingers"]["dummy"]
    active = info["fingers"]["A"] + info["fingers"]["B"]
    assert len(dummies) == 2
    assert dummies[0][0] < min(b[0] for b in active) and dummies[1][0] > max(b[0] for b in active)

    tie = "vdd" if CELLS[name]["device"].startswith("pfet") else "vss"
    ring_labels = [(x, y) for text, layer, x, y in gds_probe.labels(cell) if text == tie and layer == rules.MET1_LABEL]
    ring = next(box for box in gds_probe.boxes(cell, rules.MET1) for point in ring_labels if gds_probe.inside(point, box))
    polys = gds_probe.boxes(cell, rules.POLY)
    for dummy in dummies:
        gate = next(poly for poly in polys if poly[0] == dummy[0] and poly[2] == dummy[2])
        assert gds_probe.joined(cell, (rules.POLY, gate), (rules.MET1, ring)), f"{name}: dummy gate at {gate} floats"


def test_ports_are_labelled_on_metal(drawn):
    name, cell, _ = drawn
    found = {}
    for text, layer, x, y in gds_probe.labels(cell):
        assert layer in LABEL_TO_METAL, f"{name}: label {text} on {layer}, which is no metal label layer"
        metal = gds_probe.boxes(cell, LABEL_TO_METAL[layer])
        assert any(gds_probe.inside((x, y), box) for box in metal), f"{name}: label {text} is off its metal"
        found[text] = True
    assert sorted(found) == sorted(CELLS[name]["ports"])
