import klayout.db as db

from desgap.layout import layers as L

METALS = [
    (L.METAL1, L.METAL1_LABEL),
    (L.METAL2, L.METAL2_LABEL),
    (L.METAL3, L.METAL3_LABEL),
]
VIAS = [L.VIA1, L.VIA2]


class Nets:
    """Metal connectivity of a cell from Metal1 to Metal3, with nets named by their labels."""

    def __init__(self, cell):
        layout = cell.layout()
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n.include_floating_subcircuits = True
        self.metals = []
        for i, (metal, text) in enumerate(METALS):
            region = self.l2n.make_layer(layout.layer(*metal), f"metal{i + 1}")
            labels = self.l2n.make_text_layer(layout.layer(*text), f"label{i + 1}")
            self.l2n.connect(region)
            self.l2n.connect(region, labels)
            self.metals.append(region)
        for i, spec in enumerate(VIAS):
            via = self.l2n.make_layer(layout.layer(*spec), f"via{i + 1}")
            self.l2n.connect(via)
            self.l2n.connect(self.metals[i], via)
            self.l2n.connect(via, self.metals[i + 1])
        self.l2n.extract_netlist()

    def name_at(self, x, y, metal=1):
        """The label of the net on `metal` at (x, y) in um, None where there is no metal."""
        net = self.l2n.probe_net(self.metals[metal - 1], db.DPoint(x, y))
        if net is None:
            return None
        return net.name or net.expanded_name()
