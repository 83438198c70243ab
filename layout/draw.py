# Drawing primitives shared by the block scripts: a box, a placed PCell, a label, the output files
import os

import pya

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0), "TopVia2": (133, 0), "TopMetal2": (134, 0),
    "EXTBlock": (111, 0),
}


class Drawing:
    """One top cell, drawn in um."""

    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)

    def layer(self, name, datatype=None):
        number, default = LAYERS[name]
        return self.layout.layer(number, default if datatype is None else datatype)

    def box(self, layer, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.top.shapes(self.layer(layer)).insert(box)
        return box

    def pcell(self, name, **parameters):
        """A kit PCell; parameters as strings with units, as the kit expects ('2u')."""
        return self.layout.create_cell(name, "SG13_dev", parameters)

    def place(self, cell, x, y, rotation=0, mirror=False):
        """Place a cell with its origin at (x, y), turned by a multiple of 90 degrees."""
        transform = pya.DTrans(rotation // 90, mirror, x, y)
        self.top.insert(pya.DCellInstArray(cell.cell_index(), transform))
        return cell.dbbox().transformed(transform)

    def label(self, layer, net, x, y):
        """A net name on the layer's text datatype, which the kit's LVS reads."""
        self.top.shapes(self.layer(layer, 25)).insert(pya.DText(net, pya.DTrans(x, y)))

    def shapes(self, cell, layer):
        """Boxes of one layer inside a placed cell, in the cell's own coordinates."""
        return sorted((shape.dbbox() for shape in cell.each_shape(self.layer(layer))
                       if not shape.is_text()), key=lambda box: (box.left, box.bottom))

    def write(self, gds, png=None, width=800, height=600):
        os.makedirs(os.path.dirname(gds) or ".", exist_ok=True)
        self.layout.write(gds)
        if png:
            view = pya.LayoutView()
            view.load_layout(gds, "sg13g2")
            tech = os.environ["KLAYOUT_PATH"].split(":")[0]
            view.load_layer_props(os.path.join(tech, "tech", "sg13g2.lyp"))
            view.max_hier()
            view.zoom_fit()
            view.save_image(png, width, height)
