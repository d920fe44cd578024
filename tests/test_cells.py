"""Row cell layout tests."""

import gdstk
import pytest

from ecrow import cells, devices, gds, layers, row, sticks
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


# Hold the drawn n strips to the edge window
def n_strips(cell):
    """The n diffusion strips of a cell, those below the nwell edge, as (name, box) in nm."""
    nwell = nm(RULES.wells.nwell_bottom)
    return [(f"at x = {box[0] / 1000:.3f} um", box) for box in boxes(cell, "diff") if box[3] < nwell]


@pytest.mark.parametrize("name", cells.NAMES)
def test_n_strips_keep_the_edge_window(drawn, name):
    (_, _, width, _), = boxes(drawn[name], "prBoundary")
    strips = n_strips(drawn[name])
    print(f"{name}: n strips {[box for _, box in strips]}")
    assert sticks.edge_problems(RULES, width, strips) == []


# Put the latch's edge strip back on the band's bottom, where a one-site gap failed Magic's hvntm.1
def test_latch_edge_strip_on_the_band_bottom_is_refused(drawn):
    cell = drawn["ecrow__dlxtp_1"]
    (_, _, width, _), = boxes(cell, "prBoundary")
    strips = n_strips(cell)
    edge = min(strips, key=lambda strip: strip[1][0])
    low = nm(RULES.bands.ndiff_bottom)
    moved = (edge[1][0], low, edge[1][2], low + edge[1][3] - edge[1][1])
    problems = sticks.edge_problems(RULES, width, [(edge[0], moved)])
    print(problems)
    assert problems == [f"n strip at x = 0.150 um near the left edge covers y = 0.625 to 1.045 um, not the edge window "
                        "y = 1.365 to 1.695 um"]


# Shapes allowed past the outline, as (below VGND, above VPWR) in nm
# nwell and hvi reach the overhang past VPWR in every cell, hvi also reaches past VGND, and the tap cell's psdm and
# p-tap reach below VGND.
OVERHANG = nm(RULES.wells.overhang)
HVI_BELOW = nm(RULES.wells.hvi_below)
PAST_OUTLINE = {layers.number("nwell"): (0, OVERHANG), layers.number("hvi"): (HVI_BELOW, OVERHANG)}
TAP_PAST_OUTLINE = {layers.number("psdm"): (-nm(RULES.implants.psdm_bottom_tap), 0),
                    layers.number("tap"): (-nm(RULES.taps.ptap_bottom), 0)}


def past_outline(cell, name):
    """Every shape past the outline that the template does not allow, as (layer, datatype, below, above, sides)."""
    allowed = PAST_OUTLINE | (TAP_PAST_OUTLINE if name == "ecrow__tap_1" else {})
    (_, _, width, _), = boxes(cell, "prBoundary")
    found = []
    for polygon in cell.polygons:
        (x0, y0), (x1, y1) = polygon.bounding_box()
        x0, y0, x1, y1 = (round(value * 1000) for value in (x0, y0, x1, y1))
        below, above, sides = max(0, -y0), max(0, y1 - HEIGHT), x0 < 0 or x1 > width
        low, high = allowed.get((polygon.layer, polygon.datatype), (0, 0))
        if sides or below > low or above > high:
            found.append((polygon.layer, polygon.datatype, below, above, sides))
    return found


@pytest.mark.parametrize("name", cells.NAMES)
def test_only_wells_and_tap_shapes_pass_the_outline(drawn, name):
    found = past_outline(drawn[name], name)
    print(f"{name}: {len(found)} shapes past the outline that the template does not allow")
    assert found == []

    # Both wells reach exactly the overhang over the whole width, and hvi exactly its reach past VGND
    (_, _, width, _), = boxes(drawn[name], "prBoundary")
    for layer in ("nwell", "hvi"):
        assert any(x0 == 0 and x1 == width and y1 == HEIGHT + OVERHANG for x0, _, x1, y1 in boxes(drawn[name], layer))
    assert any(x0 == 0 and x1 == width and y0 == -HVI_BELOW for x0, y0, x1, _ in boxes(drawn[name], "hvi"))


# Move one shape of inv_1 past its outline, and raise the nwell one grid step further
@pytest.mark.parametrize("layer, y0, y1, fails", [
    ("nwell", 3000, HEIGHT + OVERHANG, False), ("nwell", 3000, HEIGHT + OVERHANG + 5, True),
    ("hvi", 3000, HEIGHT + OVERHANG + 5, True), ("li1", 3000, HEIGHT + 5, True), ("psdm", -5, 200, True),
    ("hvi", -HVI_BELOW, 200, False), ("hvi", -HVI_BELOW - 5, 200, True), ("tap", -5, 200, True),
])
def test_shape_past_the_outline_is_found(drawn, layer, y0, y1, fails):
    cell = drawn["ecrow__inv_1"].copy("moved")
    cell.add(gdstk.rectangle((0.2, y0 / 1000), (0.4, y1 / 1000), layer=layers.number(layer)[0],
                             datatype=layers.number(layer)[1]))
    found = past_outline(cell, "ecrow__inv_1")
    print(f"{layer} from {y0} to {y1} nm: {found}")
    assert bool(found) == fails


# Taps that the cell's own hvi does not enclose by the kit's hvi enclosure, at a row end or an outer VGND edge
def taps_outside_hvi(cell):
    margin = RULES.wells.hvi_enclosure
    hvi = [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layers.number("hvi")]
    found = []
    for x0, y0, x1, y1 in boxes(cell, "tap"):
        grown = gdstk.rectangle((x0 / 1000 - margin, y0 / 1000 - margin), (x1 / 1000 + margin, y1 / 1000 + margin))
        if gdstk.boolean(grown, hvi, "not", precision=1e-4):
            found.append((x0, y0, x1, y1))
    return found


@pytest.mark.parametrize("name", cells.NAMES)
def test_taps_keep_the_hvi_enclosure_inside_the_cell(drawn, name):
    found = taps_outside_hvi(drawn[name])
    print(f"{name}: {len(boxes(drawn[name], 'tap'))} taps, {len(found)} closer than "
          f"{RULES.wells.hvi_enclosure} um to the edge of the cell's hvi")
    assert found == []


# Add a tap to the tap cell at the hvi enclosure, then one grid step closer to a side edge and to the hvi's bottom
@pytest.mark.parametrize("x0, y0, fails", [(180, 0, False), (175, 0, True), (180, -HVI_BELOW + 175, True)])
def test_tap_closer_than_the_hvi_enclosure_is_found(drawn, x0, y0, fails):
    cell = drawn["ecrow__tap_1"].copy("moved")
    cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x0 / 1000 + 0.3, y0 / 1000 + 0.255),
                             layer=layers.number("tap")[0], datatype=layers.number("tap")[1]))
    found = taps_outside_hvi(cell)
    print(f"tap at ({x0}, {y0}) nm: {found}")
    assert bool(found) == fails


@pytest.mark.parametrize("name", cells.NAMES)
def test_rails_are_labelled_pins(drawn, name):
    labels = {(label.text, label.layer, label.texttype) for label in drawn[name].labels}
    for net in ("VGND", "VPWR"):
        assert (net, *layers.number("met1", "label")) in labels
    assert len(boxes(drawn[name], "met1", "pin")) == 2


@pytest.mark.parametrize("name", ["ecrow__inv_1", "ecrow__conb_1"])
def test_pins_on_distinct_tracks(drawn, name):
    pins = boxes(drawn[name], "li1", "pin")
    centres = sorted((x0 + x1) // 2 for x0, _, x1, _ in pins)
    pitch, offset = nm(RULES.tracks.li1.pitch), nm(RULES.tracks.li1.offset)
    assert all((centre - offset) % pitch == 0 for centre in centres)
    assert all(b - a >= nm(RULES.pins.min_pitch) for a, b in zip(centres, centres[1:]))
    assert all(x1 - x0 >= nm(RULES.pins.min_width) for x0, _, x1, _ in pins)
    print(f"{name} pins at x = {centres} nm")


@pytest.mark.parametrize("name", ["ecrow__inv_1", "ecrow__conb_1"])
def test_devices_in_their_bands(drawn, name):
    cell = drawn[name]
    nwell = nm(RULES.wells.nwell_bottom)
    for x0, y0, x1, y1 in boxes(cell, "diff"):
        if y1 <= nwell:
            assert nm(RULES.bands.ndiff_bottom) <= y0 and y1 <= nm(RULES.bands.ndiff_top)
        else:
            top = nm(RULES.bands.pdiff_fill_top if y0 == nm(RULES.bands.pdiff_bottom) else RULES.bands.pdiff_top)
            assert nm(RULES.bands.pdiff_bottom) <= y0 and y1 <= top


def inside(inner, outer):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


def touch(first, second):
    return first[0] <= second[2] and second[0] <= first[2] and first[1] <= second[3] and second[1] <= first[3]


def rail_of(cell):
    """A function that names the rail an li1-strapped box reaches, or None for a signal net."""
    straps = boxes(cell, "li1") + boxes(cell, "li1", "pin")
    parent = list(range(len(straps)))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # Join touching li1 shapes into nets
    for first in range(len(straps)):
        for second in range(first + 1, len(straps)):
            if touch(straps[first], straps[second]):
                parent[root(first)] = root(second)

    # Name the nets that reach a rail
    rails = {}
    for index, (_, y0, _, y1) in enumerate(straps):
        if y0 == 0:
            rails[root(index)] = "VGND"
        if y1 == HEIGHT:
            rails[root(index)] = "VPWR"

    def rail(box):
        nets = {rails.get(root(index)) for index, strap in enumerate(straps) if inside(box, strap)}
        assert len(nets) == 1, f"contact at {box} sits under {len(nets)} li1 nets"
        return nets.pop()

    return rail


@pytest.mark.parametrize("name", cells.NAMES)
def test_signal_contacts_inside_contact_lines(drawn, name):
    cell = drawn[name]
    nwell = nm(RULES.wells.nwell_bottom)
    p_top, n_bottom = nm(RULES.bands.contact_p_top), nm(RULES.bands.contact_n_bottom)
    rail = rail_of(cell)
    checked = {"n": 0, "p": 0}
    for contact in boxes(cell, "licon1"):
        diffusion = [box for box in boxes(cell, "diff") if inside(contact, box)]
        if not diffusion:
            continue
        band = "p" if diffusion[0][1] >= nwell else "n"
        net = rail(contact)
        if band == "p" and net != "VPWR":
            assert contact[3] <= p_top, f"{name}: p-band contact at {contact} reaches above {p_top}"
            checked["p"] += 1
        if band == "n" and net != "VGND":
            assert contact[1] >= n_bottom, f"{name}: n-band contact at {contact} reaches below {n_bottom}"
            checked["n"] += 1
    print(f"{name}: {checked['n']} n-band and {checked['p']} p-band signal contacts inside the contact lines")
    if name in ("ecrow__inv_1", "ecrow__conb_1"):
        assert checked["n"] and checked["p"]


def test_inverter_pfet_fills_the_p_band(drawn):
    cell = drawn["ecrow__inv_1"]
    nwell = nm(RULES.wells.nwell_bottom)
    pdiff = [box for box in boxes(cell, "diff") if box[1] >= nwell]
    assert [(y0, y1) for _, y0, _, y1 in pdiff] == [(nm(RULES.bands.pdiff_bottom), nm(RULES.bands.pdiff_fill_top))]

    # Source contacts as many as fit, drain contacts below the contact line
    rail = rail_of(cell)
    draw = RULES.draw
    in_band = [box for box in boxes(cell, "licon1") if inside(box, pdiff[0])]
    source = [box for box in in_band if rail(box) == "VPWR"]
    drain = [box for box in in_band if rail(box) is None]
    fit = devices.contact_count(pdiff[0][3] - pdiff[0][1], nm(draw.diff_licon_side), nm(draw.licon), nm(draw.licon_space))
    print(f"inv_1 pfet: {len(source)} source and {len(drain)} drain contacts, {fit} fit")
    assert len(source) == fit == 4
    assert len(drain) == 3


def test_tie_cell_gates_hang_on_its_pins(drawn):
    cell = drawn["ecrow__conb_1"]
    rail = rail_of(cell)
    diffusion = boxes(cell, "diff")
    pins = boxes(cell, "li1", "pin")
    gates = [box for box in boxes(cell, "licon1") if not any(inside(box, strip) for strip in diffusion)]
    print(f"conb_1 gate contacts at {gates}")
    assert len(gates) == 2
    for contact in gates:
        assert rail(contact) is None
        assert sum(inside(contact, pin) for pin in pins) == 1


@pytest.mark.parametrize("band, bottom, window", [
    ("p", 2.365, (None, 1.19)),
    ("p", 2.37, (None, 1.185)),
    ("n", 0.945, (-0.43, None)),
    ("n", 0.51, (0.005, None)),
])
def test_signal_window_follows_the_contact_lines(band, bottom, window):
    assert row.signal_window(band, bottom) == window


def test_signal_window_of_an_unknown_band_fails():
    with pytest.raises(ValueError, match="neither n nor p"):
        row.signal_window("q", 1.0)


def test_fill_has_no_device(drawn):
    for name in ("ecrow__fill_1", "ecrow__fill_2"):
        assert not boxes(drawn[name], "diff") and not boxes(drawn[name], "poly")
        assert boxes(drawn[name], "hvntm") and boxes(drawn[name], "nwell") and boxes(drawn[name], "hvi")


def test_unknown_cell_is_refused():
    with pytest.raises(KeyError):
        cells.layout("ecrow__nand9_1")
