"""LEF reader tests."""

from pathlib import Path

import pytest

from ecrow import lefread

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "lefcheck"
INV_1 = ROOT / "lef" / "ecrow__inv_1.lef"
TLEF = ROOT / "tech" / "ecrow.tlef"


def refusal(path, fragment):
    with pytest.raises(lefread.LefReadError, match=fragment) as caught:
        lefread.read(path)
    message = str(caught.value)
    print(f"refused: {message}")
    assert "\n" not in message and str(path) in message
    return message


# Committed files

def test_reads_the_inverter_abstract():
    macro = lefread.read(INV_1).macros["ecrow__inv_1"]
    print(f"{macro.name}: CLASS {macro.cell_class}, SIZE {macro.size}, pins {sorted(macro.pins)}, "
          f"{len(macro.obs)} OBS rectangles")
    assert macro.cell_class == "CORE" and macro.size == (1.44, 4.07) and macro.site == "ecrow_hv"
    assert macro.pins["A"].shapes == [("li1", (0.635, 0.47, 0.805, 3.6))]
    assert macro.pins["A"].signal and macro.pins["A"].direction == "INPUT"
    assert macro.pins["VGND"].use == "GROUND" and not macro.pins["VGND"].signal
    assert macro.pins["VPWR"].shapes == [("met1", (0.0, 3.775, 1.44, 4.07))]
    assert ("mcon", (0.155, 0.095, 0.325, 0.265)) in macro.obs and len(macro.obs) == 12


def test_reads_the_technology_lef():
    library = lefread.read(TLEF)
    li1, met1, mcon = library.layers["li1"], library.layers["met1"], library.layers["mcon"]
    via = library.vias["ecrow_mcon"]
    print(f"li1 {li1.direction} pitch {li1.pitch} offset {li1.offset} spacing {li1.spacing}; "
          f"met1 {met1.direction} table {met1.spacing_table}; mcon spacing {mcon.spacing}; via {via.shapes}")
    assert (li1.type, li1.direction, li1.pitch, li1.offset, li1.spacing) == ("ROUTING", "VERTICAL", 0.48, 0.24, 0.17)
    assert (met1.direction, met1.pitch, met1.offset, met1.spacing) == ("HORIZONTAL", 0.37, 0.185, None)
    assert met1.spacing_table == [(0.0, [0.14]), (3.0, [0.28])]
    assert mcon.type == "CUT" and mcon.spacing == 0.19
    assert via.default and via.shapes == [("li1", (-0.085, -0.085, 0.085, 0.085)),
                                          ("mcon", (-0.085, -0.085, 0.085, 0.085)),
                                          ("met1", (-0.145, -0.115, 0.145, 0.115))]
    assert library.units == 1000 and library.grid == 0.005


# Broken files

@pytest.mark.parametrize("name, line, fragment", [
    ("empty.lef", 1, "holds no LEF statement"),
    ("garbled.lef", 12, "'O.805' is not a number"),
    ("polygon.lef", 12, "POLYGON in PORT of pin A is not read"),
    ("no_end.lef", 3, "MACRO no_end has no END"),
    ("unknown_statement.lef", 7, "unknown or malformed statement DENSITY"),
])
def test_broken_case_files_refused(name, line, fragment):
    assert f":{line}: " in refusal(CASES / name, fragment)


def test_missing_file_refused(tmp_path):
    refusal(tmp_path / "absent.lef", "no such file")


# Edits of the inverter abstract, each with the line it names
EDITS = {
    "line without semicolon": ("RECT 0.635 0.470 0.805 3.600 ;", "RECT 0.635 0.470 0.805 3.600", 19,
                               "RECT takes 4 value"),
    "three numbers in a RECT": ("RECT 0.635 0.470 0.805 3.600 ;", "RECT 0.635 0.470 0.805 ;", 19,
                                "RECT takes 4 value"),
    "RECT without area": ("RECT 0.635 0.470 0.805 3.600 ;", "RECT 0.635 0.470 0.635 3.600 ;", 19, "has no area"),
    "NaN size": ("SIZE 1.440 BY 4.070 ;", "SIZE nan BY 4.070 ;", 10, "not a finite number"),
    "unknown pin statement": ("USE SIGNAL ;", "USE SIGNAL ;\n    TAPERRULE x ;", 16, "unknown statement TAPERRULE in PIN A"),
    "END of another name": ("END A\n", "END B\n", 21, "END B does not close PIN A"),
    "RECT before LAYER": ("      LAYER li1 ;\n        RECT 0.635", "        RECT 0.635", 18, "before any LAYER"),
    "ORIGIN off zero": ("ORIGIN 0.000 0.000 ;", "ORIGIN 0.100 0.000 ;", 9, "only ORIGIN 0 0 is"),
    "SIZE twice": ("SITE ecrow_hv ;", "SITE ecrow_hv ;\n  SIZE 1.440 BY 4.070 ;", 13, "SIZE is given twice"),
    "no END LIBRARY": ("\nEND LIBRARY\n", "\n", 66, "no END LIBRARY"),
    "text after END LIBRARY": ("END LIBRARY\n", "END LIBRARY\nMACRO extra\n", 68, "text after END LIBRARY"),
}


@pytest.mark.parametrize("kind", list(EDITS))
def test_edited_abstract_refused(kind, tmp_path):
    old, new, line, fragment = EDITS[kind]
    text = INV_1.read_text()
    assert old in text
    path = tmp_path / "edited.lef"
    path.write_text(text.replace(old, new, 1))
    assert f":{line}: " in refusal(path, fragment)


def test_not_utf8_refused(tmp_path):
    path = tmp_path / "binary.lef"
    path.write_bytes(b"VERSION 5.8 ;\n\xff\xfe\n")
    refusal(path, ":2: not UTF-8 text")


def test_garbled_technology_lef_refused():
    refusal(CASES.parent / "access" / "garbled.tlef", ":7: PITCH: 'O.480' is not a number")


def test_cut_technology_lef_refused(tmp_path):
    text = TLEF.read_text()
    path = tmp_path / "cut.tlef"
    path.write_text(text[:text.index("LAYER met1")] + "LAYER met1\n  TYPE ROUTING ;\n")
    refusal(path, "LAYER met1 has no END")
