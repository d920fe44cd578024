"""Small layouts for the LEF writer tests."""

import gdstk

# GDS layers, written out here rather than taken from ecrow.layers
GDS = {
    "prBoundary": (235, 4),
    "diff": (65, 20),
    "poly": (66, 20),
    "licon1": (66, 44),
    "li1": (67, 20),
    "li1.pin": (67, 16),
    "li1.label": (67, 5),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.pin": (68, 16),
    "met1.label": (68, 5),
    "met2.label": (69, 5),
}
SITE_WIDTH = 0.48
SITE_HEIGHT = 4.07

# Signal pin bars on li1 tracks 1, 2 and 4
TRACK = {1: (0.635, 0.805), 2: (1.115, 1.285), 4: (2.075, 2.245)}
BAR_BOTTOM, BAR_TOP = 0.47, 3.60


class Case:
    """A flat test cell drawn with gdstk."""

    def __init__(self, name, sites=3, boundary=True, labels=True):
        self.name = name
        self.width = round(sites * SITE_WIDTH, 3)
        self.labels = labels
        self.pins = {}
        self.cell = gdstk.Cell(name)
        if boundary:
            self.rect("prBoundary", 0, 0, self.width, SITE_HEIGHT)

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = GDS[layer]
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def label(self, text, layer, x, y):
        number, texttype = GDS[f"{layer}.label"]
        self.cell.add(gdstk.Label(text, (x, y), layer=number, texttype=texttype))

    def pin(self, name, layer, x0, y0, x1, y1):
        self.rect(layer, x0, y0, x1, y1)
        self.rect(f"{layer}.pin", x0, y0, x1, y1)
        if self.labels:
            self.label(name, layer, (x0 + x1) / 2, (y0 + y1) / 2)

    def bar(self, name, track):
        left, right = TRACK[track]
        self.pin(name, "li1", left, BAR_BOTTOM, right, BAR_TOP)

    def rails(self):
        self.pin("VGND", "met1", 0, 0, self.width, 0.295)
        self.pin("VPWR", "met1", 0, SITE_HEIGHT - 0.295, self.width, SITE_HEIGHT)

    def gate(self, left, right, bottom, top, contact_x):
        """A poly gate across a diffusion, contacted above it on a track."""
        self.rect("diff", left - 0.3, bottom, right + 0.3, top)
        self.rect("poly", left, bottom - 0.2, right, top + 0.4)
        if contact_x is not None:
            self.rect("licon1", contact_x, top + 0.2, contact_x + 0.17, top + 0.37)

    def write(self, folder):
        library = gdstk.Library("cases", unit=1e-6, precision=1e-9)
        library.add(self.cell)
        path = folder / f"{self.name}.gds"
        library.write_gds(str(path))
        return path


def two_pin(name="two_pin", sites=3, boundary=True, labels=True, rails=True, drain=True):
    """Input A on track 1 gating one device whose drain reaches output Y on track 2.

    The drain strap overlaps the Y bar, so part of Y's net lies outside its pin
    shape (li1 from 1.000 to 1.115).  Gate 0.5 by 0.5, drain 0.3 by 0.5.
    """
    case = Case(name, sites, boundary, labels)
    if rails:
        case.rails()
    case.bar("A", 1)
    case.bar("Y", 2)
    case.gate(0.45, 0.95, 0.8, 1.3, 0.635)
    case.pins = {"A": "INPUT", "Y": "OUTPUT"}
    if drain:
        case.rect("licon1", 1.0, 0.95, 1.17, 1.12)
    case.rect("li1", 1.0, 0.85, 1.17, 1.25)
    return case


def antenna(name="antenna", contact_a=True):
    """Input A on two gates of unequal area, input B on a third, output Y on two drains.

    A: 0.5 by 0.42 plus 0.6 by 0.84, so 0.714 um2.  B: 0.5 by 0.5, so 0.25 um2.
    Y: drains 0.3 by 0.42 and 0.3 by 0.84, so 0.378 um2.  The sources are left
    uncontacted and must not count.
    """
    case = Case(name, sites=6)
    case.rails()
    case.bar("A", 1)
    case.bar("Y", 2)
    case.bar("B", 4)
    contact = 0.635 if contact_a else None
    case.gate(0.45, 0.95, 0.7, 1.12, contact)
    case.gate(0.4, 1.0, 2.0, 2.84, contact)
    case.gate(1.9, 2.4, 0.7, 1.2, 2.075)
    case.pins = {"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}

    # Drains of the A gates to Y
    for bottom, top in ((0.7, 1.12), (2.0, 2.84)):
        case.rect("licon1", 1.02, bottom + 0.05, 1.19, bottom + 0.22)
        case.rect("li1", 1.02, bottom, 1.19, bottom + 0.27)
    return case


def outline(x, width, height):
    """two_pin with its own prBoundary."""
    case = two_pin(boundary=False)
    case.rect("prBoundary", x, 0, x + width, height)
    return case


def l_shaped():
    case = outline(0, 1.44, 4.07)
    case.rect("prBoundary", 1.44, 0, 1.92, 2.0)
    return case


def extra_label(text, layer, x, y):
    case = two_pin()
    case.label(text, layer, x, y)
    return case


def extra_pin(text, layer, x0, y0, x1, y1):
    case = two_pin()
    case.pin(text, layer, x0, y0, x1, y1)
    return case


def stray_pin_shape():
    case = two_pin()
    case.rect("li1.pin", 2.0, 1.0, 2.17, 2.0)
    return case


# Layouts that the writer must refuse, with a piece of its message
BROKEN = {
    "no prBoundary": (lambda: two_pin(boundary=False), "no prBoundary"),
    "prBoundary off the origin": (lambda: outline(0.005, 1.44, 4.07), "does not start at the origin"),
    "prBoundary 5 nm wider than 3 sites": (lambda: outline(0, 1.445, 4.07), "not whole ecrow_hv sites"),
    "prBoundary 5 nm taller than a site": (lambda: outline(0, 1.44, 4.075), "not whole ecrow_hv sites"),
    "prBoundary not a rectangle": (l_shaped, "not one rectangle"),
    "no labelled port": (lambda: two_pin(labels=False), "no labelled port"),
    "label on met2": (lambda: extra_label("A", "met2", 0.72, 2.0), "69/5, which is no pin layer"),
    "signal pin on met1": (lambda: extra_pin("A", "met1", 0.5, 1.0, 0.9, 1.4), "belong on li1"),
    "supply pin on li1": (lambda: extra_pin("VPWR", "li1", 1.6, 1.0, 1.77, 3.0), "belong on met1"),
    "label off its pin shape": (lambda: extra_label("A", "li1", 0.3, 2.0), "no li1 pin shape under its label"),
    "pin shape without label": (stray_pin_shape, "has no label"),
    "rails missing": (lambda: two_pin(rails=False), "no labelled shape for VGND, VPWR"),
    "input on no gate": (lambda: antenna(contact_a=False), "input A reaches no gate"),
    "output on no diffusion": (lambda: two_pin(drain=False), "output Y reaches no diffusion"),
}
