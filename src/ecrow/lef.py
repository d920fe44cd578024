"""LEF abstract writer."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ecrow import cells, layers, output
from ecrow import rules as table

# Pin layers by use
SIGNAL_LAYER = "li1"
SUPPLY_LAYER = "met1"
SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND"}
OBS_LAYERS = ["li1", "mcon", "met1"]

# Classes that the LEF reference allows for a core cell. OpenROAD drops a
# whole LEF file over any other token, so nothing else is written.
CLASSES = ("CORE", "CORE FEEDTHRU", "CORE TIEHIGH", "CORE TIELOW", "CORE SPACER", "CORE ANTENNACELL",
           "CORE WELLTAP")


class LefError(Exception):
    """A layout that cannot be written as a LEF abstract."""


def _um(value, dbu):
    return f"{value * dbu:.3f}"


def _rects(region, dbu, indent):
    lines = []
    for polygon in region.decompose_trapezoids_to_region(0).each():
        box = polygon.bbox()
        if polygon.is_box():
            lines.append(f"{indent}RECT {_um(box.left, dbu)} {_um(box.bottom, dbu)} {_um(box.right, dbu)} {_um(box.top, dbu)} ;")
        else:
            points = " ".join(f"{_um(p.x, dbu)} {_um(p.y, dbu)}" for p in polygon.each_point_hull())
            lines.append(f"{indent}POLYGON {points} ;")
    return lines


def read_layout(gds, name):
    if not Path(gds).is_file():
        raise LefError(f"{name}: no GDS file at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LefError(f"{name}: cannot read {gds}: {error}") from None
    if not layout.has_cell(name):
        raise LefError(f"{name}: {gds} has no cell {name}")
    return layout, layout.cell(name)


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def labels(layout, cell):
    """(GDS layer, text) of every label in the cell and below it."""
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = cell.begin_shapes_rec(index)
        shapes.shape_flags = db.Shapes.STexts
        while not shapes.at_end():
            yield (info.layer, info.datatype), shapes.shape().text.transformed(shapes.trans())
            shapes.next()


def ports(layout, cell, name):
    """{pin name: (layer name, region of its pin shapes)} from the labels."""
    known = {layers.number(layer, "label"): layer for layer in (SIGNAL_LAYER, SUPPLY_LAYER)}
    pin_shapes = {layer: region(layout, cell, layers.number(layer, "pin")) for layer in known.values()}
    found = {}
    for (number, datatype), text in labels(layout, cell):
        pin = text.string
        layer = known.get((number, datatype))
        if layer is None:
            raise LefError(f"{name}: port {pin} is labelled on {number}/{datatype}, which is no pin layer")
        wanted = SUPPLY_LAYER if pin in SUPPLIES else SIGNAL_LAYER
        if layer != wanted:
            raise LefError(f"{name}: port {pin} is labelled on {layer}, but its pins belong on {wanted}")
        point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
        under = pin_shapes[layer].interacting(db.Region(point))
        if under.is_empty():
            raise LefError(f"{name}: port {pin} has no {layer} pin shape under its label")
        previous = found.get(pin, (layer, db.Region()))[1]
        found[pin] = (layer, (previous + under).merged())
    if not found:
        raise LefError(f"{name}: the layout has no labelled port")

    # Refuse pin shapes that no label names
    for layer, shapes in pin_shapes.items():
        named = db.Region()
        for pin_layer, pins in found.values():
            if pin_layer == layer:
                named += pins
        stray = shapes - named
        if not stray.is_empty():
            box = stray.bbox()
            raise LefError(f"{name}: a {layer} pin shape at ({_um(box.left, layout.dbu)}, "
                           f"{_um(box.bottom, layout.dbu)}) has no label")
    return found


def antenna(layout, cell, found):
    """{pin: (gate area, diffusion area)} of every signal pin's net, in dbu squared."""
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))

    def make(layer, purpose="drawing"):
        return nets.make_layer(layout.layer(*layers.number(layer, purpose)), f"{layer}.{purpose}")

    li1, li1_pin, mcon, met1, met1_pin = make("li1"), make("li1", "pin"), make("mcon"), make("met1"), make("met1", "pin")
    licon, poly, diff = make("licon1"), make("poly"), make("diff")

    # Split the diffusion at the gates into source and drain pieces
    source_drain = diff - poly
    nets.register(source_drain, "source_drain")

    # Connect li1 down to poly and diffusion and up to met1
    for conductor in (li1, li1_pin, mcon, met1, met1_pin, licon, poly, source_drain):
        nets.connect(conductor)
    for lower, upper in ((li1, li1_pin), (met1, met1_pin), (licon, li1), (poly, licon), (source_drain, licon),
                         (li1, mcon), (mcon, met1)):
        nets.connect(lower, upper)
    nets.extract_netlist()
    circuit = nets.netlist().circuit_by_name(cell.name)
    if circuit is None:
        raise LefError(f"{cell.name}: no netlist was extracted for antenna areas")

    # Gate and diffusion area of the nets under each signal pin
    gates = region(layout, cell, layers.number("diff")) & region(layout, cell, layers.number("poly"))
    areas = {}
    for pin, (_, shapes) in found.items():
        if pin in SUPPLIES:
            continue
        gate, diffusion = db.Region(), db.Region()
        for net in circuit.each_net():
            if nets.shapes_of_net(net, li1_pin, True).interacting(shapes).is_empty():
                continue
            gate += nets.shapes_of_net(net, poly, True) & gates
            diffusion += nets.shapes_of_net(net, source_drain, True)
        areas[pin] = (gate.merged().area(), diffusion.merged().area())
    return areas


def macro(gds, name, cell_class, directions):
    """The LEF text of one cell."""
    rules = table.load()
    if cell_class not in CLASSES:
        raise LefError(f"{name}: CLASS {cell_class} is not one that the LEF reference allows ({', '.join(CLASSES)})")
    layout, cell = read_layout(gds, name)
    dbu = layout.dbu

    # Outline: one rectangle of whole sites from the origin
    boundary = region(layout, cell, layers.number("prBoundary"))
    if boundary.is_empty():
        raise LefError(f"{name}: the layout has no prBoundary")
    if not boundary.is_box():
        raise LefError(f"{name}: the prBoundary is not one rectangle")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{name}: the prBoundary does not start at the origin")
    site_width, site_height = round(rules.site.width / dbu), round(rules.site.height / dbu)
    if outline.width() % site_width or outline.height() != site_height:
        raise LefError(f"{name}: the prBoundary, {_um(outline.width(), dbu)} by {_um(outline.height(), dbu)}, "
                       f"is not whole {rules.site.name} sites")

    # Ports against the cell source
    found = ports(layout, cell, name)
    missing = (set(directions) | set(SUPPLIES)) - set(found)
    if missing:
        raise LefError(f"{name}: no labelled shape for {', '.join(sorted(missing))}")
    extra = set(found) - set(directions) - set(SUPPLIES)
    if extra:
        raise LefError(f"{name}: the cell source gives no direction for {', '.join(sorted(extra))}")

    # Antenna areas. An unconnected input or output is refused rather than written as zero.
    areas = antenna(layout, cell, found)
    for pin, direction in directions.items():
        gate, diffusion = areas[pin]
        if direction == "INPUT" and not gate:
            raise LefError(f"{name}: input {pin} reaches no gate, so it has no antenna gate area")
        if direction == "OUTPUT" and not diffusion:
            raise LefError(f"{name}: output {pin} reaches no diffusion, so it has no antenna diffusion area")

    lines = [f"MACRO {name}", f"  CLASS {cell_class} ;", f"  FOREIGN {name} 0.000 0.000 ;", "  ORIGIN 0.000 0.000 ;",
             f"  SIZE {_um(outline.width(), dbu)} BY {_um(outline.height(), dbu)} ;", "  SYMMETRY X Y ;",
             f"  SITE {rules.site.name} ;"]

    # Pins, signals first
    order = sorted(found, key=lambda pin: (pin in SUPPLIES, pin))
    for pin in order:
        layer, shapes = found[pin]
        if pin in SUPPLIES:
            direction, use = "INOUT", SUPPLIES[pin]
        else:
            direction, use = directions[pin], "SIGNAL"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if direction == "INPUT":
            lines.append(f"    ANTENNAGATEAREA {areas[pin][0] * dbu * dbu:.4f} ;")
        if direction == "OUTPUT":
            lines.append(f"    ANTENNADIFFAREA {areas[pin][1] * dbu * dbu:.4f} ;")
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {layer} ;"] + _rects(shapes, dbu, "        ") + ["    END", f"  END {pin}"]

    # Obstructions: all other drawn metal
    obs = []
    for layer in OBS_LAYERS:
        drawn = region(layout, cell, layers.number(layer))
        for pin_layer, shapes in found.values():
            if pin_layer == layer:
                drawn -= shapes
        if not drawn.is_empty():
            obs += [f"    LAYER {layer} ;"] + _rects(drawn, dbu, "      ")
    if obs:
        lines += ["  OBS"] + obs + ["  END"]
    lines.append(f"END {name}")
    return "\n".join(lines) + "\n"


def header(source):
    return "\n".join([
        f"# Generated by python -m ecrow.lef (make cells) from {source}; do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
    ]) + "\n"


def site_text():
    rules = table.load()
    site = rules.site
    return header("src/ecrow/rules.toml") + "\n".join([
        f"SITE {site.name}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {site.width:.3f} BY {site.height:.3f} ;",
        f"END {site.name}",
        "",
        "END LIBRARY",
    ]) + "\n"


def write(name, gds, out, cell_class=None, directions=None):
    """Write out/NAME.lef from the GDS, or remove it when the layout is refused.

    The class and pin directions come from the cell source unless given.
    """
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.lef"

    # Remove the old abstract first so that a refused cell leaves none behind
    path.unlink(missing_ok=True)
    if cell_class is None or directions is None:
        try:
            module = cells.module(name)
        except KeyError as error:
            raise LefError(f"{name}: {error.args[0]}") from None
        cell_class = module.CLASS if cell_class is None else cell_class
        directions = module.PINS if directions is None else directions
    text = header(f"build/gds/{name}.gds") + macro(gds, name, cell_class, directions) + "\nEND LIBRARY\n"
    output.replace(path, text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstracts of the row cells from their GDS")
    parser.add_argument("--gds", default="build/gds", help="folder of NAME.gds")
    parser.add_argument("--out", default="build/lef", help="folder for NAME.lef")
    parser.add_argument("names", nargs="*", help="cells (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    output.replace(out / "ecrow_site.lef", site_text())
    failed = 0
    for name in args.names or cells.NAMES:
        try:
            print(f"{name}: {write(name, Path(args.gds) / f'{name}.gds', out)}")
        except LefError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    if failed:
        print(f"error: {failed} cell(s) refused, no LEF written for them", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
