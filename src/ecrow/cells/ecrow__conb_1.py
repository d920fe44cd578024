"""ecrow__conb_1 layout."""

from ecrow import devices, row
from ecrow import rules as table
from ecrow.rules import nm

NAME = "ecrow__conb_1"
SITES = 5
CLASS = "CORE"
PINS = {"HI": "OUTPUT", "LO": "OUTPUT"}
FUNCTIONS = {"HI": "1", "LO": "0"}
NFET_W = 0.42
PFET_W = 0.64
L = 0.5
HI_TRACK = 1
LO_TRACK = 3


def strap(shapes, pin_x, pin_half, terminal):
    """li1 from a pin bar across to a drain strap beside it."""
    (x0, y0), (x1, y1) = terminal.xy
    if x0 > pin_x:
        shapes.add("li1", pin_x + pin_half, y0, x0, y1)
    else:
        shapes.add("li1", x1, y0, pin_x - pin_half, y1)


def layout():
    rules = table.load()
    draw, bands = rules.draw, rules.bands
    shapes = row.frame(SITES)
    H = nm(rules.site.height)
    templates = devices.templates()

    # Stop each gate just past its own contact
    # The two gates sit two tracks apart, so each one can run straight into the channel without a neck.
    pad_bottom = bands.gate_contact_bottom - draw.poly_licon_end
    pad_top = bands.gate_contact_bottom + draw.licon + draw.poly_licon_end
    nfet_reach = round(pad_top - bands.ndiff_top, 3)
    pfet_reach = round(bands.pdiff_bottom - pad_bottom, 3)

    # Place both devices against the channel, gates centred on the pin tracks
    # The device shapes always put S on the left, and the pfet's drain must face the HI pin on its left, so
    # the pfet's S column is wired as its drain and its D column as its source.
    nfet_bottom = round(bands.ndiff_top - NFET_W, 3)
    nfet = templates["nfet_core"].generate(name="MN", params={
        "w": NFET_W, "l": L, "gate_side": "top", "reach": nfet_reach,
        "windows": {"D": row.signal_window("n", nfet_bottom)}})
    pfet = templates["pfet_core"].generate(name="MP", params={
        "w": PFET_W, "l": L, "gate_side": "bottom", "reach": pfet_reach,
        "windows": {"S": row.signal_window("p", bands.pdiff_bottom)}})
    hi_x, lo_x = table.track_x(rules, HI_TRACK), table.track_x(rules, LO_TRACK)
    for device, track_x, bottom in ((nfet, hi_x, nfet_bottom), (pfet, lo_x, bands.pdiff_bottom)):
        (gx0, _), (gx1, _) = device.pins["G"].xy
        device.xy = [track_x - (gx0 + gx1) // 2, nm(bottom)]
    nfet_drain, nfet_source = nfet.pins["D"], nfet.pins["S"]
    pfet_drain, pfet_source = pfet.pins["S"], pfet.pins["D"]

    # Tie the sources to the rails
    (sx0, _), (sx1, sy1) = nfet_source.xy
    shapes.add("li1", sx0, 0, sx1, sy1)
    (sx0, sy0), (sx1, _) = pfet_source.xy
    shapes.add("li1", sx0, sy0, sx1, H)

    # Contact each gate under the pin of the other device's drain
    row.gate_contact(shapes, hi_x)
    row.gate_contact(shapes, lo_x)

    # Place the pins on tracks 1 (HI) and 3 (LO) and strap each to its drain
    half = nm(rules.pins.min_width) // 2
    row.pin_bar(shapes, "HI", HI_TRACK)
    row.pin_bar(shapes, "LO", LO_TRACK)
    strap(shapes, hi_x, half, pfet_drain)
    strap(shapes, lo_x, half, nfet_drain)
    return row.design(NAME, shapes, [nfet, pfet])
