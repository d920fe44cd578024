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


def check_size(kind, w, l, fingers):
    rules = table.load()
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


def tap(kind, length, height=0.17, contacts=None):
    """Shapes of a horizontal tap strip from (0, 0), its row of contacts along the top edge."""
    rules = table.load()
    draw = rules.draw
    licon, space, end = nm(draw.licon), nm(draw.licon_space), nm(draw.tap_licon_end)
    L, H = nm(length), nm(height)
    if H < licon:
        raise DeviceError(f"{kind}: a tap {height} um tall holds no contact")
    fit = contact_count(L, end, licon, space)
    count = fit if contacts is None else contacts
    if count < 1 or count > fit:
        raise DeviceError(f"{kind}: a {length} um tap holds 1 to {fit} contacts, not {count}")
    shapes = Shapes()
    shapes.add("tap", 0, 0, L, H)
    starts = contact_row(L, end, licon, space, count)
    for x in starts:
        shapes.add("licon1", x, H - licon, x + licon, H)
    strap = (starts[0] - nm(draw.li1_licon_end), H - licon, starts[-1] + licon + nm(draw.li1_licon_end), H)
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


# laygo2 templates

def _instance(shapes, name, cellname, params, transform="R0"):
    elements = {}
    for index, (layer, purpose, x0, y0, x1, y1) in enumerate(shapes.rects):
        elements[f"{layer}_{index}"] = Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, purpose])
    pins = {}
    for pin_name, boxes in shapes.pins.items():
        layer, x0, y0, x1, y1 = boxes[0]
        pins[pin_name] = Pin(xy=[[x0, y0], [x1, y1]], layer=[layer, "pin"], netname=pin_name)
    x0, y0, x1, y1 = shapes.bbox()
    return VirtualInstance(name=name, libname="ecrow", cellname=cellname, xy=np.array([0, 0]),
                           native_elements=elements, shape=None, pitch=None,
                           unit_size=[x1 - x0, y1 - y0], pins=pins, transform=transform, params=params)


def _template(cellname, draw):
    def shapes_of(params):
        return draw(**(params or {}))

    def bbox(params):
        x0, y0, x1, y1 = shapes_of(params).bbox()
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


def templates():
    """{name: laygo2 template} of every device."""
    return {
        "nfet": _template("nfet", nfet_shapes),
        "pfet": _template("pfet", pfet_shapes),
        "ptap": _template("ptap", ptap_shapes),
        "ntap": _template("ntap", ntap_shapes),
    }
