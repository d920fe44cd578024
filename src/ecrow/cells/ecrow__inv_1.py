"""ecrow__inv_1 layout."""

from ecrow import devices, row
from ecrow import rules as table
from ecrow.rules import nm

NAME = "ecrow__inv_1"
SITES = 3
CLASS = "CORE"
PINS = {"A": "INPUT", "Y": "OUTPUT"}
FUNCTIONS = {"Y": "!A"}
NFET_W = 0.75
PFET_W = 1.47
L = 0.5


def layout():
    rules = table.load()
    bands = rules.bands
    shapes = row.frame(SITES)
    H = nm(rules.site.height)
    templates = devices.templates()

    # Keep the drain contacts inside the contact lines
    # The pfet fills the p band up to the band-filling top, so its drain contacts stop short of that top and leave
    # the li1 space to VPWR; the source contacts join the rail and take the full height.
    gap = bands.pdiff_bottom - bands.ndiff_top
    nfet_bottom = bands.ndiff_top - NFET_W
    nfet_drain = row.signal_window("n", nfet_bottom)
    pfet_drain = row.signal_window("p", bands.pdiff_bottom)

    # Place the devices, centred, sources on the left
    nfet = templates["nfet_core"].generate(name="MN", params={"w": NFET_W, "l": L, "gate_side": "top", "reach": gap,
                                                         "windows": {"D": nfet_drain}})
    pfet = templates["pfet_core"].generate(name="MP", params={"w": PFET_W, "l": L, "gate_side": "bottom", "reach": gap,
                                                         "windows": {"D": pfet_drain}})
    length = nfet.bbox[1][0] - nfet.bbox[0][0]
    left = (SITES * nm(rules.site.width) - length) // 2
    left -= left % 5
    nfet.xy = [left, nm(nfet_bottom)]
    pfet.xy = [left, nm(bands.pdiff_bottom)]

    # Tie the sources to the rails
    (sx0, _), (sx1, sy1) = nfet.pins["S"].xy
    shapes.add("li1", sx0, 0, sx1, sy1)
    (sx0, sy0), (sx1, _) = pfet.pins["S"].xy
    shapes.add("li1", sx0, sy0, sx1, H)

    # Gate contact in the channel between the bands, under the A pin
    (gx0, _), (gx1, _) = nfet.pins["G"].xy
    row.gate_contact(shapes, (gx0 + gx1) // 2)

    # Pins on tracks 1 (A) and 2 (Y)
    row.pin_bar(shapes, "A", 1)
    row.pin_bar(shapes, "Y", 2)
    return row.design(NAME, shapes, [nfet, pfet])
