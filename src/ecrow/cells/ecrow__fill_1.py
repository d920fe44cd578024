"""ecrow__fill_1 layout."""

from ecrow import row

NAME = "ecrow__fill_1"
SITES = 1
CLASS = "CORE SPACER"
PINS = {}


def layout():
    return row.design(NAME, row.frame(SITES))
