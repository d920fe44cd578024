"""ecrow__fill_2 layout."""

from ecrow import row

NAME = "ecrow__fill_2"
SITES = 2
CLASS = "CORE SPACER"
PINS = {}


def layout():
    return row.design(NAME, row.frame(SITES))
