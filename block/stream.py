"""Block GDS streamer."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from ecrow import layers
from ecrow.rules import ROUTING_LAYERS, VIAS

# DEF purposes written on a layer's drawing datatype
# The cells come from their GDS, so no LEF geometry is mapped.
WIRING = "NET,SPNET,VIA,PIN"


def map_text():
    """KLayout's LEF/DEF layer map for the kit's GDS numbers."""
    lines = []
    for name in ROUTING_LAYERS + VIAS:
        layer, datatype = layers.number(name)
        lines.append(f"{name} {WIRING} {layer} {datatype}")
        if name in ROUTING_LAYERS:
            label_layer, label_type = layers.number(name, "label")
            lines.append(f"NAME {name}/PIN {label_layer} {label_type}")
    boundary = layers.number("prBoundary")
    lines.append(f"DIEAREA ALL {boundary[0]} {boundary[1]}")
    return "\n".join(lines) + "\n"


def stream(def_path, lefs, gds_files, out, work):
    """Read the DEF over the LEFs, take every cell from its GDS, and write the block's GDS."""
    for path in [def_path, *lefs, *gds_files]:
        if not Path(path).is_file():
            raise OSError(f"no file at {path}")
    work.mkdir(parents=True, exist_ok=True)
    layer_map = work / "stream.map"
    layer_map.write_text(map_text())

    # Read the DEF, with the macros from their GDS
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.map_file = str(layer_map.resolve())
    config.lef_files = [str(Path(path).resolve()) for path in lefs]
    config.read_lef_with_def = False
    config.macro_resolution_mode = 2
    config.macro_layout_files = [str(Path(path).resolve()) for path in gds_files]
    config.produce_cell_outlines = False
    config.produce_placement_blockages = False
    config.produce_regions = False
    layout = db.Layout()
    layout.read(str(def_path), options)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise OSError(f"{def_path}: {len(tops)} top cells after reading, not one")

    # Refuse layers that no map entry named
    known = {(info.layer, info.datatype) for info in (layout.get_info(index) for index in layout.layer_indexes())
             if info.layer >= 0}
    unnamed = [layout.get_info(index).to_s() for index in layout.layer_indexes() if layout.get_info(index).layer < 0
               and not layout.cell(tops[0].cell_index()).begin_shapes_rec(index).at_end()]
    if unnamed:
        raise OSError(f"{def_path}: shapes on layers that the map does not name: {', '.join(unnamed)}")
    if not known:
        raise OSError(f"{def_path}: no shape was read")

    # Write beside the target, read back, then rename
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    partial = out.with_name(f".{out.name}.partial")
    save = db.SaveLayoutOptions()
    save.format = "GDS2"
    layout.write(str(partial), save)
    check = db.Layout()
    check.read(str(partial))
    if not check.has_cell(tops[0].name) or check.cell(tops[0].name).bbox() != tops[0].bbox():
        partial.unlink()
        raise OSError(f"{out}: the written GDS does not read back equal")
    os.replace(partial, out)
    return out, tops[0].name, len(list(tops[0].each_inst()))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Stream the routed block's GDS from its DEF and the cells' GDS")
    parser.add_argument("--def", dest="def_path", required=True, help="routed DEF")
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF, then the cell LEFs")
    parser.add_argument("--gds", nargs="+", required=True, help="GDS of every cell the block uses")
    parser.add_argument("--out", required=True, help="GDS to write")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.unlink(missing_ok=True)
    try:
        path, top, count = stream(args.def_path, args.lef, args.gds, out, out.parent / "stream")
    except (OSError, RuntimeError) as error:
        print(f"stream: {error}", file=sys.stderr)
        out.with_name(f".{out.name}.partial").unlink(missing_ok=True)
        return 1
    print(f"stream: {path}, top cell {top} with {count} instances")
    return 0


if __name__ == "__main__":
    sys.exit(main())
