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
