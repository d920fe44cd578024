"""laygo2 technology of ecrow."""

import numpy as np
from laygo2.object.database import GridLibrary, TemplateLibrary
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from ecrow import devices
from ecrow import rules as table
from ecrow.rules import nm


def _mcon_shapes():
    """An mcon centred on (0, 0) with its li1 landing and met1 pad."""
    draw = table.load().draw
    half = nm(draw.mcon) // 2
    end, side = nm(draw.met1_mcon_end), nm(draw.met1_mcon_side)
    return [
        ("li1", -half, -half, half, half),
        ("mcon", -half, -half, half, half),
        ("met1", -half - end, -half - side, half + end, half + side),
    ]


def mcon_template():
    """The li1 to met1 via as a laygo2 template."""
    def bbox(params):
        boxes = _mcon_shapes()
        return np.array([[min(b[1] for b in boxes), min(b[2] for b in boxes)], [max(b[3] for b in boxes), max(b[4] for b in boxes)]])

    def pins(params):
        return {}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None, netmap=None):
        elements = {f"{layer}_{index}": Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"])
                    for index, (layer, x0, y0, x1, y1) in enumerate(_mcon_shapes())}
        return VirtualInstance(name=name, libname="ecrow", cellname="via_mcon", xy=np.array([0, 0]),
                               native_elements=elements, shape=shape, pitch=pitch, unit_size=[0, 0],
                               pins={}, transform=transform, params=params)

    return UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate, name="via_mcon")


def load_templates():
    """The template library: every device and the mcon via."""
    library = TemplateLibrary(name="ecrow_templates")
    for name, template in devices.templates().items():
        library.append(template)
    library.append(mcon_template())
    return library


def load_grids():
    """The grid library: the row placement grid and the li1 pin and met1 routing grid."""
    rules = table.load()
    site, li1, met1 = rules.site, rules.tracks.li1, rules.tracks.met1
    library = GridLibrary(name="ecrow_grids")

    # Place on whole sites and rows
    library.append(PlacementGrid(
        name="placement_row",
        vgrid=OneDimGrid(name="site_x", scope=[0, nm(site.width)], elements=[0]),
        hgrid=OneDimGrid(name="site_y", scope=[0, nm(site.height)], elements=[0])))

    # Place devices on half the met2 and met1 pitches
    prim = rules.primitives
    library.append(PlacementGrid(
        name="placement_device",
        vgrid=OneDimGrid(name="device_x", scope=[0, nm(prim.grid_x)], elements=[0]),
        hgrid=OneDimGrid(name="device_y", scope=[0, nm(prim.grid_y)], elements=[0])))

    # Route li1 pins up and met1 across
    via = mcon_template()
    library.append(RoutingGrid(
        name="routing_li1_met1",
        vgrid=OneDimGrid(name="li1_x", scope=[0, nm(li1.pitch)], elements=[nm(li1.offset)]),
        hgrid=OneDimGrid(name="met1_y", scope=[0, nm(met1.pitch)], elements=[nm(met1.offset)]),
        vwidth=CircularMapping([nm(rules.pins.min_width)]),
        hwidth=CircularMapping([nm(met1.width)]),
        vextension=CircularMapping([nm(rules.draw.mcon) // 2]),
        hextension=CircularMapping([nm(rules.draw.mcon) // 2 + nm(rules.draw.met1_mcon_end)]),
        vlayer=CircularMapping([["li1", "drawing"]], dtype=object),
        hlayer=CircularMapping([["met1", "drawing"]], dtype=object),
        pin_vlayer=CircularMapping([["li1", "pin"]], dtype=object),
        pin_hlayer=CircularMapping([["met1", "pin"]], dtype=object),
        viamap=CircularMappingArray(elements=[[via]], dtype=object),
        xcolor=CircularMapping([None], dtype=object),
        ycolor=CircularMapping([None], dtype=object),
        primary_grid="horizontal"))
    return library
