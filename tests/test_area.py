"""Outline area check tests."""

from pathlib import Path

import gdstk
import pytest

from ecrow import area, cells, gds, layers
from ecrow.area import AreaError

ROOT = Path(__file__).parents[1]
LIMITS = ROOT / "signoff" / "ecrow.limits.toml"
CASES = Path(__file__).parent / "cases" / "area"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in ("ecrow__inv_1", "ecrow__conb_1", "ecrow__dlxtp_1"):
        gds.write(cells.layout(name), folder / f"{name}.gds", name)
        print(f"drew {name}")
    return folder


def limits_with(tmp_path, cell, bound, value):
    path = tmp_path / "limits.toml"
    path.write_text(f'[[spec]]\nname = "row"\nfigure = "{cell}.area_um2"\n{bound} = {value}\n')
    return path


# The library's own cells against the locked rows
def test_cells_hold_their_rows_on_the_outline(drawn, capsys):
    assert area.main(["--limits", str(LIMITS), "--gds", str(drawn), "ecrow__inv_1", "ecrow__conb_1",
                      "ecrow__dlxtp_1"]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "ecrow__inv_1: outline 1.44 by 4.07 um, 5.8608 um2, inv_1_area at most 5.8608: pass" in out
    assert "ecrow__dlxtp_1: outline 8.16 by 4.07 um, 33.2112 um2, dlxtp_1_area at most 33.2112: pass" in out

    # The wells past VPWR make the bounding box taller than the outline
    top, = gdstk.read_gds(str(drawn / "ecrow__inv_1.gds")).top_level()
    (_, y0), (_, y1) = top.bounding_box()
    print(f"inv_1 bounding box {y1 - y0:.3f} um tall")
    assert round(y1 - y0, 3) == 4.17


# Bounds just inside and just past
@pytest.mark.parametrize("bound, value, holds", [
    ("max", 5.8608, True), ("max", 5.8607, False), ("min", 5.8608, True), ("min", 5.8609, False),
])
def test_bound_at_its_limit(drawn, tmp_path, bound, value, holds):
    rows = area.area_rows(limits_with(tmp_path, "ecrow__inv_1", bound, value))
    line, result = area.judge("ecrow__inv_1", rows, drawn)
    print(line)
    assert result == holds


def test_failing_cell_fails_the_command(drawn, tmp_path, capsys):
    path = limits_with(tmp_path, "ecrow__inv_1", "max", 5.8607)
    assert area.main(["--limits", str(path), "--gds", str(drawn), "ecrow__inv_1"]) == 1
    assert "FAIL" in capsys.readouterr().out


# Unreadable limits
@pytest.mark.parametrize("name, message", [
    ("garbled", "not a TOML limits file"), ("no_bound", "has no bound"), ("text_bound", "not a number"),
    ("twice", "two area rows"),
])
def test_bad_limits_fail(name, message):
    with pytest.raises(AreaError, match=message):
        area.area_rows(CASES / f"{name}.toml")


def test_missing_limits_fail(tmp_path):
    with pytest.raises(AreaError, match="cannot read the limits"):
        area.area_rows(tmp_path / "none.toml")


def test_limits_without_rows_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "cells"\n')
    with pytest.raises(AreaError, match=r"no \[\[spec\]\] rows"):
        area.area_rows(path)


def test_cell_without_row_fails_the_command(drawn, capsys):
    assert area.main(["--limits", str(LIMITS), "--gds", str(drawn), "ecrow__fill_1"]) == 1
    assert "ecrow__fill_1: no area row" in capsys.readouterr().err


# Unreadable layouts
def test_missing_layout_fails(tmp_path):
    rows = area.area_rows(LIMITS)
    with pytest.raises(AreaError, match="no layout of ecrow__inv_1"):
        area.judge("ecrow__inv_1", rows, tmp_path)


def test_garbled_layout_fails(tmp_path):
    (tmp_path / "ecrow__inv_1.gds").write_text("not a GDS file\n")
    with pytest.raises(AreaError, match="not a GDS file"):
        area.outline(tmp_path / "ecrow__inv_1.gds", "ecrow__inv_1")


@pytest.mark.parametrize("boxes, message", [
    ([], "0 prBoundary shapes"),
    ([((0, 0), (1.44, 4.07)), ((0, 0), (1.44, 4.07))], "2 prBoundary shapes"),
])
def test_outline_count_other_than_one_fails(tmp_path, boxes, message):
    cell = gdstk.Cell("ecrow__inv_1")
    for low, high in boxes:
        cell.add(gdstk.rectangle(low, high, *layers.number("prBoundary")))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "ecrow__inv_1.gds"))
    with pytest.raises(AreaError, match=message):
        area.outline(tmp_path / "ecrow__inv_1.gds", "ecrow__inv_1")


def test_outline_that_is_no_rectangle_fails(tmp_path):
    cell = gdstk.Cell("ecrow__inv_1")
    cell.add(gdstk.Polygon([(0, 0), (1.44, 0), (1.44, 4.07), (0.48, 4.07), (0.48, 2), (0, 2)],
                           *layers.number("prBoundary")))
    library = gdstk.Library()
    library.add(cell)
    library.write_gds(str(tmp_path / "ecrow__inv_1.gds"))
    with pytest.raises(AreaError, match="not a rectangle"):
        area.outline(tmp_path / "ecrow__inv_1.gds", "ecrow__inv_1")
