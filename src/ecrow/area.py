"""Outline area check."""

import argparse
import math
import sys
import tomllib
from pathlib import Path

import gdstk

from ecrow import layers


class AreaError(Exception):
    """An area row or a layout that cannot be read."""


def area_rows(path):
    """The area rows of a limits file, as {cell: (row name, least, greatest)}."""
    path = Path(path)
    try:
        table = tomllib.loads(path.read_text(encoding="utf-8"))
    except OSError as error:
        raise AreaError(f"{path}: cannot read the limits ({error.strerror})") from None
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise AreaError(f"{path}: not a TOML limits file ({error})") from None
    specs = table.get("spec")
    if not isinstance(specs, list):
        raise AreaError(f"{path}: no [[spec]] rows")
    rows = {}
    for spec in specs:
        figure = spec.get("figure", "") if isinstance(spec, dict) else ""
        if not isinstance(figure, str) or not figure.endswith(".area_um2"):
            continue
        cell = figure.removesuffix(".area_um2")
        bounds = []
        for key in ("min", "max"):
            value = spec.get(key)
            if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))
                                      or not math.isfinite(value)):
                raise AreaError(f"{path}: row {spec.get('name', cell)} has {key} = {value!r}, not a number")
            bounds.append(value)
        if bounds == [None, None]:
            raise AreaError(f"{path}: row {spec.get('name', cell)} has no bound")
        if cell in rows:
            raise AreaError(f"{path}: two area rows for {cell}")
        rows[cell] = (spec.get("name", cell), *bounds)
    return rows


def outline(path, cell):
    """Width and height in um of the one prBoundary rectangle of a cell's GDS."""
    path = Path(path)
    if not path.is_file():
        raise AreaError(f"{path}: no layout of {cell}")
    try:
        library = gdstk.read_gds(str(path))
    except Exception as error:
        raise AreaError(f"{path}: not a GDS file ({error})") from None
    found = [c for c in library.cells if c.name == cell]
    if not found:
        raise AreaError(f"{path}: no cell {cell}")
    boundary = [p for p in found[0].polygons if (p.layer, p.datatype) == layers.number("prBoundary")]
    if len(boundary) != 1:
        raise AreaError(f"{path}: {cell} has {len(boundary)} prBoundary shapes, not one")
    points = boundary[0].points
    (x0, y0), (x1, y1) = boundary[0].bounding_box()
    if len(points) != 4 or not math.isclose(boundary[0].area(), (x1 - x0) * (y1 - y0), rel_tol=1e-9):
        raise AreaError(f"{path}: the prBoundary of {cell} is not a rectangle")
    return round(x1 - x0, 6), round(y1 - y0, 6)


def judge(cell, rows, gds):
    """One line on a cell's outline area against its row, and whether it holds."""
    if cell not in rows:
        raise AreaError(f"{cell}: no area row in the limits")
    name, least, greatest = rows[cell]
    width, height = outline(Path(gds) / f"{cell}.gds", cell)
    area = round(width * height, 6)
    holds = (least is None or area >= least - 1e-9) and (greatest is None or area <= greatest + 1e-9)
    limit = " and ".join(text for text in (least is not None and f"at least {least:g}",
                                            greatest is not None and f"at most {greatest:g}") if text)
    return f"{cell}: outline {width:g} by {height:g} um, {area:g} um2, {name} {limit}: {'pass' if holds else 'FAIL'}", holds


def main(argv=None):
    parser = argparse.ArgumentParser(description="Hold each cell's outline area to its area row")
    parser.add_argument("--limits", required=True, help="limits file with the [[spec]] area rows")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds")
    parser.add_argument("cells", nargs="+", help="cells to judge")
    args = parser.parse_args(argv)
    try:
        rows = area_rows(args.limits)
        results = [judge(cell, rows, args.gds) for cell in args.cells]
    except AreaError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    for line, _ in results:
        print(line)
    failed = [line for line, holds in results if not holds]
    print(f"area: {len(results) - len(failed)} of {len(results)} cells hold their area rows")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
