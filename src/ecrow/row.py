"""Row cell frame."""

import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from ecrow import rules as table
from ecrow.devices import Shapes
from ecrow.rules import nm


def frame(sites, tap=False):
    """Boundary, wells, marker, implants and both rails of a cell of some sites."""
    rules = table.load()
    W, H = sites * nm(rules.site.width), nm(rules.site.height)
    nwell, overhang = nm(rules.wells.nwell_bottom), nm(rules.wells.overhang)
    shapes = Shapes()

    # Outline and markers
    # nwell and hvi reach past VPWR, so that a band-filling pfet in a block's top row keeps its nwell enclosure.
    # hvi also reaches past VGND, so that the tap cell's p-tap keeps its hvi enclosure along an outer VGND edge.
    shapes.add("prBoundary", 0, 0, W, H)
    shapes.add("areaid.standardc", 0, 0, W, H)
    shapes.add("hvi", 0, -nm(rules.wells.hvi_below), W, H + overhang)
    shapes.add("nwell", 0, nwell, W, H + overhang)
    shapes.add("hvntm", 0, nm(rules.marker.hvntm_bottom), W, nm(rules.marker.hvntm_top))

    # Implants, swapped around the taps of a tap cell
    # The tap cell ends its nsdm below VPWR and keeps psdm along that edge, as every other cell does, so that
    # a tap offset diagonally across VPWR never meets another cell's implants only at a corner.
    if tap:
        implants = rules.implants
        shapes.add("psdm", 0, nm(implants.psdm_bottom_tap), W, nm(implants.psdm_top_tap))
        shapes.add("nsdm", 0, nm(implants.psdm_top_tap), W, nm(implants.nsdm_top_tap))
        shapes.add("psdm", 0, nm(implants.nsdm_top_tap), W, H)
    else:
        shapes.add("nsdm", 0, nm(rules.implants.nsdm_bottom), W, nwell)
        shapes.add("psdm", 0, nwell, W, H)

    # Half rails inside the outline, which flipped rows join into full ones
    half_met1, half_li1 = nm(rules.rails.met1_width) // 2, nm(rules.rails.li1_width) // 2
    mcon = nm(rules.draw.mcon)
    for net, edge, inward in (("VGND", 0, 1), ("VPWR", H, -1)):
        shapes.add("met1", 0, edge, W, edge + inward * half_met1)
        shapes.pin(net, "met1", 0, edge, W, edge + inward * half_met1)
        shapes.add("li1", 0, edge, W, edge + inward * half_li1)
        low = edge + inward * nm(rules.rails.mcon_bottom)
        x = nm(rules.rails.mcon_offset)
        while x + mcon // 2 <= W:
            shapes.add("mcon", x - mcon // 2, low, x + mcon // 2, low + inward * mcon)
            x += nm(rules.rails.mcon_pitch)
    return shapes


def signal_window(band, bottom):
    """Contact window, in um above a device's diffusion bottom, for its contacts of a net other than the rail's."""
    bands = table.load().bands
    if band == "n":
        return (round(bands.contact_n_bottom - bottom, 3), None)
    if band == "p":
        return (None, round(bands.contact_p_top - bottom, 3))
    raise ValueError(f"band {band!r} is neither n nor p")


def gate_contact(shapes, centre):
    """Poly contact and npc of a gate in the gate contact row, centred at x = centre (nm)."""
    rules = table.load()
    licon, npc = nm(rules.draw.licon), nm(rules.draw.npc_enclosure)
    bottom = nm(rules.bands.gate_contact_bottom)
    shapes.add("licon1", centre - licon // 2, bottom, centre + licon // 2, bottom + licon)
    shapes.add("npc", centre - licon // 2 - npc, bottom - npc, centre + licon // 2 + npc, bottom + licon + npc)


def pin_bar(shapes, name, index, bottom=None, top=None):
    """A signal pin: an li1 bar on a track, drawn and marked as the pin."""
    rules = table.load()
    half = nm(rules.pins.min_width) // 2
    x = table.track_x(rules, index)
    low = nm(rules.pins.bottom if bottom is None else bottom)
    high = nm(rules.pins.top if top is None else top)
    shapes.add("li1", x - half, low, x + half, high)
    shapes.pin(name, "li1", x - half, low, x + half, high)


def design(name, shapes, devices=()):
    """A laygo2 design of a cell: its wiring shapes and its placed device instances."""
    dsn = Design(name=name, libname="ecrow")
    for index, (layer, purpose, x0, y0, x1, y1) in enumerate(shapes.rects):
        dsn.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose], name=f"R{index}"))
    for pin_name, boxes in shapes.pins.items():
        for index, (layer, x0, y0, x1, y1) in enumerate(boxes):
            dsn.append(Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=pin_name, name=f"{pin_name}_{index}"))
            dsn.append(Text(xy=np.array([(x0 + x1) // 2, (y0 + y1) // 2]), layer=[layer, "label"], text=pin_name,
                            name=f"T_{pin_name}_{index}"))
    for instance in devices:
        dsn.append(instance)
    return dsn
