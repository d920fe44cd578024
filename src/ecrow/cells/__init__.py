"""Row cells."""

import importlib

NAMES = ["ecrow__inv_1", "ecrow__conb_1", "ecrow__tap_1", "ecrow__fill_1", "ecrow__fill_2"]


def unknown(names):
    """A one-line message naming the names that are no row cell, or None."""
    missing = [name for name in names if name not in NAMES]
    if missing:
        return f"no cell named {', '.join(missing)}; the cells are {', '.join(NAMES)}"
    return None


def module(name):
    """The layout source of a cell."""
    if name not in NAMES:
        raise KeyError(f"no row cell named {name}")
    return importlib.import_module(f"ecrow.cells.{name}")


def layout(name):
    """The laygo2 design of a cell."""
    return module(name).layout()
