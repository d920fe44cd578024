"""GDS writer for laygo2 designs."""

from pathlib import Path

import gdstk
import numpy as np
from laygo2.object.physical import Pin, Rect, Text, VirtualInstance
from laygo2.util import transform as tf

from ecrow import layers

UNIT = 1e-6
PRECISION = 1e-9
NM = 1e-3


def _box(xy, origin, transform):
    corners = origin + np.dot(np.asarray(xy), tf.Mt(transform).T)
    low, high = corners.min(axis=0), corners.max(axis=0)
    return (low[0] * NM, low[1] * NM), (high[0] * NM, high[1] * NM)


def _rect(cell, layer, purpose, xy, origin=np.array([0, 0]), transform="R0"):
    number, datatype = layers.number(layer, purpose)
    low, high = _box(xy, origin, transform)
    cell.add(gdstk.rectangle(low, high, layer=number, datatype=datatype))


def cell_of(design, name=None):
    """A gdstk cell holding every shape of a design, device instances flattened."""
    cell = gdstk.Cell(name or design.name)
    for element in design.elements.values():
        if isinstance(element, VirtualInstance):
            origin = np.asarray(element.xy)
            for native in element.native_elements.values():
                if isinstance(native, Rect):
                    _rect(cell, native.layer[0], native.layer[1], native.xy, origin, element.transform)
        elif isinstance(element, Pin):
            _rect(cell, element.layer[0], "pin", element.xy)
        elif isinstance(element, Rect):
            _rect(cell, element.layer[0], element.layer[1], element.xy)
        elif isinstance(element, Text):
            number, datatype = layers.number(element.layer[0], "label")
            x, y = np.asarray(element.xy) * NM
            cell.add(gdstk.Label(element.text, (x, y), layer=number, texttype=datatype))
        else:
            raise TypeError(f"{design.name}: no GDS form for {type(element).__name__}")
    return cell


def write(design, path, name=None):
    """Write one design as the top cell of a GDS file."""
    library = gdstk.Library("ecrow", unit=UNIT, precision=PRECISION)
    library.add(cell_of(design, name))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(path))
    return Path(path)
