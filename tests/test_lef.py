"""LEF writer tests."""

import gdstk
import pytest

from cases import lef_cases
from ecrow import cells, gds, lef

REFERENCE_CLASSES = {"CORE", "CORE FEEDTHRU", "CORE TIEHIGH", "CORE TIELOW", "CORE SPACER", "CORE ANTENNACELL",
                     "CORE WELLTAP"}


def parse(text):
    """CLASS, SIZE, pins and obstructions of a one-macro LEF."""
    macro = {"pins": {}, "obs": {}}
    block, pin, layer = None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        key = words[0]
        if key == "PIN":
            block, pin = "pin", macro["pins"].setdefault(words[1], {"rects": []})
        elif key == "OBS":
            block = "obs"
        elif key == "END" and (block == "obs" and len(words) == 1 or block == "pin" and len(words) == 2):
            block = None
        elif key == "LAYER":
            layer = words[1]
        elif key == "RECT":
            rect = tuple(float(value) for value in words[1:5])
            if block == "pin":
                pin["rects"].append((layer, rect))
            else:
                macro["obs"].setdefault(layer, []).append(rect)
        elif key == "POLYGON":
            raise AssertionError(f"unexpected POLYGON in {line.strip()}")
        elif block == "pin":
            pin[key] = " ".join(words[1:-1])
        elif block is None and key in ("CLASS", "SIZE"):
            macro[key] = " ".join(words[1:-1])
    return macro


def overlap(first, second):
    width = min(first[2], second[2]) - max(first[0], second[0])
    height = min(first[3], second[3]) - max(first[1], second[1])
    return width > 1e-9 and height > 1e-9


def write_case(case, tmp_path):
    path = case.write(tmp_path)
    text = lef.write(case.name, path, tmp_path / "lef", "CORE", case.pins).read_text()
    return parse(text)


def built_cell(name, tmp_path):
    """GDS of a row cell drawn from its source into tmp_path."""
    return gds.write(cells.layout(name), tmp_path / f"{name}.gds", name)


# Normal cell

def test_two_pin_cell(tmp_path):
    macro = write_case(lef_cases.two_pin(), tmp_path)
    bars = {"A": (0.635, 0.47, 0.805, 3.6), "Y": (1.115, 0.47, 1.285, 3.6)}
    for name, bar in bars.items():
        print(f"pin {name}: {macro['pins'][name]['rects']}")
        assert macro["pins"][name]["rects"] == [("li1", bar)]
        assert macro["pins"][name]["USE"] == "SIGNAL"
    assert macro["pins"]["VGND"]["USE"] == "GROUND" and macro["pins"]["VPWR"]["USE"] == "POWER"
    assert macro["pins"]["VGND"]["rects"] == [("met1", (0.0, 0.0, 1.44, 0.295))]

    # Drain strap outside the Y bar stays as an obstruction
    print(f"OBS li1: {macro['obs'].get('li1')}")
    assert macro["obs"]["li1"] == [(1.0, 0.85, 1.115, 1.25)]
    for rect in macro["obs"]["li1"]:
        assert not any(overlap(rect, bar) for bar in bars.values())
    assert "met1" not in macro["obs"]


# Refusals

@pytest.mark.parametrize("kind", list(lef_cases.BROKEN))
def test_broken_layout_refused(kind, tmp_path):
    build, message = lef_cases.BROKEN[kind]
    case = build()
    path = case.write(tmp_path)
    out = tmp_path / "lef"
    out.mkdir()
    (out / f"{case.name}.lef").write_text("stale\n")
    with pytest.raises(lef.LefError, match=message) as refusal:
        lef.write(case.name, path, out, "CORE", case.pins)
    print(f"{kind}: {refusal.value}")
    assert not list(out.iterdir())


def test_undeclared_and_missing_pins_refused(tmp_path):
    case = lef_cases.two_pin()
    path = case.write(tmp_path)
    for pins, message in (({"A": "INPUT"}, "no direction for Y"),
                          ({"A": "INPUT", "B": "INPUT", "Y": "OUTPUT"}, "no labelled shape for B")):
        with pytest.raises(lef.LefError, match=message) as refusal:
            lef.write(case.name, path, tmp_path / "lef", "CORE", pins)
        print(f"pins {sorted(pins)}: {refusal.value}")
        assert not (tmp_path / "lef" / f"{case.name}.lef").exists()


def test_tiehilo_class_refused(tmp_path):
    case = lef_cases.two_pin()
    path = case.write(tmp_path)
    with pytest.raises(lef.LefError, match="CLASS CORE TIEHILO"):
        lef.write(case.name, path, tmp_path / "lef", "CORE TIEHILO", case.pins)
    assert not (tmp_path / "lef" / f"{case.name}.lef").exists()


def garble(path, kind):
    if kind == "missing":
        path.unlink()
    elif kind == "truncated":
        data = path.read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif kind == "not GDS":
        path.write_text("MACRO two_pin\n")
    elif kind == "empty":
        path.write_bytes(b"")


@pytest.mark.parametrize("kind, message", [("missing", "no GDS file"), ("truncated", "cannot read"),
                                           ("not GDS", "cannot read"), ("empty", "cannot read")])
def test_unreadable_gds_refused(kind, message, tmp_path):
    case = lef_cases.two_pin()
    path = case.write(tmp_path)
    garble(path, kind)
    with pytest.raises(lef.LefError, match=message) as refusal:
        lef.write(case.name, path, tmp_path / "lef", "CORE", case.pins)
    print(f"{kind}: {refusal.value}")
    assert not (tmp_path / "lef" / f"{case.name}.lef").exists()


def test_gds_without_the_cell_refused(tmp_path):
    case = lef_cases.two_pin()
    path = case.write(tmp_path)
    with pytest.raises(lef.LefError, match="has no cell other"):
        lef.write("other", path, tmp_path / "lef", "CORE", case.pins)


def test_command_fails_and_drops_stale_file(tmp_path):
    folder, out = tmp_path / "gds", tmp_path / "lef"
    folder.mkdir()
    out.mkdir()
    built_cell("ecrow__inv_1", folder)
    (out / "ecrow__tap_1.lef").write_text("stale\n")
    status = lef.main(["--gds", str(folder), "--out", str(out), "ecrow__inv_1", "ecrow__tap_1"])
    print(f"exit status {status}, wrote {sorted(path.name for path in out.iterdir())}")
    assert status == 1
    assert (out / "ecrow__inv_1.lef").is_file()
    assert not (out / "ecrow__tap_1.lef").exists()


# Classes

def test_classes_are_lef_core_classes():
    assert set(lef.CLASSES) == REFERENCE_CLASSES
    for name in cells.NAMES:
        print(f"{name}: CLASS {cells.module(name).CLASS}")
        assert cells.module(name).CLASS in REFERENCE_CLASSES


# Antenna areas

def test_antenna_sums_gates_of_own_net(tmp_path):
    pins = write_case(lef_cases.antenna(), tmp_path)["pins"]
    areas = {name: pins[name].get("ANTENNAGATEAREA") or pins[name].get("ANTENNADIFFAREA") for name in "ABY"}
    print(f"antenna areas: {areas}")
    assert pins["A"]["ANTENNAGATEAREA"] == f"{0.5 * 0.42 + 0.6 * 0.84:.4f}" == "0.7140"
    assert pins["B"]["ANTENNAGATEAREA"] == "0.2500"
    assert pins["Y"]["ANTENNADIFFAREA"] == f"{0.3 * 0.42 + 0.3 * 0.84:.4f}" == "0.3780"
    assert "ANTENNADIFFAREA" not in pins["A"] and "ANTENNAGATEAREA" not in pins["Y"]
    assert "ANTENNAGATEAREA" not in pins["VPWR"] and "ANTENNADIFFAREA" not in pins["VGND"]


def test_inv_1_antenna_hand_count(tmp_path):
    path = built_cell("ecrow__inv_1", tmp_path)
    pins = parse(lef.write("ecrow__inv_1", path, tmp_path / "lef").read_text())["pins"]

    # Count both gates 0.5 long on 0.75 and 1.47 of diffusion
    gate = (0.75 + 1.47) * 0.5

    # Count each drain from its gate edge to the diffusion end
    # The drain is gate space, contact and end margin long (0.055 + 0.17 + 0.06) on the whole device width,
    # whatever its contact window holds.
    drain = (0.055 + 0.17 + 0.06) * (0.75 + 1.47)
    print(f"ecrow__inv_1: A {pins['A']['ANTENNAGATEAREA']} (hand {gate:.4f}), "
          f"Y {pins['Y']['ANTENNADIFFAREA']} (hand {drain:.4f})")
    assert pins["A"]["ANTENNAGATEAREA"] == f"{gate:.4f}" == "1.1100"
    assert pins["Y"]["ANTENNADIFFAREA"] == f"{drain:.4f}" == "0.6327"


# Size

@pytest.mark.parametrize("name, size", [("ecrow__inv_1", "1.440 BY 4.070"), ("ecrow__conb_1", "2.400 BY 4.070"),
                                        ("ecrow__tap_1", "0.960 BY 4.070")])
def test_size_is_the_boundary(name, size, tmp_path):
    path = built_cell(name, tmp_path)
    macro = parse(lef.write(name, path, tmp_path / "lef").read_text())
    boundary = [polygon for polygon in gdstk.read_gds(str(path)).top_level()[0].polygons
                if (polygon.layer, polygon.datatype) == (235, 4)]
    (low, high), = [polygon.bounding_box() for polygon in boundary]
    print(f"{name}: SIZE {macro['SIZE']}, prBoundary {low} to {high}")
    assert tuple(low) == (0, 0)
    assert macro["SIZE"] == f"{high[0]:.3f} BY {high[1]:.3f}" == size
