"""Device test cells."""

import argparse
import sys
from pathlib import Path

from ecrow import build, cells, devices, row, tech
from ecrow import rules as table
from ecrow.devices import Shapes

# Single devices, their sizes and the tap type of their ring
FETS = {
    "ecrow_nfet_least": ("nfet", 0.42, 0.5, 1),
    "ecrow_nfet_f4": ("nfet", 1.0, 0.5, 4),
    "ecrow_nfet_wide": ("nfet", 5.0, 1.0, 1),
    "ecrow_pfet_least": ("pfet", 0.42, 0.5, 1),
    "ecrow_pfet_f4": ("pfet", 1.0, 0.5, 4),
    "ecrow_pfet_wide": ("pfet", 5.0, 1.0, 1),
}
RING_TAP = {"nfet": "p", "pfet": "n"}


class Cell:
    """A test cell being drawn: its wiring and port shapes and its placed templates."""

    def __init__(self, name):
        self.name = name
        self.shapes = Shapes()
        self.instances = []
        self.templates = devices.templates()
        self.grid = tech.load_grids()["placement_device"]

    def place(self, template, params, m, n):
        """Place a template with its outline's corner on grid point (m, n)."""
        instance = self.templates[template].generate(name=f"I{len(self.instances)}", params=params)
        instance.xy = self.grid[m, n]
        self.instances.append(instance)
        return instance

    def port(self, name, instance, pin):
        """Label a pin of a placed template as a port of the cell."""
        (x0, y0), (x1, y1) = instance.pins[pin].xy
        self.shapes.pin(name, instance.pins[pin].layer[0], x0, y0, x1, y1)

    def design(self):
        return row.design(self.name, self.shapes, self.instances)


def pitches(instance):
    """Outline of a placed or generated template in placement pitches (across, up)."""
    prim = table.load().primitives
    (x0, y0), (x1, y1) = instance.bbox
    return (x1 - x0) // table.nm(prim.grid_x), (y1 - y0) // table.nm(prim.grid_y)


def size_of(cell, template, params):
    return pitches(cell.templates[template].generate(params=params))


def band():
    """A guard ring's band in placement pitches (across, up)."""
    prim = table.load().primitives
    band_x, band_y = devices.ring_band()
    return band_x // table.nm(prim.grid_x), band_y // table.nm(prim.grid_y)


def ring(cell, tap, across, up, m=0, n=0):
    """A guard ring around an inner box of across by up pitches, its corner on (m, n)."""
    prim = table.load().primitives
    return cell.place("guard_ring", {"inner_width": round(across * prim.grid_x, 3),
                                     "inner_height": round(up * prim.grid_y, 3), "tap": tap}, m, n)


# Single devices

def fet_cell(name):
    """One FET in a guard ring of the other tap type, with its body on the ring."""
    kind, w, l, fingers = FETS[name]
    cell = Cell(name)
    params = {"w": w, "l": l, "fingers": fingers}
    across, up = size_of(cell, kind, params)
    bx, by = band()
    guard = ring(cell, RING_TAP[kind], across, up)
    device = cell.place(kind, params, bx, by)
    for pin in ("D", "G", "S"):
        cell.port(pin, device, pin)
    cell.port("B", guard, "B")
    return cell.design()


def tap_cell(name, kind, tap):
    """A least FET whose body is tied through a tap strip below it."""
    prim = table.load().primitives
    cell = Cell(name)
    across, up = size_of(cell, kind, {})
    length = round(across * prim.grid_x - 2 * prim.tap_margin, 3)
    strip = cell.place(tap, {"length": length}, 0, 0)
    _, tap_up = pitches(strip)
    device = cell.place(kind, {}, 0, tap_up)
    for pin in ("D", "G", "S"):
        cell.port(pin, device, pin)
    cell.port("B", strip, "B")
    return cell.design()


def guard_ring_cell(name):
    """A least pfet in an n-type ring, inside a p-type ring that ties the substrate."""
    prim = table.load().primitives
    cell = Cell(name)
    across, up = size_of(cell, "pfet", {})
    bx, by = band()

    # Keep the p ring's taps clear of the n ring's taps
    # The p ring's taps sit a tap margin inside its inner box, so the gap from the n ring's outline to that box
    # makes up the rest of the spacing in whole pitches.
    nm, margin, width = table.nm, table.nm(prim.tap_margin), table.nm(prim.tap_width)
    gaps = []
    for band_nm, pitch in zip(devices.ring_band(), (nm(prim.grid_x), nm(prim.grid_y))):
        short = nm(prim.well_tap_space) - margin - (band_nm - margin - width)
        gaps.append(max(0, devices.up(short, pitch) // pitch))
    gap_x, gap_y = gaps
    outer = ring(cell, "p", across + 2 * bx + 2 * gap_x, up + 2 * by + 2 * gap_y)
    inner = ring(cell, "n", across, up, bx + gap_x, by + gap_y)
    device = cell.place("pfet", {}, 2 * bx + gap_x, 2 * by + gap_y)
    for pin in ("D", "G", "S"):
        cell.port(pin, device, pin)
    cell.port("B", inner, "B")
    cell.port("VSUB", outer, "B")
    return cell.design()


def drain_wire(cell, name, device, stack):
    """An li1 wire from a one-finger FET's drain column across to a via stack's li1 pad beside it."""
    licon = table.nm(table.load().draw.licon)
    (dx0, dy0), (dx1, dy1) = device.pins["D"].xy
    (_, py0), (px1, py1) = stack.pins["bottom"].xy
    low, high = max(dy0, py0), min(dy1, py1)
    if high - low < table.nm(table.load().pins.min_width):
        raise devices.DeviceError(f"{name}: the drain column and the via stack's pad do not face each other")
    cell.shapes.add("li1", (dx0 + dx1) // 2 - licon // 2, low, px1, high)


def via_stack_cell(name):
    """A least nfet in a p ring, its drain brought up to met2 through a via stack of one cut a level."""
    cell = Cell(name)
    across, up = size_of(cell, "nfet", {})
    stack_across, stack_up = size_of(cell, "via_stack", {})
    bx, by = band()
    guard = ring(cell, "p", across + stack_across, up)
    device = cell.place("nfet", {}, bx, by)
    stack = cell.place("via_stack", {}, bx + across, by + (up - stack_up) // 2)

    # Run the drain strap across to the stack's li1 pad
    drain_wire(cell, name, device, stack)

    for pin in ("G", "S"):
        cell.port(pin, device, pin)
    cell.port("D", stack, "top")
    cell.port("B", guard, "B")
    return cell.design()


# Arrays of three by two at the closest pitch on the grid

def fet_array(name, kind):
    """Six least FETs outline to outline in one guard ring."""
    cell = Cell(name)
    across, up = size_of(cell, kind, {})
    bx, by = band()
    guard = ring(cell, RING_TAP[kind], 3 * across, 2 * up)
    for index in range(6):
        device = cell.place(kind, {}, bx + (index % 3) * across, by + (index // 3) * up)
        for pin in ("D", "G", "S"):
            cell.port(f"{pin}{index}", device, pin)
    cell.port("B", guard, "B")
    return cell.design()


def tap_array(name, tap, kind):
    """Six least taps outline to outline, with a least FET above them whose body they tie."""
    cell = Cell(name)
    across, up = size_of(cell, tap, {})
    for index in range(6):
        strip = cell.place(tap, {}, (index % 3) * across, (index // 3) * up)
        cell.port("B", strip, "B")
    device = cell.place(kind, {}, 0, 2 * up)
    for pin in ("D", "G", "S"):
        cell.port(pin, device, pin)
    return cell.design()


def ring_array(name):
    """Six n-type rings outline to outline, their wells merged, with a least pfet in the first."""
    cell = Cell(name)
    across, up = size_of(cell, "pfet", {})
    bx, by = band()
    for index in range(6):
        guard = ring(cell, "n", across, up, (index % 3) * (across + 2 * bx), (index // 3) * (up + 2 * by))
        cell.port("B", guard, "B")
    device = cell.place("pfet", {}, bx, by)
    for pin in ("D", "G", "S"):
        cell.port(pin, device, pin)
    return cell.design()


def via_stack_array(name):
    """Six via stacks beside a least nfet in a p ring, chained from its drain so that every cut is in series.

    The chain runs along the bottom row and back along the top, joining neighbours in met2 and li1 by turns.
    """
    cell = Cell(name)
    across, up = size_of(cell, "nfet", {})
    stack_across, stack_up = size_of(cell, "via_stack", {})
    bx, by = band()
    guard = ring(cell, "p", across + 3 * stack_across, up)
    device = cell.place("nfet", {}, bx, by)
    places = [(0, 0), (1, 0), (2, 0), (2, 1), (1, 1), (0, 1)]
    bottom = by + up - 2 * stack_up
    stacks = [cell.place("via_stack", {}, bx + across + column * stack_across, bottom + row_index * stack_up)
              for column, row_index in places]

    # Drain to the first stack, then link each pair
    pad_of = {"li1": "bottom", "met2": "top"}
    drain_wire(cell, name, device, stacks[0])
    for index, (first, second) in enumerate(zip(stacks, stacks[1:])):
        layer = "met2" if index % 2 == 0 else "li1"
        (ax0, ay0), (ax1, ay1) = first.pins[pad_of[layer]].xy
        (bx0, by0), (bx1, by1) = second.pins[pad_of[layer]].xy
        cell.shapes.add(layer, min(ax0, bx0), min(ay0, by0), max(ax1, bx1), max(ay1, by1))

    for pin in ("G", "S"):
        cell.port(pin, device, pin)
    cell.port("D", stacks[-1], "bottom")
    cell.port("B", guard, "B")
    return cell.design()


# Templates at the least gaps that doc/devices.rst gives

def placement_cell(name):
    """Least FETs and taps at the least whole-pitch gaps: three across and four up between substrate
    templates, four across and five up between a substrate template and one with an nwell."""
    cell = Cell(name)
    _, tap_up = size_of(cell, "ptap", {})
    across, up = size_of(cell, "nfet", {})
    fets = {}

    # Substrate group, gaps across and up
    for tap_x in (0, across + 3):
        cell.port("VSUB", cell.place("ptap", {}, tap_x, 0), "B")
    fets["1N"] = cell.place("nfet", {}, 0, tap_up)
    fets["2N"] = cell.place("nfet", {}, across + 3, tap_up)
    fets["3N"] = cell.place("nfet", {}, 0, tap_up + up + 4)

    # Well templates beside and above it
    right = 2 * across + 3 + 4
    cell.port("VN1", cell.place("ntap", {}, right, 0), "B")
    fets["1P"] = cell.place("pfet", {}, right, tap_up)
    above = tap_up + 2 * up + 4 + 5
    fets["2P"] = cell.place("pfet", {}, 0, above)
    cell.port("VN2", cell.place("ntap", {}, 0, above + up), "B")

    for suffix, device in fets.items():
        for pin in ("D", "G", "S"):
            cell.port(f"{pin}{suffix}", device, pin)
    return cell.design()


CELLS = {
    **{name: (lambda name=name: fet_cell(name)) for name in FETS},
    "ecrow_ptap": lambda: tap_cell("ecrow_ptap", "nfet", "ptap"),
    "ecrow_ntap": lambda: tap_cell("ecrow_ntap", "pfet", "ntap"),
    "ecrow_guard_ring": lambda: guard_ring_cell("ecrow_guard_ring"),
    "ecrow_via_stack": lambda: via_stack_cell("ecrow_via_stack"),
    "ecrow_nfet_array": lambda: fet_array("ecrow_nfet_array", "nfet"),
    "ecrow_pfet_array": lambda: fet_array("ecrow_pfet_array", "pfet"),
    "ecrow_ptap_array": lambda: tap_array("ecrow_ptap_array", "ptap", "nfet"),
    "ecrow_ntap_array": lambda: tap_array("ecrow_ntap_array", "ntap", "pfet"),
    "ecrow_guard_ring_array": lambda: ring_array("ecrow_guard_ring_array"),
    "ecrow_via_stack_array": lambda: via_stack_array("ecrow_via_stack_array"),
    "ecrow_placement": lambda: placement_cell("ecrow_placement"),
}
NAMES = list(CELLS)


def unknown(names):
    """A one-line message naming the names that are no test cell, or None."""
    return cells.refused(names, NAMES, "test cell")


def layout(name):
    """The laygo2 design of a test cell."""
    if name not in CELLS:
        raise KeyError(unknown([name]))
    return CELLS[name]()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the device test cells as GDS and .mag")
    parser.add_argument("--out", default="build", help="build folder")
    parser.add_argument("--no-mag", action="store_true", help="write GDS only")
    parser.add_argument("names", nargs="*", help="test cells (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    if refused := unknown(args.names):
        print(f"primitives: {refused}", file=sys.stderr)
        return 1
    build.draw(args.names or NAMES, layout, out, mag=not args.no_mag)
    return 0


if __name__ == "__main__":
    sys.exit(main())
