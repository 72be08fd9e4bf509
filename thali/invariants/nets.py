import klayout.db as db

from thali.invariants.layers import find

CHAIN = ("Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1",
         "TopMetal1", "TopVia2", "TopMetal2")
TEXTS = {metal: metal + ".text" for metal in CHAIN if "Metal" in metal}


class Nets:
    """Connectivity of a flat geometry from the taps up to TopMetal2, named by the port labels."""

    def __init__(self, geometry):
        layout, cell = geometry.layout, geometry.cell
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        layers = {}
        for name in CHAIN + ("Activ", "pSD", "GatPoly"):
            layers[name] = self._layer(layout, name, text=False)
        # a gate cuts its diffusion into source and drain
        taps = [layers["Activ"] & layers["pSD"], layers["Activ"] - layers["pSD"] - layers["GatPoly"]]
        for index, tap in enumerate(taps):
            self.l2n.register(tap, f"tap{index}")
            self.l2n.connect(tap)
            self.l2n.connect(tap, layers["Cont"])
        for lower, upper in zip(CHAIN, CHAIN[1:]):
            self.l2n.connect(layers[lower])
            self.l2n.connect(layers[lower], layers[upper])
        self.l2n.connect(layers[CHAIN[-1]])
        for metal, text in TEXTS.items():
            self.l2n.connect(layers[metal], self._layer(layout, text, text=True))
        self.l2n.extract_netlist()
        self.contacts = layers["Cont"]
        self.circuit = self.l2n.netlist().circuit_by_name(cell.name)

    def _layer(self, layout, name, text):
        index = find(layout, name)
        if index is None:
            return self.l2n.make_layer(name)
        return self.l2n.make_text_layer(index, name) if text else self.l2n.make_polygon_layer(index, name)

    def contacts_on(self, name):
        """Cont shapes on every net labelled name."""
        found = db.Region()
        if self.circuit is not None:
            for net in self.circuit.each_net():
                if net.name == name:
                    found += self.l2n.shapes_of_net(net, self.contacts, True)
        return found
