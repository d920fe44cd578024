"""Verilog writer tests."""

import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from ecrow import liberty, verilog

ROOT = Path(__file__).resolve().parents[1]
TYPICAL = ROOT / "lib" / "ecrow__tt_025C_3v30.lib"
BEHAVIOUR = ROOT / "cells" / "ecrow__inv_1" / "ecrow__inv_1.behaviour.v"
ARC = ('library (x) { cell (ecrow__inv_1) { pin (Y) { timing () { {related} '
       'cell_rise (t) { index_1 ("0.1, 0.2") ; index_2 ("0.01, 0.02") ; values ("1, 2", "3, 4") ; } '
       'cell_fall (t) { index_1 ("0.1, 0.2") ; index_2 ("0.01, 0.02") ; values ("5, 6", "7, 8") ; } } } } }')


def group(related='related_pin : "A" ;'):
    return liberty.parse(ARC.replace("{related}", related)).one("cell")


# The committed view

def test_specify_delay_is_its_table_entry():
    text = (ROOT / "verilog" / "ecrow__inv_1.v").read_text()
    comment, rise, fall = re.search(r"// A to Y: cell_rise and cell_fall at index_1 (\d) .*index_2 (\d) .*\n"
                                    r"\s*\(A => Y\) = \(([0-9.e-]+), ([0-9.e-]+)\);", text).group(0, 3, 4)
    i, j = map(int, re.search(r"index_1 (\d).*index_2 (\d)", comment).groups())
    timing = liberty.parse(TYPICAL.read_text()).one("cell", "ecrow__inv_1").one("pin", "Y").one("timing")
    print(f"specify ({rise}, {fall}) from entry ({i}, {j})")
    assert float(rise) == pytest.approx(timing.table("cell_rise")[2][i][j], rel=1e-5)
    assert float(fall) == pytest.approx(timing.table("cell_fall")[2][i][j], rel=1e-5)


# Writer

def test_rise_and_fall_in_order():
    text = verilog.write("ecrow__inv_1", BEHAVIOUR, group(), (1, 0), "// test")
    assert "(A => Y) = (3, 7);" in text
    assert "index_1 1 (0.2 ns), index_2 0 (0.01 pF)" in text


def test_timing_without_related_pin_refused():
    with pytest.raises(verilog.VerilogError, match="no related_pin"):
        verilog.write("ecrow__inv_1", BEHAVIOUR, group(""), (0, 0), "// test")


def test_point_off_the_table_refused():
    with pytest.raises(verilog.VerilogError, match="no entry"):
        verilog.write("ecrow__inv_1", BEHAVIOUR, group(), (2, 0), "// test")


@pytest.mark.parametrize("text, message", [
    (None, "no behaviour"),
    ("module other (A, Y);\nendmodule\n", "no module"),
    ("module ecrow__inv_1 (A, Y);\n  specify\n  endspecify\nendmodule\n", "already holds"),
    ("module ecrow__inv_1 (A, Y);\n  assign Y = ~A;\n", "endmodule"),
])
def test_bad_behaviour_refused(text, message, tmp_path):
    source = tmp_path / "behaviour.v"
    if text is not None:
        source.write_text(text)
    with pytest.raises(verilog.VerilogError, match=message):
        verilog.write("ecrow__inv_1", source, group(), (0, 0), "// test")


def test_specify_point_off_the_grid_refused():
    rules = SimpleNamespace(characterisation=SimpleNamespace(slews=[0.1] * 7, specify_slew_index=7,
                                                             specify_load_index=3))
    with pytest.raises(verilog.VerilogError, match="off the grid"):
        verilog.specify_point(rules)


# Command

def test_missing_liberty_fails(tmp_path, capsys):
    assert verilog.main(["--lib", str(tmp_path / "none.lib"), "--out", str(tmp_path)]) == 1
    assert "no Liberty" in capsys.readouterr().err


def test_garbled_liberty_fails(tmp_path, capsys):
    lib = tmp_path / "garbled.lib"
    lib.write_text("library (x) { cell (ecrow__inv_1) { area : 1 ;")
    assert verilog.main(["--lib", str(lib), "--out", str(tmp_path / "out")]) == 1
    assert "verilog:" in capsys.readouterr().err
    assert not list((tmp_path / "out").glob("*.v"))


def test_unknown_cell_refused(tmp_path, capsys):
    assert verilog.main(["--lib", str(TYPICAL), "--out", str(tmp_path), "ecrow__nand9_1"]) == 1
    assert "ecrow__nand9_1" in capsys.readouterr().err
