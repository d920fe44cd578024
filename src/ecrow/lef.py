"""LEF abstract writer."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from ecrow import cells, layers
from ecrow import rules as table

# Layers that a pin may sit on, with their pin and label purposes
PIN_LAYERS = {
    "li1": (layers.number("li1"), layers.number("li1", "pin"), layers.number("li1", "label")),
    "met1": (layers.number("met1"), layers.number("met1", "pin"), layers.number("met1", "label")),
}
OBS_LAYERS = ["li1", "mcon", "met1"]
CLASSES = {"CORE", "CORE WELLTAP", "CORE SPACER", "CORE TIEHIGH", "CORE TIELOW", "CORE FEEDTHRU",
           "CORE ANTENNACELL"}
SUPPLIES = {"VPWR": "POWER", "VGND": "GROUND"}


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


def ports(layout, cell, name):
    """{pin name: (layer name, region of its pin shapes)} from the labels."""
    found = {}
    known = {number[2]: layer for layer, number in PIN_LAYERS.items()}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            if not shape.is_text():
                continue
            text = shape.text
            layer = known.get((info.layer, info.datatype))
            if layer is None:
                raise LefError(f"{name}: port {text.string} is labelled on {info.layer}/{info.datatype}, which is no pin layer")
            pins = region(layout, cell, PIN_LAYERS[layer][1])
            point = db.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
            under = pins.interacting(db.Region(point))
            if under.is_empty():
                raise LefError(f"{name}: port {text.string} has no {layer} pin shape under its label")
            if text.string in found and found[text.string][0] != layer:
                raise LefError(f"{name}: port {text.string} is labelled on both {found[text.string][0]} and {layer}")
            previous = found.get(text.string, (layer, db.Region()))[1]
            found[text.string] = (layer, (previous + under).merged())
    if not found:
        raise LefError(f"{name}: the layout has no labelled port")
    return found


def macro(gds, name, cell_class, directions):
    """The LEF text of one cell."""
    rules = table.load()
    if cell_class not in CLASSES:
        raise LefError(f"{name}: CLASS {cell_class} is not one that the LEF reference allows")
    layout, cell = read_layout(gds, name)
    dbu = layout.dbu
    boundary = region(layout, cell, layers.number("prBoundary"))
    if boundary.is_empty():
        raise LefError(f"{name}: the layout has no prBoundary")
    outline = boundary.bbox()
    if outline.left != 0 or outline.bottom != 0:
        raise LefError(f"{name}: the prBoundary does not start at the origin")
    found = ports(layout, cell, name)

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
            if pin not in directions:
                raise LefError(f"{name}: pin {pin} has no direction in the cell source")
            direction, use = directions[pin], "SIGNAL"
        lines += [f"  PIN {pin}", f"    DIRECTION {direction} ;", f"    USE {use} ;"]
        if use != "SIGNAL":
            lines.append("    SHAPE ABUTMENT ;")
        lines += ["    PORT", f"      LAYER {layer} ;"] + _rects(shapes, dbu, "        ") + ["    END", f"  END {pin}"]
    missing = set(directions) - set(found)
    if missing:
        raise LefError(f"{name}: pins {', '.join(sorted(missing))} have no labelled shape")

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
        f"# Generated by ecrow.lef from {source}; do not edit.",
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


def write(name, gds, out):
    """Write out/NAME.lef from the GDS, or nothing at all when the layout is refused."""
    module = cells.module(name)
    text = header(f"build/gds/{name}.gds") + macro(gds, name, module.CLASS, module.PINS) + "\nEND LIBRARY\n"
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{name}.lef"
    path.write_text(text)
    return path


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the LEF abstracts of the row cells from their GDS")
    parser.add_argument("--gds", default="build/gds", help="folder of NAME.gds")
    parser.add_argument("--out", default="build/lef", help="folder for NAME.lef")
    parser.add_argument("names", nargs="*", help="cells (default: all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "ecrow_site.lef").write_text(site_text())
    failed = 0
    for name in args.names or cells.NAMES:
        try:
            print(f"{name}: {write(name, Path(args.gds) / f'{name}.gds', out)}")
        except LefError as error:
            print(f"error: {error}", file=sys.stderr)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
