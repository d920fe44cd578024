"""Row cell layout tests."""

import gdstk
import pytest

from ecrow import cells, gds, layers
from ecrow import rules as table
from ecrow.rules import nm

RULES = table.load()
HEIGHT = nm(RULES.site.height)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    out = {}
    for name in cells.NAMES:
        path = gds.write(cells.layout(name), folder / f"{name}.gds", name)
        out[name] = gdstk.read_gds(str(path)).top_level()[0]
        print(f"drew {name}")
    return out


def boxes(cell, name, purpose="drawing"):
    number = layers.number(name, purpose)
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == number:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))
    return found


@pytest.mark.parametrize("name", cells.NAMES)
def test_width_is_whole_sites(drawn, name):
    (x0, y0, x1, y1), = boxes(drawn[name], "prBoundary")
    assert (x0, y0, y1) == (0, 0, HEIGHT)
    assert table.sites(RULES, (x1 - x0) / 1000) == cells.module(name).SITES


@pytest.mark.parametrize("name", ["ecrow__inv_1", "ecrow__fill_1", "ecrow__fill_2"])
def test_nothing_outside_the_outline(drawn, name):
    (_, _, width, _), = boxes(drawn[name], "prBoundary")
    (bx0, by0), (bx1, by1) = drawn[name].bounding_box()
    assert round(bx0 * 1000) >= 0 and round(by0 * 1000) >= 0
    assert round(bx1 * 1000) <= width and round(by1 * 1000) <= HEIGHT


@pytest.mark.parametrize("name", cells.NAMES)
def test_rails_are_labelled_pins(drawn, name):
    labels = {(label.text, label.layer, label.texttype) for label in drawn[name].labels}
    for net in ("VGND", "VPWR"):
        assert (net, *layers.number("met1", "label")) in labels
    assert len(boxes(drawn[name], "met1", "pin")) == 2


def test_inverter_pins_on_distinct_tracks(drawn):
    pins = boxes(drawn["ecrow__inv_1"], "li1", "pin")
    centres = sorted((x0 + x1) // 2 for x0, _, x1, _ in pins)
    pitch, offset = nm(RULES.tracks.li1.pitch), nm(RULES.tracks.li1.offset)
    assert all((centre - offset) % pitch == 0 for centre in centres)
    assert all(b - a >= nm(RULES.pins.min_pitch) for a, b in zip(centres, centres[1:]))
    assert all(x1 - x0 >= nm(RULES.pins.min_width) for x0, _, x1, _ in pins)
    print(f"inv_1 pins at x = {centres} nm")


def test_inverter_devices_in_their_bands(drawn):
    cell = drawn["ecrow__inv_1"]
    nwell = nm(RULES.wells.nwell_bottom)
    for x0, y0, x1, y1 in boxes(cell, "diff"):
        if y1 <= nwell:
            assert nm(RULES.bands.ndiff_bottom) <= y0 and y1 <= nm(RULES.bands.ndiff_top)
        else:
            assert nm(RULES.bands.pdiff_bottom) <= y0 and y1 <= nm(RULES.bands.pdiff_top)


def test_fill_has_no_device(drawn):
    for name in ("ecrow__fill_1", "ecrow__fill_2"):
        assert not boxes(drawn[name], "diff") and not boxes(drawn[name], "poly")
        assert boxes(drawn[name], "hvntm") and boxes(drawn[name], "nwell") and boxes(drawn[name], "hvi")


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError):
        cells.layout("ecrow__nand9_1")
