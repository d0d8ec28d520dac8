from alops.prim import common, selfcheck, simnet


class Drawn:
    """What every primitive drawn by a KLayout generator shares: its files and its self-check.

    A subclass gives name, out, dummies, params, plan, netlist() and its generator script.
    """

    generator = None

    def spice(self):
        return common.write_atomic(self.out / f"{self.name}.spice", self.netlist())

    def sim(self):
        """The LVS netlist and, beside it, its simulation form NAME.sim.spice, whose path is returned."""
        lvs = self.spice()
        return common.write_atomic(self.out / f"{self.name}.sim.spice", simnet.convert(lvs.read_text(), lvs.name))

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
        # both netlists are made first, so that a kit file they cannot read leaves no GDS behind
        text = self.netlist()
        simulation = simnet.convert(text, f"{self.name}.spice")
        gds = self.gds()
        spice = common.write_atomic(self.out / f"{self.name}.spice", text)
        common.write_atomic(self.out / f"{self.name}.sim.spice", simulation)
        return gds, spice
