from alops.prim import common, selfcheck


class Drawn:
    """What every primitive drawn by a KLayout generator shares: its files and its self-check.

    A subclass gives name, out, dummies, params, plan, netlist() and its generator script.
    """

    generator = None

    def spice(self):
        return common.write_atomic(self.out / f"{self.name}.spice", self.netlist())

    def gds(self):
        path, = common.run_generator(self.generator, self.params, [f"{self.name}.gds"], self.out)
        self.drawn = True
        return path

    def check(self):
        """The self-check of the written GDS, drawn first unless this object has drawn it."""
        if not self.drawn:
            self.gds()
        return selfcheck.check(self.out / f"{self.name}.gds", [self.plan], self.dummies)

    def build(self):
        # the netlist is made first, so that a kit file it cannot read leaves no GDS behind
        text = self.netlist()
        gds = self.gds()
        return gds, common.write_atomic(self.out / f"{self.name}.spice", text)
