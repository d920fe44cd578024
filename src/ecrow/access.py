"""Pin access check."""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from ecrow import layers, lef, lefread
from ecrow import rules as table
from ecrow.lefcheck import plural

# Layers of the li1-to-met1 via
PIN_LAYER, CUT_LAYER, ROUTE_LAYER = "li1", "mcon", "met1"


class AccessError(Exception):
    """An input that the check cannot read or match."""


@dataclass
class Technology:
    """Tracks, spacings and via shapes in nm, the via centred on the origin."""
    columns: tuple
    rows: tuple
    li1_spacing: int
    mcon_spacing: int
    met1_spacing: int
    landing: list
    cut: list
    pad: list
    names: frozenset


@dataclass
class Surroundings:
    """A pin's own li1 and everything that can take an access point from it, as (box, label)."""
    own: db.Region
    li1_obs: list = field(default_factory=list)
    li1_pins: list = field(default_factory=list)
    mcon: list = field(default_factory=list)
    met1: list = field(default_factory=list)


def nm(value, what):
    """A length in um as whole nm, or an error for a finer value."""
    scaled = value * 1000
    if abs(scaled - round(scaled)) > 1e-6:
        raise AccessError(f"{what}: {value} um is not a whole number of nm")
    return int(round(scaled))


def um(value):
    return f"{value / 1000:.3f}"


def box_text(box):
    return " ".join(um(value) for value in box)


def technology(library):
    """The tracks, spacings and li1-to-met1 via of a technology LEF."""
    path = library.path

    def layer(name, kind):
        found = library.layers.get(name)
        if found is None:
            raise AccessError(f"{path}: no LAYER {name}")
        if found.type != kind:
            raise AccessError(f"{path}: LAYER {name} is TYPE {found.type}, not {kind}")
        return found

    def tracks(found, direction):
        if found.direction != direction:
            raise AccessError(f"{path}: LAYER {found.name} runs {found.direction}, not {direction}")
        if found.pitch is None or found.offset is None:
            raise AccessError(f"{path}: LAYER {found.name} has no PITCH or no OFFSET")
        pitch = nm(found.pitch, f"{path}: {found.name} PITCH")
        if pitch <= 0:
            raise AccessError(f"{path}: LAYER {found.name} PITCH {found.pitch} is not positive")
        return nm(found.offset, f"{path}: {found.name} OFFSET"), pitch

    # Take the larger of SPACING and the table's WIDTH 0 row where a layer has both
    def spacing(found):
        values = [found.spacing] if found.spacing is not None else []
        values += [row[1][0] for row in found.spacing_table[:1] if row[0] == 0]
        if not values:
            raise AccessError(f"{path}: LAYER {found.name} has no SPACING and no SPACINGTABLE row for WIDTH 0")
        return nm(max(values), f"{path}: {found.name} spacing")

    li1, mcon, met1 = layer(PIN_LAYER, "ROUTING"), layer(CUT_LAYER, "CUT"), layer(ROUTE_LAYER, "ROUTING")

    # Find the one default li1-mcon-met1 via
    vias = [via for via in library.vias.values()
            if via.default and {name for name, _ in via.shapes} == {PIN_LAYER, CUT_LAYER, ROUTE_LAYER}]
    if len(vias) != 1:
        raise AccessError(f"{path}: {len(vias)} DEFAULT vias join {PIN_LAYER}, {CUT_LAYER} and {ROUTE_LAYER}, not one")
    shapes = {name: [] for name in (PIN_LAYER, CUT_LAYER, ROUTE_LAYER)}
    for name, rect in vias[0].shapes:
        shapes[name].append(tuple(nm(value, f"{path}: VIA {vias[0].name}") for value in rect))
    if mcon.spacing is None:
        raise AccessError(f"{path}: LAYER {CUT_LAYER} has no SPACING")
    return Technology(tracks(li1, "VERTICAL"), tracks(met1, "HORIZONTAL"), spacing(li1),
                      nm(mcon.spacing, f"{path}: {CUT_LAYER} SPACING"), spacing(met1),
                      shapes[PIN_LAYER], shapes[CUT_LAYER], shapes[ROUTE_LAYER], frozenset(library.layers))


# Geometry in integer nm
def moved(boxes, x, y):
    return [(x0 + x, y0 + y, x1 + x, y1 + y) for x0, y0, x1, y1 in boxes]


def overlaps(first, second):
    return min(first[2], second[2]) > max(first[0], second[0]) and min(first[3], second[3]) > max(first[1], second[1])


def closer(first, second, spacing):
    """True when two boxes lie less than spacing apart, measured Euclidean at corners; touching is 0."""
    dx = max(0, second[0] - first[2], first[0] - second[2])
    dy = max(0, second[1] - first[3], first[1] - second[3])
    return dx * dx + dy * dy < spacing * spacing


def region(boxes):
    result = db.Region()
    for x0, y0, x1, y1 in boxes:
        result.insert(db.Box(x0, y0, x1, y1))
    return result.merged()


def point_reason(tech, around, x, y):
    """Why the via centred at (x, y) is not free, or None when it is."""
    landing, cut, pad = (moved(boxes, x, y) for boxes in (tech.landing, tech.cut, tech.pad))
    if not (region(landing + cut) - around.own).is_empty():
        return "outside the pin"
    for box in landing:
        for blocker, label in around.li1_pins:
            if closer(box, blocker, tech.li1_spacing):
                return f"li1 within {um(tech.li1_spacing)} um of {label} {box_text(blocker)}"
        for blocker, label in around.li1_obs:
            if overlaps(box, blocker):
                return f"li1 over {label} {box_text(blocker)}"
    for box in cut:
        for blocker, label in around.mcon:
            if closer(box, blocker, tech.mcon_spacing):
                return f"mcon within {um(tech.mcon_spacing)} um of {label} {box_text(blocker)}"
    for box in pad:
        for blocker, label in around.met1:
            if closer(box, blocker, tech.met1_spacing):
                return f"met1 within {um(tech.met1_spacing)} um of {label} {box_text(blocker)}"
    return None


def points(tech, around, outline):
    """{(x, y): reason or None} of every track crossing over the pin's bounding box inside the cell outline."""
    bounds = around.own.bbox() & db.Box(*outline)
    if around.own.is_empty() or bounds.empty():
        return {}
    (column_offset, column_pitch), (row_offset, row_pitch) = tech.columns, tech.rows
    result = {}
    for column in range(-((column_offset - bounds.left) // column_pitch), (bounds.right - column_offset) // column_pitch + 1):
        for row in range(-((row_offset - bounds.bottom) // row_pitch), (bounds.top - row_offset) // row_pitch + 1):
            x, y = column_offset + column * column_pitch, row_offset + row * row_pitch
            result[(x, y)] = point_reason(tech, around, x, y)
    return result


# Pin surroundings from the abstract
def lef_surroundings(macro, pin):
    where = f"{macro.path}: {macro.name}"

    def boxes(shapes, wanted):
        return [tuple(nm(value, where) for value in rect) for layer, rect in shapes if layer == wanted]

    around = Surroundings(region(boxes(macro.pins[pin].shapes, PIN_LAYER)))
    around.li1_obs = [(box, "li1 OBS") for box in boxes(macro.obs, PIN_LAYER)]
    around.mcon = [(box, "mcon OBS") for box in boxes(macro.obs, CUT_LAYER)]
    around.met1 = [(box, "met1 OBS") for box in boxes(macro.obs, ROUTE_LAYER)]
    for other in macro.pins.values():
        if other.name != pin:
            around.li1_pins += [(box, f"li1 of {other.name}") for box in boxes(other.shapes, PIN_LAYER)]
            around.met1 += [(box, f"met1 of {other.name}") for box in boxes(other.shapes, ROUTE_LAYER)]
    return around


# Pin surroundings from the layout
def gds_boxes(found, where):
    boxes = []
    for polygon in found.decompose_trapezoids_to_region(0).each():
        if not polygon.is_box():
            raise AccessError(f"{where}: a shape at {polygon.bbox()} is not a rectangle, which the check cannot measure")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return boxes


def gds_surroundings(layout, cell, found, pin, where):
    layer, shapes = found[pin]
    own = {layer: shapes}
    drawn = {name: lef.region(layout, cell, layers.number(name)) - own.get(name, db.Region())
             for name in (PIN_LAYER, CUT_LAYER, ROUTE_LAYER)}
    around = Surroundings(own.get(PIN_LAYER, db.Region()))
    around.li1_obs = [(box, "drawn li1") for box in gds_boxes(drawn[PIN_LAYER], where)]
    around.mcon = [(box, "drawn mcon") for box in gds_boxes(drawn[CUT_LAYER], where)]
    around.met1 = [(box, "drawn met1") for box in gds_boxes(drawn[ROUTE_LAYER], where)]
    for other, (other_layer, other_shapes) in found.items():
        if other != pin and other_layer in (PIN_LAYER, ROUTE_LAYER):
            target = around.li1_pins if other_layer == PIN_LAYER else around.met1
            target += [(box, f"{other_layer} of {other}") for box in gds_boxes(other_shapes, where)]
    return around


@dataclass
class Count:
    """Points of one pin in both views, each with the reason it is blocked or None when it is free."""
    cell: str
    pin: str
    abstract: dict
    layout: dict

    @property
    def lef(self):
        return sum(reason is None for reason in self.abstract.values())

    @property
    def gds(self):
        return sum(reason is None for reason in self.layout.values())

    def misses(self, least):
        """One line for each way in which the pin fails."""
        lines = []
        name = f"{self.cell} {self.pin}"
        if self.lef < least:
            lines.append(f"{name}: LEF count {self.lef} is below the least count {least}")
        if self.gds < least:
            lines.append(f"{name}: GDS count {self.gds} is below the least count {least}")
        if self.lef < self.gds:
            lines.append(f"{name}: LEF count {self.lef} is below the GDS count {self.gds}")

        # Name every point on which the views differ. A point that the abstract offers but the drawn metal
        # blocks is a miss as well, because a router would place its via there.
        for point in sorted(set(self.abstract) | set(self.layout)):
            in_lef, in_gds = self.abstract.get(point, "outside the pin"), self.layout.get(point, "outside the pin")
            where = f"({um(point[0])}, {um(point[1])})"
            if in_lef is not None and in_gds is None:
                lines.append(f"{name}: the LEF loses {where}, which is free in the GDS: {in_lef}")
            if in_lef is None and in_gds is not None:
                lines.append(f"{name}: the LEF offers {where}, which the GDS blocks: {in_gds}")
        return lines


def count_cell(tech, macro, gds_path):
    """Count of every signal pin of one MACRO, from its abstract and from its GDS."""
    where = f"{gds_path}: {macro.name}"

    # Refuse layers that the technology LEF does not define, so that no misspelt OBS is passed over
    used = {layer for pin in macro.pins.values() for layer, _ in pin.shapes} | {layer for layer, _ in macro.obs}
    unknown = sorted(used - tech.names)
    if unknown:
        raise AccessError(f"{macro.path}: {macro.name} uses LAYER {', '.join(unknown)}, which the technology LEF lacks")
    if macro.size is None:
        raise AccessError(f"{macro.path}: {macro.name} has no SIZE")
    outline = (0, 0, nm(macro.size[0], where), nm(macro.size[1], where))
    try:
        layout, cell = lef.read_layout(gds_path, macro.name)
        if abs(layout.dbu - 0.001) > 1e-12:
            raise AccessError(f"{where}: database unit {layout.dbu} um is not 1 nm")
        found = lef.ports(layout, cell, macro.name)
    except lef.LefError as error:
        raise AccessError(str(error)) from None

    # Hold the layout's outline to the abstract's SIZE, so that both views count over one cell
    boundary = lef.region(layout, cell, layers.number("prBoundary")).bbox()
    if (boundary.left, boundary.bottom, boundary.right, boundary.top) != outline:
        raise AccessError(f"{where}: the prBoundary {box_text((boundary.left, boundary.bottom, boundary.right, boundary.top))} "
                          f"is not the LEF outline {box_text(outline)}")

    # Match the signal pins of both views
    abstract = sorted(pin.name for pin in macro.pins.values() if pin.signal)
    drawn = sorted(pin for pin in found if pin not in lef.SUPPLIES)
    for pin in abstract:
        if pin not in drawn:
            raise AccessError(f"{macro.path}: {macro.name} pin {pin} has no signal pin in {gds_path}")
    for pin in drawn:
        if pin not in abstract:
            raise AccessError(f"{gds_path}: {macro.name} pin {pin} is no signal pin of {macro.path}")
    return [Count(macro.name, pin, points(tech, lef_surroundings(macro, pin), outline),
                  points(tech, gds_surroundings(layout, cell, found, pin, where), outline)) for pin in abstract]


def run(tlef, gds, lefs):
    """Counts of every signal pin by cell, or an AccessError on the first input that cannot be read."""
    try:
        tech = technology(lefread.read(tlef))
        libraries = [lefread.read(path) for path in lefs]
    except lefread.LefReadError as error:
        raise AccessError(str(error)) from None

    # Refuse files with nothing to count and cells given twice
    macros = {}
    for library in libraries:
        if not library.macros and not library.sites:
            raise AccessError(f"{library.path}: holds no MACRO and no SITE")
        for name, macro in library.macros.items():
            if name in macros:
                raise AccessError(f"{library.path}: MACRO {name} is also in {macros[name].path}")
            macros[name] = macro
    if not macros:
        raise AccessError("the LEF files hold no MACRO, so there is nothing to count")
    counts = {name: count_cell(tech, macro, Path(gds) / f"{name}.gds") for name, macro in macros.items()}
    if not any(counts.values()):
        raise AccessError("the LEF files hold no signal pin, so there is nothing to count")
    return counts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Count the free met1 access points of every signal pin")
    parser.add_argument("--tlef", required=True, help="technology LEF")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("lefs", nargs="+", metavar="LEF", help="cell LEF files")
    args = parser.parse_args(argv)
    least = table.load().pins.access_min
    try:
        counts = run(args.tlef, args.gds, args.lefs)
    except AccessError as error:
        print(f"access: {error}", file=sys.stderr)
        return 2

    # Print the table
    print(f"{'cell':<24} {'pin':<8} {'LEF':>4} {'GDS':>4}")
    for name, cell_counts in counts.items():
        if not cell_counts:
            print(f"{name:<24} {'-':<8} {'-':>4} {'-':>4}  no signal pins")
        for count in cell_counts:
            print(f"{name:<24} {count.pin:<8} {count.lef:>4} {count.gds:>4}")

    # Print the misses, then the verdict
    missed = []
    for name, cell_counts in counts.items():
        lines = [line for count in cell_counts for line in count.misses(least)]
        for line in lines:
            print(f"miss {line}")
        if lines:
            missed.append(name)
    pins = [count for cell_counts in counts.values() for count in cell_counts]
    lowest = f"least count {min(count.lef for count in pins)} in the LEF and {min(count.gds for count in pins)} in the GDS"
    if missed:
        print(f"access: {len(missed)} of {plural(len(counts), 'cell')} miss ({', '.join(missed)}), {lowest}, "
              f"at least {least} needed")
        return 1
    print(f"access: {plural(len(pins), 'signal pin')} in {plural(len(counts), 'cell')} pass, {lowest}, "
          f"at least {least} needed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
