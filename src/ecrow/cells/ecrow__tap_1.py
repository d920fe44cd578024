"""ecrow__tap_1 layout."""

from ecrow import devices, row
from ecrow import rules as table
from ecrow.rules import nm

NAME = "ecrow__tap_1"
SITES = 2
CLASS = "CORE WELLTAP"
PINS = {}


def layout():
    rules = table.load()
    taps = rules.taps
    W, H = SITES * nm(rules.site.width), nm(rules.site.height)
    shapes = row.frame(SITES, tap=True)

    # p-tap on the VGND rail
    inset = nm(taps.ptap_inset)
    ptap = devices.ptap_shapes((W - 2 * inset) / 1000, taps.ptap_top - taps.ptap_bottom).moved(inset, nm(taps.ptap_bottom))
    shapes.extend(ptap)
    (_, x0, y0, x1, y1), = ptap.pins["B"]
    shapes.add("li1", x0, 0, x1, y1)

    # n-tap column in the nwell, strapped to VPWR
    side = nm(taps.ntap_side)
    ntap = devices.column_tap("ntap", taps.ntap_top - taps.ntap_bottom, (W - 2 * side) / 1000)
    ntap = ntap.moved(side, nm(taps.ntap_bottom))
    shapes.extend(ntap)
    (_, x0, y0, x1, y1), = ntap.pins["B"]
    shapes.add("li1", x0, y0, x1, H)
    shapes.pins.pop("B")
    return row.design(NAME, shapes)
