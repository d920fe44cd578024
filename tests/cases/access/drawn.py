"""Small cells for the pin access tests, drawn as GDS and written as LEF from one list of shapes."""

from cases import lef_cases
from cases.lefcheck import macros


class Cell:
    """A flat cell with rails, li1 pin bars and blockers, in both views unless told otherwise."""

    def __init__(self, name, sites=3):
        self.name = name
        self.sites = sites
        self.layout = lef_cases.Case(name, sites)
        self.layout.rails()
        self.pins = {}
        self.obs = []

    def bar(self, pin, x, bottom, top, width=0.17):
        layer, rect = macros.bar(x, width, bottom, top)
        self.layout.pin(pin, layer, *rect)
        self.pins.setdefault(pin, []).append((layer, rect))
        return self

    def block(self, layer, rect, lef=True, gds=True):
        if gds:
            self.layout.rect(layer, *rect)
        if lef:
            self.obs.append((layer, rect))
        return self

    def write(self, folder):
        """Write NAME.gds and NAME.lef into folder and return the LEF path."""
        self.layout.write(folder)
        return macros.write(folder, self.name, self.pins, sites=self.sites, obs=self.obs)


def short_bar(name, top):
    """Pin A on track 1 from the bottom of a full bar up to top."""
    return Cell(name).bar("A", 0.72, macros.BAR_BOTTOM, top)


def hand_count():
    """Pin A cut short at y = 2.94 under a met1 wire and beside a met1 corner (hand count 5)."""
    cell = short_bar("hand_count", 2.94)
    cell.block("met1", (0.30, 1.595, 1.30, 1.735))
    cell.block("met1", (0.965, 2.25, 1.30, 2.39))
    return cell


def two_bars(name, first_top, second_top):
    """Pins A and Y on tracks 1 and 2, each cut short at its own top."""
    return Cell(name).bar("A", 0.72, macros.BAR_BOTTOM, first_top).bar("Y", 1.20, macros.BAR_BOTTOM, second_top)


# Bar tops that leave exactly this many points on a bar from y = 0.47
TOPS = {1: 0.70, 2: 1.01, 3: 1.38, 5: 2.12, 9: macros.BAR_TOP}
