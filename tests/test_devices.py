"""Device template tests."""

import pytest

from ecrow import devices


def areas(shapes, layer):
    return [(x1 - x0) * (y1 - y0) for name, _, x0, y0, x1, y1 in shapes.rects if name == layer]


def test_least_device_is_drawn():
    shapes = devices.nfet_shapes(w=0.42, l=0.5)
    gate_width = [x1 - x0 for name, _, x0, _, x1, _ in shapes.rects if name == "poly"]
    assert gate_width == [500]
    diff = [r for r in shapes.rects if r[0] == "diff"]
    assert diff[0][5] - diff[0][3] == 420
    print("least nfet: one gate 0.5 um long on 0.42 um of diffusion")


@pytest.mark.parametrize("w, l", [(0.415, 0.5), (0.42, 0.495)])
def test_just_below_the_limits_is_refused(w, l):
    with pytest.raises(devices.DeviceError, match="below the least"):
        devices.pfet_shapes(w=w, l=l)


def test_off_grid_and_bad_fingers_are_refused():
    with pytest.raises(devices.DeviceError, match="off the"):
        devices.nfet_shapes(w=0.4225)
    with pytest.raises(devices.DeviceError, match="fingers"):
        devices.nfet_shapes(fingers=0)
    with pytest.raises(devices.DeviceError, match="gate side"):
        devices.nfet_shapes(gate_side="left")


def test_fingers_share_source_and_drain():
    shapes = devices.nfet_shapes(w=1.0, l=0.5, fingers=4)
    assert len(areas(shapes, "poly")) == 4
    assert len(shapes.pins["S"]) == 3 and len(shapes.pins["D"]) == 2
    print("four fingers: 3 source and 2 drain columns")


def contacts(shapes, terminal=None):
    """Contact boxes of a device, or of one terminal's columns."""
    columns = None if terminal is None else {box[1] for box in shapes.pins[terminal]}
    return [r[2:] for r in shapes.rects if r[0] == "licon1" and (columns is None or r[2] in columns)]


def test_window_holds_one_contact():
    shapes = devices.pfet_shapes(w=1.375, windows={"D": (0.2, 0.37)})
    assert [(y0, y1) for _, y0, _, y1 in contacts(shapes, "D")] == [(200, 370)]
    with pytest.raises(devices.DeviceError, match="holds no diffusion contact"):
        devices.pfet_shapes(w=1.375, windows={"D": (0.2, 0.365)})
    print("D window 0.17 um tall: one contact; 0.165 um: refused")


def test_window_contact_count():
    full = devices.pfet_shapes(w=1.375)
    kept = devices.pfet_shapes(w=1.375, windows={"D": (None, 1.19)})
    print(f"W = 1.375: {len(contacts(full))} contacts in full rows, {len(contacts(kept))} with the D window")
    assert len(contacts(full, "S")) == len(contacts(full, "D")) == 4
    assert len(contacts(kept, "S")) == 4 and len(contacts(kept, "D")) == 3

    # Check the drain row and its strap
    assert [y0 for _, y0, _, _ in contacts(kept, "D")] == [190, 530, 870]
    _, _, strap_bottom, _, strap_top = kept.pins["D"][0]
    assert (strap_bottom, strap_top) == (190 - 80, 1040 + 80)


def test_bad_windows_are_refused():
    with pytest.raises(devices.DeviceError, match="for S or D"):
        devices.nfet_shapes(w=0.75, windows={"G": (None, 0.5)})
    with pytest.raises(devices.DeviceError, match="off the"):
        devices.nfet_shapes(w=0.75, windows={"D": (0.0425, None)})
    with pytest.raises(devices.DeviceError, match="pair"):
        devices.nfet_shapes(w=0.75, windows={"D": 0.2})


def test_tap_contact_count():
    assert sum(1 for r in devices.ptap_shapes(0.76, 0.255).rects if r[0] == "licon1") == 2
    assert sum(1 for r in devices.ptap_shapes(0.755, 0.255).rects if r[0] == "licon1") == 1
    with pytest.raises(devices.DeviceError, match="holds 1 to"):
        devices.ptap_shapes(0.42, contacts=2)
    with pytest.raises(devices.DeviceError, match="no contact"):
        devices.ntap_shapes(0.42, height=0.165)


def test_templates_generate_instances():
    templates = devices.templates()
    instance = templates["nfet_core"].generate(name="MN", params={"w": 0.75, "l": 0.5})
    assert set(instance.pins) == {"S", "D", "G"}
    assert instance.native_elements
    kept = templates["pfet_core"].generate(name="MP", params={"w": 1.375, "l": 0.5, "windows": {"D": (None, 1.19)}})
    assert kept.pins["D"].xy[1][1] == 1040 + 80


# Public templates

def boxes(shapes, layer):
    return [r[2:] for r in shapes.rects if r[0] == layer]


def area(box):
    x0, y0, x1, y1 = box
    return (x1 - x0) * (y1 - y0)


def on_pitches(shapes):
    x0, y0, x1, y1 = shapes.outline
    return (x0, y0) == (0, 0) and x1 % 240 == 0 and y1 % 185 == 0


def test_least_fet_fills_its_outline_with_markers():
    shapes = devices.nfet()
    assert on_pitches(shapes)
    for layer in ("nsdm", "hvi", "hvntm"):
        assert boxes(shapes, layer) == [shapes.outline]
    diff = boxes(shapes, "diff")[0]
    x0, y0, x1, y1 = shapes.outline
    assert diff[0] - x0 >= 150 and x1 - diff[2] >= 150
    assert {name: pins[0][0] for name, pins in shapes.pins.items()} == {"G": "li1", "S": "met1", "D": "met1"}
    print(f"least nfet: outline {x1} by {y1} nm, markers fill it")


def test_pfet_well_encloses_its_diffusion():
    shapes = devices.pfet(w=0.42)
    well = boxes(shapes, "nwell")[0]
    diff = boxes(shapes, "diff")[0]
    assert min(diff[0] - well[0], diff[1] - well[1], well[2] - diff[2], well[3] - diff[3]) >= 330
    assert boxes(shapes, "hvi") == [well]
    x0, y0, x1, y1 = shapes.outline
    assert well[0] <= x0 and well[1] <= y0 and well[2] >= x1 and well[3] >= y1
    assert boxes(shapes, "psdm") == [shapes.outline]
    print(f"least pfet: nwell {well} around diffusion {diff}")


def test_two_fingers_join_sources_and_keep_one_drain():
    shapes = devices.nfet(w=1.0, fingers=2)
    assert shapes.pins["S"][0][0] == "met1" and shapes.pins["D"][0][0] == "met1"
    assert boxes(shapes, "via") == []
    assert len(boxes(shapes, "poly")) == 3
    print("two fingers: one drain column, sources joined below")


def test_three_fingers_join_drains_in_met2():
    shapes = devices.nfet(w=1.0, fingers=3)
    vias = boxes(shapes, "via")
    bar = shapes.pins["D"][0]
    assert len(vias) == 2 and bar[0] == "met2"
    assert all(bar[1] <= v[0] and v[2] <= bar[3] and bar[2] <= v[1] and v[3] <= bar[4] for v in vias)
    print(f"three fingers: drains joined in met2 through {len(vias)} vias")


def test_gate_side_sets_the_gate_strap():
    top, bottom = devices.nfet(w=1.0, gate_side="top"), devices.nfet(w=1.0, gate_side="bottom")
    diff_top, diff_bottom = boxes(top, "diff")[0], boxes(bottom, "diff")[0]
    assert top.pins["G"][0][2] > diff_top[3]
    assert bottom.pins["G"][0][4] < diff_bottom[1]
    print("gate strap above the diffusion on top, below it on bottom")


def test_every_gate_has_one_contact_under_one_npc():
    shapes = devices.pfet(w=1.0, l=0.5, fingers=4)
    npc = boxes(shapes, "npc")
    gate_contacts = [c for c in boxes(shapes, "licon1") if any(n[0] < c[0] and c[2] < n[2] and n[1] < c[1] and c[3] < n[3] for n in npc)]
    assert len(npc) == 1 and len(gate_contacts) == 4
    print("four fingers: four gate contacts under one npc")


@pytest.mark.parametrize("params, words", [
    ({"w": 0.415}, "below the least width"),
    ({"l": 0.495}, "below the least length"),
    ({"w": "1.0"}, "not a length"),
    ({"w": True}, "not a length"),
    ({"fingers": 0}, "fingers"),
    ({"fingers": 2.0}, "fingers"),
    ({"gate_side": "left"}, "gate side"),
])
def test_fet_refuses_bad_parameters(params, words):
    with pytest.raises(devices.DeviceError, match=words) as caught:
        devices.nfet(**params)
    print(f"refused: {caught.value}")


def test_template_refuses_an_unknown_parameter():
    with pytest.raises(devices.DeviceError, match="nfet: .*unexpected keyword argument 'width'"):
        devices.templates()["nfet"].generate(name="M", params={"width": 1.0})


def test_taps_hold_their_contacts_and_markers():
    ptap, ntap = devices.ptap(length=0.76), devices.ntap(length=0.76)
    assert len(boxes(ptap, "licon1")) == 2 and len(boxes(devices.ptap(length=0.755), "licon1")) == 1
    assert boxes(ptap, "psdm") == [ptap.outline] and boxes(ptap, "hvi") == [ptap.outline]
    tap, well = boxes(ntap, "tap")[0], boxes(ntap, "nwell")[0]
    assert min(tap[0] - well[0], tap[1] - well[1], well[2] - tap[2], well[3] - tap[3]) >= 330
    assert on_pitches(ptap) and on_pitches(ntap)
    print("0.76 um taps: two contacts, 0.755 um: one; the n-tap sits in its own nwell")


@pytest.mark.parametrize("params, words", [
    ({"length": 0.415}, "holds 1 to 0 contacts"),
    ({"length": 0.76, "contacts": 3}, "holds 1 to 2 contacts, not 3"),
    ({"length": 0.76, "contacts": 0}, "contacts"),
    ({"length": "0.76"}, "not a length"),
])
def test_tap_refuses_bad_parameters(params, words):
    with pytest.raises(devices.DeviceError, match=words) as caught:
        devices.ptap(**params)
    print(f"refused: {caught.value}")


def test_guard_ring_is_closed_and_contacted_on_every_side():
    shapes = devices.guard_ring(1.44, 1.48, tap="p")
    band_x, band_y = devices.ring_band()
    inner = (band_x, band_y, band_x + 1440, band_y + 1480)
    taps = boxes(shapes, "tap")
    x0, y0, x1, y1 = min(t[0] for t in taps), min(t[1] for t in taps), max(t[2] for t in taps), max(t[3] for t in taps)
    contacts = boxes(shapes, "licon1")
    sides = {
        "bottom": [c for c in contacts if c[1] < y0 + 290],
        "top": [c for c in contacts if c[3] > y1 - 290],
        "left": [c for c in contacts if c[0] < x0 + 290 and y0 + 290 <= c[1] and c[3] <= y1 - 290],
        "right": [c for c in contacts if c[2] > x1 - 290 and y0 + 290 <= c[1] and c[3] <= y1 - 290],
    }
    assert all(sides.values()), {side: len(found) for side, found in sides.items()}
    assert sum(area(t) for t in taps) == (x1 - x0) * (y1 - y0) - (x1 - x0 - 580) * (y1 - y0 - 580)
    assert (inner[0] - x0, inner[1] - y0) == (220 + 290, 220 + 290)
    assert all(not (p[0] < inner[2] and inner[0] < p[2] and p[1] < inner[3] and inner[1] < p[3])
               for p in boxes(shapes, "psdm"))
    print(f"p ring: {len(contacts)} contacts, {', '.join(f'{k} {len(v)}' for k, v in sides.items())}")


def test_n_ring_sits_in_its_own_well():
    shapes = devices.guard_ring(1.44, 1.48, tap="n")
    well = boxes(shapes, "nwell")[0]
    taps = boxes(shapes, "tap")
    outer = (min(t[0] for t in taps), min(t[1] for t in taps), max(t[2] for t in taps), max(t[3] for t in taps))
    assert min(outer[0] - well[0], outer[1] - well[1], well[2] - outer[2], well[3] - outer[3]) >= 330
    assert boxes(shapes, "hvi") == [well]
    print(f"n ring: nwell {well} around taps {outer}")


@pytest.mark.parametrize("params, words", [
    ((1.445, 1.48), "inner width 1.445 um is not a whole number of 0.24 um"),
    ((1.44, 1.475), "inner height 1.475 um is not a whole number of 0.185 um"),
    ((0.0, 1.48), "inner width 0.0 um"),
    ((0.24, 1.48), "inner width 0.24 um leaves the ring's implant a hole narrower than 0.38"),
    ((1.44, 0.37), "inner height 0.37 um leaves the ring's implant a hole narrower than 0.38"),
    ((1.44, None), "not a length"),
])
def test_guard_ring_refuses_bad_boxes(params, words):
    with pytest.raises(devices.DeviceError, match=words) as caught:
        devices.guard_ring(*params)
    print(f"refused: {caught.value}")


def test_least_guard_ring_is_drawn():
    shapes = devices.guard_ring(0.48, 0.555, tap="n")
    assert len(boxes(shapes, "tap")) == 4
    print(f"least ring: inner box 0.48 by 0.555 um, outline {shapes.outline}")


def test_guard_ring_refuses_an_unknown_tap():
    with pytest.raises(devices.DeviceError, match="neither p nor n"):
        devices.guard_ring(1.44, 1.48, tap="x")


def test_via_stack_pads_meet_their_least_areas():
    shapes = devices.via_stack("met2")
    assert len(boxes(shapes, "mcon")) == 1 and len(boxes(shapes, "via")) == 1
    least = {"li1": 56100, "met1": 83000, "met2": 67600}
    for layer, floor in least.items():
        pad = boxes(shapes, layer)[0]
        assert area(pad) >= floor, (layer, pad)
    assert boxes(devices.via_stack("met1"), "via") == []
    print(", ".join(f"{layer} {area(boxes(shapes, layer)[0]) / 1e6:.4f} um2" for layer in least))


def test_via_stack_cuts_keep_their_spacing():
    shapes = devices.via_stack("met2", rows=2, columns=3)
    mcons, vias = boxes(shapes, "mcon"), boxes(shapes, "via")
    assert len(mcons) == len(vias) == 6
    columns = sorted({c[0] for c in mcons})
    assert columns[1] - columns[0] - 170 >= 190
    via_columns = sorted({v[0] for v in vias})
    assert via_columns[1] - via_columns[0] - 150 >= 170
    print(f"2 by 3 stack: cut pitch {columns[1] - columns[0]} nm")


@pytest.mark.parametrize("params, words", [
    ({"top": "met3"}, "neither met1 nor met2"),
    ({"rows": 0}, "rows"),
    ({"columns": 1.5}, "columns"),
])
def test_via_stack_refuses_bad_parameters(params, words):
    with pytest.raises(devices.DeviceError, match=words) as caught:
        devices.via_stack(**params)
    print(f"refused: {caught.value}")
