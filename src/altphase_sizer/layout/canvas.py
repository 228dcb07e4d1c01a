# ==============================================================================
# canvas.py  Rectangles and labels of one flat cell
# ==============================================================================
import gdstk

from altphase_sizer import DesignError
from altphase_sizer.layout import rules


class Canvas:
    """A flat cell built from rectangles, in integer nanometres on the grid."""

    def __init__(self, name):
        self.name = name
        self.rects = {}
        self.labels = []

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        for value in (x0, y0, x1, y1):
            if value % rules.GRID:
                raise DesignError(f"{self.name}: {value} nm on layer {layer} is off the {rules.GRID} nm grid")
        if x1 <= x0 or y1 <= y0:
            raise DesignError(f"{self.name}: empty rectangle on layer {layer}")
        self.rects.setdefault(layer, []).append((x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def label(self, text, layer, box):
        """Label a port on metal: a pin shape over the box and a text at its centre."""
        text_layer, pin_layer = rules.LABELS[layer]
        self.rect(pin_layer, *box)
        x = rules.snap((box[0] + box[2]) / 2)
        y = rules.snap((box[1] + box[3]) / 2)
        self.labels.append((text, text_layer, x, y))

    def bbox(self, layers=None):
        boxes = [box for layer, items in self.rects.items() if layers is None or layer in layers for box in items]
        if not boxes:
            raise DesignError(f"{self.name}: nothing drawn")
        return (min(b[0] for b in boxes), min(b[1] for b in boxes),
                max(b[2] for b in boxes), max(b[3] for b in boxes))

    def to_library(self):
        library = gdstk.Library(unit=1e-6, precision=1e-9)
        cell = library.new_cell(self.name)
        for (layer, datatype) in sorted(self.rects):
            for (x0, y0, x1, y1) in self.rects[(layer, datatype)]:
                cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000),
                                         layer=layer, datatype=datatype))
        for text, (layer, datatype), x, y in self.labels:
            cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer, texttype=datatype))
        return library
