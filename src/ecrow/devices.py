"""Thick-oxide device templates."""

import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ecrow import rules as table
from ecrow.rules import nm


class DeviceError(ValueError):
    """A device parameter outside the template's limits."""


class Shapes:
    """Rectangles in nm on kit layers, with the pins that name some of them."""

    def __init__(self):
        self.rects = []
        self.pins = {}
        self.outline = None

    def add(self, layer, x0, y0, x1, y1, purpose="drawing"):
        box = (layer, purpose, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.rects.append(box)
        return box

    def pin(self, name, layer, x0, y0, x1, y1):
        self.pins.setdefault(name, []).append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def moved(self, dx, dy):
        """A copy shifted by (dx, dy)."""
        out = Shapes()
        for layer, purpose, x0, y0, x1, y1 in self.rects:
            out.add(layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy, purpose)
        for name, boxes in self.pins.items():
            for layer, x0, y0, x1, y1 in boxes:
                out.pin(name, layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        if self.outline is not None:
            x0, y0, x1, y1 = self.outline
            out.outline = (x0 + dx, y0 + dy, x1 + dx, y1 + dy)
        return out

    def flipped(self):
        """A copy mirrored about the x axis."""
        out = Shapes()
        for layer, purpose, x0, y0, x1, y1 in self.rects:
            out.add(layer, x0, -y1, x1, -y0, purpose)
        for name, boxes in self.pins.items():
            for layer, x0, y0, x1, y1 in boxes:
                out.pin(name, layer, x0, -y1, x1, -y0)
        if self.outline is not None:
            x0, y0, x1, y1 = self.outline
            out.outline = (x0, -y1, x1, -y0)
        return out

    def extend(self, other):
        self.rects.extend(other.rects)
        for name, boxes in other.pins.items():
            self.pins.setdefault(name, []).extend(boxes)
        return self

    def bbox(self):
        boxes = self.rects
        return (min(r[2] for r in boxes), min(r[3] for r in boxes), max(r[4] for r in boxes), max(r[5] for r in boxes))


def contact_count(length, end, size, space):
    """How many contacts of a size fit in a length with an end margin each side."""
    return max(0, int((length - 2 * end + space) // (size + space)))


def contact_row(length, end, size, space, count=None):
    """Start offsets of a centred row of contacts, as many as fit unless a count is given."""
    if count is None:
        count = contact_count(length, end, size, space)
    used = count * size + (count - 1) * space
    first = (length - used) // 2
    first -= first % 5
    return [first + index * (size + space) for index in range(count)]


def check_length(kind, name, value):
    """Refuse a length that is not a number in um."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DeviceError(f"{kind}: {name} = {value!r} is not a length in um")


def check_count(kind, name, value, least=1):
    """Refuse a count that is not a whole number of at least least."""
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise DeviceError(f"{kind}: {name} = {value!r} is not a whole number of at least {least}")


def check_size(kind, w, l, fingers):
    rules = table.load()
    check_length(kind, "W", w)
    check_length(kind, "L", l)
    if w + 1e-9 < rules.devices.w_min:
        raise DeviceError(f"{kind}: W = {w} um is below the least width {rules.devices.w_min} um")
    if l + 1e-9 < rules.devices.l_min:
        raise DeviceError(f"{kind}: L = {l} um is below the least length {rules.devices.l_min} um")
    if not isinstance(fingers, int) or fingers < 1:
        raise DeviceError(f"{kind}: fingers = {fingers!r} is not a whole number of at least 1")
    for name, value in (("W", w), ("L", l)):
        if not table.on_grid(value, rules.process.manufacturing_grid):
            raise DeviceError(f"{kind}: {name} = {value} um is off the {rules.process.manufacturing_grid} um grid")


def contact_rows(kind, terminal, window, w, side, licon, space):
    """Contact offsets of one terminal's columns, centred in its window or across the diffusion."""
    low, high = side, nm(w) - side
    if window is not None:
        try:
            window_low, window_high = window
        except (TypeError, ValueError):
            raise DeviceError(f"{kind}: the {terminal} window {window!r} is not a (low, high) pair") from None
        grid = table.load().process.manufacturing_grid
        for edge in (window_low, window_high):
            if edge is None:
                continue
            if isinstance(edge, bool) or not isinstance(edge, (int, float)):
                raise DeviceError(f"{kind}: the {terminal} window edge {edge!r} is not a length in um")
            if not table.on_grid(edge, grid):
                raise DeviceError(f"{kind}: the {terminal} window edge {edge} um is off the {grid} um grid")
        if window_low is not None:
            low = max(low, nm(window_low))
        if window_high is not None:
            high = min(high, nm(window_high))
    rows = [low + y for y in contact_row(high - low, 0, licon, space)]
    if not rows and window is None:
        raise DeviceError(f"{kind}: W = {w} um holds no diffusion contact")
    if not rows:
        raise DeviceError(f"{kind}: the {terminal} window {tuple(window)} um holds no diffusion contact at W = {w} um")
    return rows


def mos(kind, w, l, fingers=1, gate_side="top", reach=None, windows=None):
    """Shapes of a fingered MOS device, diffusion from (0, 0).

    The gates leave the diffusion on gate_side by reach um (the poly end cap
    when None), where the cell joins them and places the gate contact.
    windows maps S or D to a (low, high) span in um above the diffusion's
    bottom edge that holds that terminal's contacts; either end may be None.
    A terminal without a window keeps the full centred row.
    """
    check_size(kind, w, l, fingers)
    if gate_side not in ("top", "bottom"):
        raise DeviceError(f"{kind}: gate side {gate_side!r} is neither top nor bottom")
    windows = dict(windows or {})
    for terminal in windows:
        if terminal not in ("S", "D"):
            raise DeviceError(f"{kind}: a contact window is for S or D, not {terminal!r}")
    draw = table.load().draw
    W, L = nm(w), nm(l)
    licon, gap, end, side = nm(draw.licon), nm(draw.licon_gate_space), nm(draw.diff_licon_end), nm(draw.diff_licon_side)
    cap = nm(draw.poly_endcap)
    far = cap if reach is None else nm(reach)
    column = licon + 2 * gap
    length = 2 * end + (fingers + 1) * licon + fingers * (L + 2 * gap)
    rows = {terminal: contact_rows(kind, terminal, windows.get(terminal), w, side, licon, nm(draw.licon_space))
            for terminal in ("S", "D")}

    shapes = Shapes()
    shapes.add("diff", 0, 0, length, W)

    # Source and drain columns
    for index in range(fingers + 1):
        terminal = "S" if index % 2 == 0 else "D"
        x = end + index * (licon + L + 2 * gap)
        for y in rows[terminal]:
            shapes.add("licon1", x, y, x + licon, y + licon)
        strap_low = rows[terminal][0] - nm(draw.li1_licon_end)
        strap_high = rows[terminal][-1] + licon + nm(draw.li1_licon_end)
        shapes.add("li1", x, strap_low, x + licon, strap_high)
        shapes.pin(terminal, "li1", x, strap_low, x + licon, strap_high)

    # Gates
    for index in range(fingers):
        x = end + licon + gap + index * (L + column)
        low, high = (-cap, W + far) if gate_side == "top" else (-far, W + cap)
        shapes.add("poly", x, low, x + L, high)
        shapes.pin("G", "poly", x, low, x + L, high)
    return shapes


def tap(kind, length, height=0.17, contacts=None, inset=0):
    """Shapes of a horizontal tap strip from (0, 0), its row of contacts inset nm below the top edge."""
    rules = table.load()
    draw = rules.draw
    licon, space, end = nm(draw.licon), nm(draw.licon_space), nm(draw.tap_licon_end)
    check_length(kind, "length", length)
    L, H = nm(length), nm(height)
    if H < licon:
        raise DeviceError(f"{kind}: a tap {height} um tall holds no contact")
    fit = contact_count(L, end, licon, space)
    count = fit if contacts is None else contacts
    if contacts is not None:
        check_count(kind, "contacts", contacts)
    if count < 1 or count > fit:
        raise DeviceError(f"{kind}: a {length} um tap holds 1 to {fit} contacts, not {count}")
    shapes = Shapes()
    shapes.add("tap", 0, 0, L, H)
    starts = contact_row(L, end, licon, space, count)
    top = H - inset
    for x in starts:
        shapes.add("licon1", x, top - licon, x + licon, top)
    strap = (starts[0] - nm(draw.li1_licon_end), top - licon, starts[-1] + licon + nm(draw.li1_licon_end), top)
    shapes.add("li1", *strap)
    shapes.pin("B", "li1", *strap)
    return shapes


def column_tap(kind, height, width):
    """Shapes of a vertical tap strip with a column of contacts, from (0, 0)."""
    draw = table.load().draw
    licon, space, end = nm(draw.licon), nm(draw.licon_space), nm(draw.tap_licon_end)
    H, Wd = nm(height), nm(width)
    rows = contact_row(H, end, licon, space)
    if not rows or Wd < licon:
        raise DeviceError(f"{kind}: a {width} by {height} um tap holds no contact")
    shapes = Shapes()
    shapes.add("tap", 0, 0, Wd, H)
    x = (Wd - licon) // 2
    x -= x % 5
    for y in rows:
        shapes.add("licon1", x, y, x + licon, y + licon)
    low, high = rows[0] - nm(draw.li1_licon_end), rows[-1] + licon + nm(draw.li1_licon_end)
    shapes.add("li1", x, low, x + licon, high)
    shapes.pin("B", "li1", x, low, x + licon, high)
    return shapes


# Outlines and marker layers

def up(value, step):
    """A length in nm rounded up to a whole number of steps."""
    return -(-value // step) * step


def snap(value):
    """A length in nm rounded down to the manufacturing grid."""
    return value - value % nm(table.load().process.manufacturing_grid)


def framed(shapes, margin):
    """Shapes moved into an outline from (0, 0): their bounding box grown by margin nm, rounded up to the
    placement grid, with the spare room shared evenly."""
    prim = table.load().primitives
    x0, y0, x1, y1 = shapes.bbox()
    width = up(x1 - x0 + 2 * margin, nm(prim.grid_x))
    height = up(y1 - y0 + 2 * margin, nm(prim.grid_y))
    dx = snap((width - (x1 - x0)) // 2) - x0
    dy = snap((height - (y1 - y0)) // 2) - y0
    out = shapes.moved(dx, dy)
    out.outline = (0, 0, width, height)
    return out


def widened(low, high, height, area):
    """A span in nm widened evenly, in steps of 10 nm, until a shape of that height holds an area in um2."""
    least = up(-(-round(area * 1e6) // height), 10)
    if high - low < least:
        extra = (least - (high - low)) // 2
        low, high = low - extra, high + extra
    return low, high


def grown(box, by):
    x0, y0, x1, y1 = box
    return (x0 - by, y0 - by, x1 + by, y1 + by)


def hull(*boxes):
    return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))


def layer_box(shapes, layer):
    return hull(*[r[2:] for r in shapes.rects if r[0] == layer])


def well(shapes, active):
    """An nwell and its hvi over the outline and past it, to enclose the p diffusion or n tap by the nwell margin."""
    prim = table.load().primitives
    box = hull(shapes.outline, grown(layer_box(shapes, active), nm(prim.nwell_enclosure)))
    shapes.add("nwell", *box)
    shapes.add("hvi", *box)


# Public devices

def fet(kind, w=0.42, l=0.5, fingers=1, gate_side="top"):
    """A complete FET in its outline: gates joined by a contacted poly bar, every column strapped in met1,
    sources joined below the diffusion and drains joined in met2."""
    if kind not in ("nfet", "pfet"):
        raise DeviceError(f"{kind!r} is neither nfet nor pfet")
    check_size(kind, w, l, fingers)
    if gate_side not in ("top", "bottom"):
        raise DeviceError(f"{kind}: gate side {gate_side!r} is neither top nor bottom")
    rules = table.load()
    draw = rules.draw
    W, licon, space = nm(w), nm(draw.licon), nm(draw.li1_space)

    # Keep the gate contacts clear of the diffusion and of the straps' li1
    to_diffusion = nm(draw.poly_licon_ndiff_space if kind == "nfet" else draw.poly_licon_pdiff_space)
    strap_past = nm(draw.li1_licon_end) - nm(draw.diff_licon_side)
    contact_bottom = W + max(to_diffusion, strap_past + space)
    reach = contact_bottom + licon + nm(draw.poly_licon_end) - W
    shapes = mos(kind, w, l, fingers, "top", reach / 1000)

    # Gate bar and contacts
    gates = shapes.pins.pop("G")
    shapes.add("poly", gates[0][1], contact_bottom - nm(draw.poly_licon_end), gates[-1][3], W + reach)
    cuts = []
    for _, x0, _, x1, _ in gates:
        x = snap(x0 + (x1 - x0 - licon) // 2)
        shapes.add("licon1", x, contact_bottom, x + licon, contact_bottom + licon)
        cuts.append(x)
    npc = nm(draw.npc_enclosure)
    shapes.add("npc", cuts[0] - npc, contact_bottom - npc, cuts[-1] + licon + npc, contact_bottom + licon + npc)
    low, high = widened(cuts[0] - nm(draw.li1_licon_end), cuts[-1] + licon + nm(draw.li1_licon_end), licon,
                        rules.primitives.li1_area)
    shapes.add("li1", low, contact_bottom, high, contact_bottom + licon)
    shapes.pin("G", "li1", low, contact_bottom, high, contact_bottom + licon)

    # Strap every column in met1 over a row of mcons
    mcon, strap = nm(draw.mcon), nm(rules.primitives.met1_strap)
    sources, drains = shapes.pins.pop("S"), shapes.pins.pop("D")
    for _, x0, y0, x1, y1 in sources + drains:
        for y in contact_row(y1 - y0, nm(draw.met1_mcon_end), mcon, nm(draw.mcon_space)):
            shapes.add("mcon", x0, y0 + y, x0 + mcon, y0 + y + mcon)
        centre = (x0 + x1) // 2
        shapes.add("met1", centre - strap // 2, y0, centre + strap // 2, y1)

    # Join the sources below the diffusion in li1 and met1
    centres = {name: [(x0 + x1) // 2 for _, x0, _, x1, _ in columns] for name, columns in (("S", sources), ("D", drains))}
    if len(sources) > 1:
        bar_top = min(box[2] for box in drains) - space
        bar_bottom = bar_top - licon
        for (_, x0, y0, x1, _), centre in zip(sources, centres["S"]):
            shapes.add("li1", x0, bar_bottom, x1, y0)
            shapes.add("met1", centre - strap // 2, bar_bottom, centre + strap // 2, y0)
        shapes.add("li1", sources[0][1], bar_bottom, sources[-1][3], bar_top)
        bar = (centres["S"][0] - strap // 2, bar_bottom, centres["S"][-1] + strap // 2, bar_top)
        shapes.add("met1", *bar)
        shapes.pin("S", "met1", *bar)
    else:
        centre, (_, _, y0, _, y1) = centres["S"][0], sources[0]
        shapes.pin("S", "met1", centre - strap // 2, y0, centre + strap // 2, y1)

    # Join the drains across the diffusion in met2
    if len(drains) > 1:
        prim = rules.primitives
        via, side, end = nm(prim.via), nm(prim.met2_via_side), nm(prim.met2_via_end)
        _, _, y0, _, y1 = drains[0]
        y = snap((y0 + y1 - via) // 2)
        for centre in centres["D"]:
            shapes.add("via", centre - via // 2, y, centre - via // 2 + via, y + via)
        bar = (centres["D"][0] - via // 2 - end, y - side, centres["D"][-1] - via // 2 + via + end, y + via + side)
        shapes.add("met2", *bar)
        shapes.pin("D", "met2", *bar)
    else:
        centre, (_, _, y0, _, y1) = centres["D"][0], drains[0]
        shapes.pin("D", "met1", centre - strap // 2, y0, centre + strap // 2, y1)

    # Outline and markers
    if gate_side == "bottom":
        shapes = shapes.flipped()
    shapes = framed(shapes, nm(rules.primitives.margin))
    if kind == "nfet":
        for layer in ("nsdm", "hvntm", "hvi"):
            shapes.add(layer, *shapes.outline)
    else:
        shapes.add("psdm", *shapes.outline)
        well(shapes, "diff")
    return shapes


def tap_device(kind, length=0.42, contacts=None):
    """A contacted MV tap strip in its outline: a p-tap on the substrate or an n-tap in its own nwell."""
    if kind not in ("ptap", "ntap"):
        raise DeviceError(f"{kind!r} is neither ptap nor ntap")
    prim = table.load().primitives
    width, licon = nm(prim.tap_width), nm(table.load().draw.licon)
    shapes = tap(kind, length, prim.tap_width, contacts, inset=snap((width - licon) // 2))
    shapes = framed(shapes, nm(prim.tap_margin))
    if kind == "ptap":
        shapes.add("psdm", *shapes.outline)
        shapes.add("hvi", *shapes.outline)
    else:
        shapes.add("nsdm", *shapes.outline)
        well(shapes, "tap")
    return shapes


def ring_band():
    """Width in nm of a guard ring's band from its outline to its inner box, across and up."""
    prim = table.load().primitives
    band = 2 * nm(prim.tap_margin) + nm(prim.tap_width)
    return up(band, nm(prim.grid_x)), up(band, nm(prim.grid_y))


def guard_ring(inner_width, inner_height, tap="p"):
    """A closed tap ring, contacted all round, around an inner box of whole placement pitches.

    The inner box starts one ring band in from the outline's lower-left corner, so that templates placed
    on the grid from there fill it.
    """
    kind = "guard_ring"
    if tap not in ("p", "n"):
        raise DeviceError(f"{kind}: tap {tap!r} is neither p nor n")
    rules = table.load()
    prim, draw = rules.primitives, rules.draw
    check_length(kind, "inner width", inner_width)
    check_length(kind, "inner height", inner_height)
    for name, value, pitch in (("inner width", inner_width, prim.grid_x), ("inner height", inner_height, prim.grid_y)):
        if value < pitch - 1e-9 or not table.on_grid(value, pitch):
            raise DeviceError(f"{kind}: {name} {value} um is not a whole number of {pitch} um placement pitches")

        # Refuse a hole in the implant band narrower than the implant spacing
        if value < prim.implant_space - 1e-9:
            raise DeviceError(f"{kind}: {name} {value} um leaves the ring's implant a hole narrower than "
                              f"{prim.implant_space} um")
    gap, width, licon, space = nm(prim.tap_margin), nm(prim.tap_width), nm(draw.licon), nm(draw.licon_space)
    band_x, band_y = ring_band()
    inner = (band_x, band_y, band_x + nm(inner_width), band_y + nm(inner_height))
    x0, y0, x1, y1 = grown(inner, gap + width)
    shapes = Shapes()
    shapes.outline = (0, 0, inner[2] + band_x, inner[3] + band_y)

    # Tap ring as four laygo2 rectangles, so the ring needs no gdstk polygon
    shapes.add("tap", x0, y0, x1, y0 + width)
    shapes.add("tap", x0, y1 - width, x1, y1)
    shapes.add("tap", x0, y0 + width, x0 + width, y1 - width)
    shapes.add("tap", x1 - width, y0 + width, x1, y1 - width)

    # Contacts: rows along the bottom and top, columns up the sides clear of the rows
    inset = snap((width - licon) // 2)
    end = nm(prim.ring_contact_end)
    row_xs = [x0 + end + x for x in contact_row(x1 - x0 - 2 * end, 0, licon, space)]
    low, high = y0 + inset + licon + space, y1 - inset - licon - space
    column_ys = [low + y for y in contact_row(high - low, 0, licon, space)]
    for y in (y0 + inset, y1 - inset - licon):
        for x in row_xs:
            shapes.add("licon1", x, y, x + licon, y + licon)
    for x in (x0 + inset, x1 - inset - licon):
        for y in column_ys:
            shapes.add("licon1", x, y, x + licon, y + licon)

    # li1 ring over the contacts
    shapes.add("li1", x0 + inset, y0 + inset, x1 - inset, y0 + inset + licon)
    shapes.add("li1", x0 + inset, y1 - inset - licon, x1 - inset, y1 - inset)
    shapes.add("li1", x0 + inset, y0 + inset + licon, x0 + inset + licon, y1 - inset - licon)
    shapes.add("li1", x1 - inset - licon, y0 + inset + licon, x1 - inset, y1 - inset - licon)
    shapes.pin("B", "li1", x0 + inset, y0 + inset, x1 - inset, y0 + inset + licon)

    # Implant over the ring band, marker and well over the whole outline
    implant = "psdm" if tap == "p" else "nsdm"
    W, H = shapes.outline[2], shapes.outline[3]
    shapes.add(implant, 0, 0, W, inner[1])
    shapes.add(implant, 0, inner[3], W, H)
    shapes.add(implant, 0, inner[1], inner[0], inner[3])
    shapes.add(implant, inner[2], inner[1], W, inner[3])
    if tap == "p":
        shapes.add("hvi", *shapes.outline)
    else:
        well(shapes, "tap")
    return shapes


def via_stack(top="met2", rows=1, columns=1):
    """Stacked cuts from li1 to met1 or met2 in their outline, each level's pad grown to its least area."""
    kind = "via_stack"
    if top not in ("met1", "met2"):
        raise DeviceError(f"{kind}: top layer {top!r} is neither met1 nor met2")
    check_count(kind, "rows", rows)
    check_count(kind, "columns", columns)
    rules = table.load()
    prim, draw = rules.primitives, rules.draw
    mcon, via = nm(draw.mcon), nm(prim.via)
    pitch = nm(draw.mcon) + nm(draw.mcon_space)
    if top == "met2":
        pitch = max(pitch, via + nm(prim.via_space))
    right, upper = (columns - 1) * pitch, (rows - 1) * pitch

    def pad(layer, reach_x, reach_y, area):
        y0, y1 = -reach_y, upper + reach_y
        x0, x1 = widened(-reach_x, right + reach_x, y1 - y0, area)
        shapes.add(layer, x0, y0, x1, y1)
        return (layer, x0, y0, x1, y1)

    shapes = Shapes()
    for column in range(columns):
        for row in range(rows):
            x, y = column * pitch, row * pitch
            shapes.add("mcon", x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
            if top == "met2":
                shapes.add("via", x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    # Pads of each level
    bottom = pad("li1", mcon // 2, mcon // 2, prim.li1_area)
    reach_x, reach_y = mcon // 2 + nm(draw.met1_mcon_end), mcon // 2 + nm(draw.met1_mcon_side)
    if top == "met2":
        reach_x = max(reach_x, via // 2 + nm(prim.met1_via_end))
        reach_y = max(reach_y, via // 2 + nm(prim.met1_via_side))
    upper_pad = pad("met1", reach_x, reach_y, prim.met1_area)
    if top == "met2":
        upper_pad = pad("met2", via // 2 + nm(prim.met2_via_end), via // 2 + nm(prim.met2_via_side), prim.met2_area)
    shapes.pin("bottom", *bottom)
    shapes.pin("top", *upper_pad)
    return framed(shapes, nm(draw.li1_space) // 2)


# laygo2 templates

def _instance(shapes, name, cellname, params, transform="R0"):
    elements = {}
    for index, (layer, purpose, x0, y0, x1, y1) in enumerate(shapes.rects):
        elements[f"{layer}_{index}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
    pins = {}
    for pin_name, boxes in shapes.pins.items():
        layer, x0, y0, x1, y1 = boxes[0]
        pins[pin_name] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=pin_name)
    x0, y0, x1, y1 = shapes.outline or shapes.bbox()
    return VirtualInstance(name=name, libname="ecrow", cellname=cellname, xy=np.array([0, 0]),
                           native_elements=elements, shape=None, pitch=None,
                           unit_size=[x1 - x0, y1 - y0], pins=pins, transform=transform, params=params)


def _template(cellname, draw):
    def shapes_of(params):
        try:
            return draw(**(params or {}))
        except TypeError as error:
            raise DeviceError(f"{cellname}: {error}") from None

    def bbox(params):
        shapes = shapes_of(params)
        x0, y0, x1, y1 = shapes.outline or shapes.bbox()
        return np.array([[x0, y0], [x1, y1]])

    def pins(params):
        return _instance(shapes_of(params), None, cellname, params).pins

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None, netmap=None):
        return _instance(shapes_of(params), name, cellname, params, transform)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name=cellname)


def nfet_shapes(w=0.42, l=0.5, fingers=1, gate_side="top", reach=None, windows=None):
    return mos("nfet", w, l, fingers, gate_side, reach, windows)


def pfet_shapes(w=0.42, l=0.5, fingers=1, gate_side="bottom", reach=None, windows=None):
    return mos("pfet", w, l, fingers, gate_side, reach, windows)


def ptap_shapes(length=0.42, height=0.17, contacts=None):
    return tap("ptap", length, height, contacts)


def ntap_shapes(length=0.42, height=0.17, contacts=None):
    return tap("ntap", length, height, contacts)


def nfet(w=0.42, l=0.5, fingers=1, gate_side="top"):
    return fet("nfet", w, l, fingers, gate_side)


def pfet(w=0.42, l=0.5, fingers=1, gate_side="top"):
    return fet("pfet", w, l, fingers, gate_side)


def ptap(length=0.42, contacts=None):
    return tap_device("ptap", length, contacts)


def ntap(length=0.42, contacts=None):
    return tap_device("ntap", length, contacts)


def templates():
    """{name: laygo2 template} of every public device and of the bare row-cell devices."""
    return {
        "nfet": _template("nfet", nfet),
        "pfet": _template("pfet", pfet),
        "ptap": _template("ptap", ptap),
        "ntap": _template("ntap", ntap),
        "guard_ring": _template("guard_ring", guard_ring),
        "via_stack": _template("via_stack", via_stack),
        "nfet_core": _template("nfet_core", nfet_shapes),
        "pfet_core": _template("pfet_core", pfet_shapes),
    }
