"""Rule table tests."""

import math
import re
from pathlib import Path

import pytest

from ecrow import rules
from ecrow.rules import RulesError

CASES = Path(__file__).parent / "cases" / "rules"
TEXT = rules.TABLE.read_text()
BASE = rules.read(rules.TABLE)
GRID = BASE.process.manufacturing_grid


# Edit the real table as text, so that keys added later are kept
def headers(text):
    return [line.strip()[1:-1] for line in text.splitlines() if line.strip().startswith("[")]


def keys_of(text, section):
    found, current = [], None
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            current = stripped[1:-1]
        elif current == section and "=" in stripped and not stripped.startswith("#"):
            found.append(stripped.split("=")[0].strip())
    return found


def edit(section, key, literal, text=TEXT):
    """The table with one value replaced by a TOML literal, or the key dropped when literal is None."""
    lines, current = text.splitlines(), None
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("["):
            current = stripped[1:-1]
        elif current == section and re.match(rf"{re.escape(key)}\s*=", stripped):
            lines[index] = "" if literal is None else f"{key} = {literal}"
            return "\n".join(lines) + "\n"
    raise LookupError(f"no key {key} in [{section}] of the rule table")


def drop_section(section):
    kept, current = [], None
    for line in TEXT.splitlines():
        stripped = line.strip()
        if stripped.startswith("["):
            current = stripped[1:-1]
        if current != section:
            kept.append(line)
    return "\n".join(kept) + "\n"


def value_of(dotted_key):
    node = BASE
    for part in dotted_key.split("."):
        node = getattr(node, part)
    return node


def number(value):
    return repr(round(value, 6))


# Read an edited table and return its refusal
def read_text(tmp_path, text):
    path = tmp_path / "rules.toml"
    path.write_text(text)
    return rules.read(path)


def judged(tmp_path, text, fails, fragment):
    """Read an edited table that must be refused with the fragment, or read cleanly."""
    if fails:
        refused(tmp_path, text, fragment)
    else:
        read_text(tmp_path, text)


def refused(tmp_path, text, fragment):
    with pytest.raises(RulesError) as caught:
        read_text(tmp_path, text)
    message = str(caught.value)
    print(f"refused: {message}")
    assert message.startswith(f"{tmp_path / 'rules.toml'}: ")
    assert fragment in message
    return message


# Find the limits that follow from other entries
def shortest_top(table):
    """The lowest pin top that still crosses the access count of free tracks."""
    return rules.free_met1_tracks(table)[table.pins.access_min - 1] + table.draw.mcon / 2


def highest_bottom(table):
    return rules.free_met1_tracks(table)[-table.pins.access_min] - table.draw.mcon / 2


def second_track_bottom(table):
    met1 = table.tracks.met1
    return met1.offset + met1.pitch - met1.width / 2


def widest_rail(table):
    return 2 * (second_track_bottom(table) - table.tracks.met1.spacing)


def widest_met1_spacing(table):
    return second_track_bottom(table) - table.rails.met1_width / 2


def widest_met1_wire(table):
    met1 = table.tracks.met1
    return 2 * (met1.offset + met1.pitch - table.rails.met1_width / 2 - met1.spacing)


def n_contact_line(table):
    """The lowest n-band contact whose li1 keeps the li1 spacing from the VGND rail."""
    return table.rails.li1_width / 2 + table.draw.li1_space + table.draw.li1_licon_end


def p_contact_line(table):
    return table.site.height - table.rails.li1_width / 2 - table.draw.li1_space - table.draw.li1_licon_end


def apart(table):
    """The least distance at which Magic keeps the regrown hvntm of two n strips apart."""
    return table.edge_strips.hvntm_space + 2 * table.edge_strips.regrow


def narrow_strip_top(table):
    """The highest top of the p band at which a least-width strip keeps one signal contact."""
    return table.bands.contact_p_top + table.devices.w_min - table.draw.diff_licon_side - table.draw.licon


def neck_straddle_limit(table):
    """The highest p-tap bottom at which two tap cells across VGND, one site less than a tap cell apart, keep the tap width."""
    overlap = table.site.width - 2 * table.taps.ptap_inset
    return -math.sqrt(table.taps.width_min ** 2 - overlap ** 2) / 2


# List each relation at its limit
# Each entry: id, section, key, limit, step to the inside value, step to the value past it, words of the message.
# The met1 wire widens on both sides of its track, so its steps are doubled.
G = GRID
RELATIONS = [
    ("height_over", "site", "height", lambda r: r.site.height, 0, G, "row height"),
    ("height_under", "site", "height", lambda r: r.site.height, 0, -G, "row height"),
    ("met1_pitch_over", "tracks.met1", "pitch", lambda r: r.tracks.met1.pitch, 0, G, "row height"),

    ("site_wide", "site", "width", lambda r: r.site.width, 0, G, "site width"),
    ("site_narrow", "site", "width", lambda r: r.site.width, 0, -G, "site width"),
    ("li1_pitch_over", "tracks.li1", "pitch", lambda r: r.tracks.li1.pitch, 0, G, "site width"),

    ("rail_wide", "rails", "met1_width", widest_rail, 0, G, "met1 tracks free"),
    ("met1_spacing_wide", "tracks.met1", "spacing", widest_met1_spacing, 0, G, "met1 tracks free"),
    ("met1_wire_wide", "tracks.met1", "width", widest_met1_wire, 0, 2 * G, "met1 tracks free"),

    ("pin_pitch_under", "pins", "min_pitch", lambda r: r.tracks.li1.pitch, 0, -G, "share an li1 track"),
    ("pin_too_wide", "pins", "min_width", lambda r: r.tracks.li1.pitch - r.draw.li1_space, 0, G, "no li1 space"),

    ("access_over", "pins", "access_min", lambda r: rules.FREE_TRACKS, 0, 1, "full-height pin crosses"),
    ("access_zero", "pins", "access_min", lambda r: 1, 0, -1, "access count"),
    ("access_not_whole", "pins", "access_min", lambda r: 2, 0, 0.5, "access count"),
    ("pin_top_low", "pins", "top", shortest_top, 0, -G, "full-height pin crosses"),
    ("pin_bottom_high", "pins", "bottom", highest_bottom, 0, G, "full-height pin crosses"),

    ("nwell_on_ndiff", "wells", "nwell_bottom", lambda r: r.bands.ndiff_top, G, 0, "out of order"),
    ("nwell_on_pdiff", "wells", "nwell_bottom", lambda r: r.bands.pdiff_bottom, -G, 0, "out of order"),
    ("pdiff_fill_cap_on_edge", "bands", "pdiff_fill_top", lambda r: r.site.height - r.draw.poly_endcap - r.draw.poly_space / 2, 0, G, "across VPWR"),
    ("pdiff_fill_under_band", "bands", "pdiff_fill_top", lambda r: r.bands.pdiff_top, 0, -G, "band-filling p strip's top"),
    ("narrow_p_strip_contact", "bands", "pdiff_top", narrow_strip_top, 0, G, "below the contact line"),
    ("overhang_short", "wells", "overhang", lambda r: r.bands.pdiff_fill_top + r.primitives.nwell_enclosure - r.site.height, 0, -G, "less than the nwell enclosure"),
    ("nwell_enclosure_over", "primitives", "nwell_enclosure", lambda r: r.site.height + r.wells.overhang - r.bands.pdiff_fill_top, 0, G, "less than the nwell enclosure"),
    ("overhang_past_flipped_row", "wells", "overhang", lambda r: r.site.height - r.wells.nwell_bottom, 0, G, "flipped row's nwell"),
    ("n_band_narrow", "bands", "ndiff_top", lambda r: r.bands.ndiff_bottom + r.devices.w_min, 0, -G, "narrower than the least device width"),
    ("p_band_narrow", "bands", "pdiff_bottom", lambda r: r.bands.pdiff_top - r.devices.w_min, 0, G, "narrower than the least device width"),
    ("w_min_over_n_band", "devices", "w_min", lambda r: r.bands.ndiff_top - r.bands.ndiff_bottom, 0, G, "narrower than the least device width"),
    ("hvntm_bottom_on_ndiff", "marker", "hvntm_bottom", lambda r: r.bands.ndiff_bottom, -G, 0, "hvntm does not cover"),
    ("hvntm_top_on_ndiff", "marker", "hvntm_top", lambda r: r.bands.ndiff_top, G, 0, "hvntm does not cover"),
    ("gate_row_on_ndiff", "bands", "gate_contact_bottom", lambda r: r.bands.ndiff_top, G, 0, "gate contact row"),
    ("gate_row_on_pdiff", "bands", "gate_contact_bottom", lambda r: r.bands.pdiff_bottom - r.draw.licon, -G, 0, "gate contact row"),
    ("nsdm_on_ndiff", "implants", "nsdm_bottom", lambda r: r.bands.ndiff_bottom, -G, 0, "nsdm does not reach"),

    ("edge_near_in_clearance", "edge_strips", "near", lambda r: r.bands.edge_clearance, 0, -G, "inside the edge clearance"),
    ("edge_far_on_near", "edge_strips", "far", lambda r: r.edge_strips.near, G, 0, "does not lie past the near one"),
    ("edge_far_one_site", "edge_strips", "far", lambda r: (r.edge_strips.joined - r.site.width) / 2, 0, G, "across one site"),
    ("edge_joined_apart", "edge_strips", "joined", apart, -G, 0, "which Magic joins, reach"),
    ("edge_reach_short", "edge_strips", "reach", lambda r: apart(r) - r.edge_strips.near, 0, -G, "from a neighbour's edge strip"),
    ("edge_regrow_wide", "edge_strips", "regrow", lambda r: (r.edge_strips.near + r.edge_strips.reach - r.edge_strips.hvntm_space) / 2, 0, G, "from a neighbour's edge strip"),
    ("edge_hvntm_space_wide", "edge_strips", "hvntm_space", lambda r: r.edge_strips.near + r.edge_strips.reach - 2 * r.edge_strips.regrow, 0, G, "from a neighbour's edge strip"),
    ("edge_window_short", "edge_strips", "window", lambda r: r.edge_strips.hvntm_width - 2 * r.edge_strips.regrow, 0, -G, "narrower than the hvntm width"),
    ("edge_hvntm_wide", "edge_strips", "hvntm_width", lambda r: 2 * r.edge_strips.regrow + r.edge_strips.window, 0, G, "narrower than the hvntm width"),
    ("edge_window_tall", "edge_strips", "window", lambda r: r.devices.w_min, 0, G, "cannot cover"),

    ("tap_pitch_over", "taps", "max_pitch", lambda r: 2 * r.taps.max_distance, 0, G, "does not keep every diffusion"),
    ("tap_pitch_under", "taps", "max_pitch", lambda r: 2 * r.taps.max_distance, 0, -G, "does not keep every diffusion"),
    ("tap_distance_over", "taps", "max_distance", lambda r: r.taps.max_pitch / 2, 0, G, "does not keep every diffusion"),
    ("ptap_in_hvntm", "taps", "ptap_top", lambda r: r.marker.hvntm_bottom, -G, 0, "p-tap band reaches into hvntm"),
    ("ptap_inset_in_hvi", "taps", "ptap_inset", lambda r: r.wells.hvi_enclosure, 0, -G, "the p-tap stands"),
    ("ntap_side_in_hvi", "taps", "ntap_side", lambda r: r.wells.hvi_enclosure, 0, -G, "the n-tap stands"),
    ("hvi_below_short", "wells", "hvi_below", lambda r: r.wells.hvi_enclosure - r.taps.ptap_bottom, 0, -G, "encloses the p-tap"),
    ("ptap_bottom_low", "taps", "ptap_bottom", lambda r: r.wells.hvi_enclosure - r.wells.hvi_below, 0, -G, "encloses the p-tap"),
    ("ptap_top_under_reach", "taps", "ptap_top", lambda r: -r.taps.ptap_bottom, 0, -G, "further into the flipped row"),
    ("ptap_neck_narrow", "taps", "ptap_bottom", neck_straddle_limit, 0, G, "meet in a neck"),
    ("ptap_inset_apart", "taps", "ptap_inset", lambda r: r.site.width / 2, -G, 0, "less than the tap spacing"),
    ("hvi_enclosure_wide", "wells", "hvi_enclosure", lambda r: min(r.taps.ptap_inset, r.wells.hvi_below + r.taps.ptap_bottom), 0, G, "less than the hvi enclosure"),
    ("tap_nsdm_on_ntap", "implants", "nsdm_top_tap", lambda r: r.taps.ntap_top, G, 0, "tap cell's nsdm"),
    ("tap_nsdm_on_edge", "implants", "nsdm_top_tap", lambda r: r.site.height, -G, 0, "tap cell's nsdm"),
    ("pdiff_under_ntap", "bands", "pdiff_top", lambda r: r.taps.ntap_top, 0, -G, "n-tap reaches above"),

    ("n_contact_on_rail", "bands", "contact_n_bottom", n_contact_line, 0, -G, "of the VGND rail"),
    ("p_contact_on_rail", "bands", "contact_p_top", p_contact_line, 0, G, "of the VPWR rail"),
    ("rail_li1_wide", "rails", "li1_width", lambda r: 2 * (r.bands.contact_n_bottom - r.draw.li1_licon_end - r.draw.li1_space), 0, 2 * G, "of the VGND rail"),
    ("li1_space_wide", "draw", "li1_space", lambda r: r.bands.contact_n_bottom - r.draw.li1_licon_end - r.rails.li1_width / 2, 0, G, "of the VGND rail"),
    ("n_contact_over_band", "bands", "contact_n_bottom", lambda r: r.bands.ndiff_top - r.draw.diff_licon_side - r.draw.licon, 0, G, "no contact fits in the n band"),
    ("p_contact_under_narrow_strip", "bands", "contact_p_top", lambda r: r.bands.pdiff_top - r.devices.w_min + r.draw.diff_licon_side + r.draw.licon, 0, -G, "below the contact line"),
    ("p_cap_across_vpwr", "draw", "poly_space", lambda r: 2 * (r.site.height - r.bands.pdiff_fill_top - r.draw.poly_endcap), 0, 2 * G, "across VPWR"),

    ("met1_wire_over_pitch", "tracks.met1", "width", lambda r: r.tracks.met1.pitch - r.tracks.met1.spacing, 0, G, "do not fit"),
    ("met5_crowded", "tracks.met5", "spacing", lambda r: r.tracks.met5.pitch - r.tracks.met5.width, 0, G, "do not fit"),
    ("met1_wide_spacing_low", "tracks.met1", "wide_spacing", lambda r: r.tracks.met1.spacing, 0, -G, "wide spacing"),
    ("li1_width_over_pin", "tracks.li1", "width", lambda r: r.pins.min_width, 0, G, "narrower than the li1 width"),
    ("li1_spacing_off_drawing", "tracks.li1", "spacing", lambda r: r.draw.li1_space, 0, G, "li1 spacing"),
    ("mcon_cut_off_drawing", "vias.mcon", "cut", lambda r: r.draw.mcon, 0, G, "technology LEF's mcon"),
    ("mcon_pad_end_off_drawing", "vias.mcon", "above_end", lambda r: r.draw.met1_mcon_end, 0, -G, "technology LEF's mcon"),
    ("via_end_off_devices", "vias.via", "below_end", lambda r: r.primitives.met1_via_end, 0, G, "technology LEF's via"),

    ("device_grid_wide", "primitives", "grid_x", lambda r: r.tracks.met2.pitch / 2, 0, G, "device placement grid"),
    ("device_grid_short", "primitives", "grid_y", lambda r: r.tracks.met1.pitch / 2, 0, -G, "device placement grid"),
    ("fet_margin_narrow", "primitives", "margin", lambda r: r.draw.diff_space / 2, 0, -G, "of diffusion spacing"),
    ("tap_margin_narrow", "primitives", "tap_margin", lambda r: r.primitives.margin, 0, -G, "less margin"),
    ("tap_narrow", "primitives", "tap_width", lambda r: r.draw.licon, 0, -G, "narrower than its contact"),
]


# Known misses of rules.py, as strict failures
INSIDE_MISSES = {
    "met1_wire_wide": "the technology LEF's relation (width plus spacing within the pitch) refuses a met1 wire of "
                      "0.24 um at 0.14 um spacing on the 0.37 um pitch before the free-track limit is reached",
}
PAST_MISSES = {}


def with_misses(misses):
    return [
        pytest.param(case, id=case[0], marks=[pytest.mark.xfail(strict=True, reason=misses[case[0]])] if case[0] in misses else [])
        for case in RELATIONS
    ]


def literal(value):
    return str(value) if isinstance(value, int) else number(value)


# Read the package's own table
def test_real_table_keeps_every_relation():
    assert rules.relations(BASE) == []
    assert rules.load() is rules.load()
    print(f"rule table: {len(rules.free_met1_tracks(BASE))} free met1 tracks at {rules.free_met1_tracks(BASE)}")


def test_real_table_values():
    assert math.isclose(BASE.site.height, rules.ROW_TRACKS * BASE.tracks.met1.pitch)
    assert math.isclose(BASE.site.width, BASE.tracks.li1.pitch)
    assert len(rules.free_met1_tracks(BASE)) == rules.FREE_TRACKS
    assert math.isclose(BASE.taps.max_pitch, 2 * BASE.taps.max_distance)


# Hold each relation on both sides of its limit
@pytest.mark.parametrize("case", with_misses(INSIDE_MISSES))
def test_relation_inside_passes(tmp_path, case):
    name, section, key, limit, inside, _, _ = case
    value = limit(BASE) + inside
    print(f"{name}: [{section}] {key} = {literal(value)}")
    read_text(tmp_path, edit(section, key, literal(value)))


@pytest.mark.parametrize("case", with_misses(PAST_MISSES))
def test_relation_past_limit_fails(tmp_path, case):
    name, section, key, limit, _, past, fragment = case
    value = limit(BASE) + past
    print(f"{name}: [{section}] {key} = {literal(value)}")
    refused(tmp_path, edit(section, key, literal(value)), fragment)


# Change the row height so that only the top rail moves
# These rows also break the row height, so the message is read for the track count alone.
def top_rail_limit(table):
    met1 = table.tracks.met1
    top_free = met1.offset + rules.FREE_TRACKS * met1.pitch
    return top_free + met1.width / 2 + met1.spacing + table.rails.met1_width / 2


@pytest.mark.parametrize("height,count", [
    (top_rail_limit(BASE), None),
    (top_rail_limit(BASE) - GRID, rules.FREE_TRACKS - 1),
    (BASE.site.height + BASE.tracks.met1.pitch, rules.FREE_TRACKS + 1),
])
def test_free_track_count_at_top_rail(tmp_path, height, count):
    message = refused(tmp_path, edit("site", "height", number(height)), "row height")
    if count is None:
        assert "tracks free" not in message
    else:
        assert f"the rails leave {count} met1 tracks free, not {rules.FREE_TRACKS}" in message


# Swap the edges of each band
@pytest.mark.parametrize("band", ["ndiff", "pdiff"])
def test_band_upside_down_fails(tmp_path, band):
    low, high = value_of(f"bands.{band}_bottom"), value_of(f"bands.{band}_top")
    text = edit("bands", f"{band}_bottom", number(high))
    text = edit("bands", f"{band}_top", number(low), text)
    refused(tmp_path, text, "out of order")


# Raise every p strip to the band-filling top
# A least-width strip against 3.835 um keeps 0.10 um below the contact line for a 0.17 um contact.
def test_narrow_p_strip_at_fill_top_fails(tmp_path):
    top = BASE.bands.pdiff_fill_top
    message = refused(tmp_path, edit("bands", "pdiff_top", number(top)), "below the contact line")
    assert f"a 0.42 um p strip with its top at {top} um leaves 0.100 um below the contact line at 3.555 um" in message


# Bring the band-filling top down to the band's, so that the nwell may stop at the edge but not below it
@pytest.mark.parametrize("overhang, fails", [(0.0, False), (-G, True)])
def test_overhang_below_the_edge_fails(tmp_path, overhang, fails):
    text = edit("bands", "pdiff_fill_top", number(BASE.bands.pdiff_top))
    text = edit("wells", "overhang", number(overhang), text)
    print(f"overhang = {number(overhang)} with the band-filling top at {BASE.bands.pdiff_top} um")
    judged(tmp_path, text, fails, "flipped row's nwell")


# Widen the FET margins, so that only the diffusion spacing across VPWR meets its limit
@pytest.mark.parametrize("step, fails", [(0, False), (G, True)])
def test_p_diffusion_across_vpwr(tmp_path, step, fails):
    text = edit("primitives", "margin", "0.25")
    text = edit("primitives", "tap_margin", "0.25", text)
    space = 2 * (BASE.site.height - BASE.bands.pdiff_fill_top) + step
    text = edit("draw", "diff_space", number(space), text)
    print(f"diff_space = {number(space)} with FET margins of 0.25 um")
    judged(tmp_path, text, fails, "within the diffusion spacing")


# Widen the reach, so that only edge strips across two sites meet the distance at which hvntm stays apart
@pytest.mark.parametrize("step, fails", [(0, False), (G, True)])
def test_edge_strips_across_two_sites(tmp_path, step, fails):
    edge = BASE.edge_strips
    space = 2 * edge.near + 2 * BASE.site.width - 2 * edge.regrow + step
    text = edit("edge_strips", "reach", "1.2")
    text = edit("edge_strips", "hvntm_space", number(space), text)
    print(f"hvntm_space = {number(space)} with a reach of 1.2 um")
    judged(tmp_path, text, fails, "across two sites")


# Lower the p band so that only the n-band end cap meets its limit
@pytest.mark.parametrize("step, fails", [(0, False), (G, True)])
def test_n_cap_across_vgnd(tmp_path, step, fails):
    text = edit("bands", "pdiff_top", "3.44")
    text = edit("bands", "pdiff_fill_top", "3.44", text)
    text = edit("taps", "ntap_top", "3.44", text)
    cap = BASE.bands.ndiff_bottom - BASE.draw.poly_space / 2 + step
    text = edit("draw", "poly_endcap", number(cap), text)
    print(f"poly_endcap = {number(cap)} with the p band ending at 3.44 um")
    judged(tmp_path, text, fails, "across VGND")


# Move every length 0.001 um off the grid
GRID_EXEMPT = {"process", "simulation"}
LENGTHS = [
    (section, key)
    for section in headers(TEXT) if section in rules.SCHEMA and section not in GRID_EXEMPT
    for key in keys_of(TEXT, section)
    if key in rules.SCHEMA[section] and key not in rules.TEXT_KEYS | rules.AREA_KEYS
    and key not in ("access_min", "max_distance", "max_pitch")
]


@pytest.mark.parametrize("section,key", LENGTHS, ids=[f"{s}.{k}" for s, k in LENGTHS])
def test_length_off_grid_fails(tmp_path, section, key):
    value = value_of(f"{section}.{key}") + 0.001
    refused(tmp_path, edit(section, key, number(value)), f"{key} = {number(value)} is off the {GRID} um grid")


def test_tap_lengths_off_grid_fail(tmp_path):
    text = edit("taps", "max_distance", number(BASE.taps.max_distance + 0.001))
    text = edit("taps", "max_pitch", number(BASE.taps.max_pitch + 0.002), text)
    refused(tmp_path, text, "off the")


# Count whole sites in a width
@pytest.mark.parametrize("count", [1, 2, 3, 17, 21])
def test_whole_sites_pass(count):
    assert rules.sites(BASE, count * BASE.site.width) == count


SITE = BASE.site.width


@pytest.mark.parametrize("width", [2.5 * SITE, SITE + GRID, 3 * SITE - GRID, SITE / 2, 0.0, -SITE])
def test_part_sites_fail(width):
    with pytest.raises(RulesError, match="not a whole number of"):
        rules.sites(BASE, width)


def test_nanometres():
    assert [rules.nm(value) for value in (0.185, 4.07, 0.005, -0.38)] == [185, 4070, 5, -380]


# Refuse a missing or unreadable table
def test_missing_file_fails(tmp_path):
    with pytest.raises(RulesError, match="cannot read the rule table"):
        rules.read(tmp_path / "missing.toml")


def test_folder_for_file_fails(tmp_path):
    with pytest.raises(RulesError, match="cannot read the rule table"):
        rules.read(tmp_path)


def test_garbled_file_fails():
    with pytest.raises(RulesError, match="not a TOML table"):
        rules.read(CASES / "garbled.toml")


def test_empty_file_fails():
    with pytest.raises(RulesError, match=r"missing section \[process\]"):
        rules.read(CASES / "empty.toml")


def test_file_not_utf8_fails():
    with pytest.raises(RulesError):
        rules.read(CASES / "not_utf8.toml")


# Refuse a missing section or key
@pytest.mark.parametrize("section", list(rules.SCHEMA))
def test_missing_section_fails(tmp_path, section):
    refused(tmp_path, drop_section(section), f"missing section [{section}]")


SCHEMA_KEYS = [(section, key) for section, keys in rules.SCHEMA.items() for key in keys]


@pytest.mark.parametrize("section,key", SCHEMA_KEYS, ids=[f"{s}.{k}" for s, k in SCHEMA_KEYS])
def test_missing_key_fails(tmp_path, section, key):
    refused(tmp_path, edit(section, key, None), f"missing key {key} in [{section}]")


def test_section_as_value_fails(tmp_path):
    text = f"wells = {number(BASE.wells.nwell_bottom)}\n" + drop_section("wells")
    refused(tmp_path, text, "[wells]")


# Refuse a value of the wrong kind
@pytest.mark.parametrize("section,key,value,fragment", [
    ("site", "height", '"4.07"', "must be a number"),
    ("tracks.met1", "pitch", '"0.37 um"', "must be a number"),
    ("pins", "access_min", '"2"', "must be a number"),
    ("pins", "access_min", "true", "must be a number"),
    ("process", "kit", "130", "must be a name"),
    ("site", "name", '""', "must be a name"),
    ("devices", "nfet", "[]", "must be a name"),
])
def test_wrong_kind_fails(tmp_path, section, key, value, fragment):
    refused(tmp_path, edit(section, key, value), f"[{section}] {key} {fragment}")


@pytest.mark.parametrize("value", ["nan", "inf"])
def test_length_not_finite_fails(tmp_path, value):
    refused(tmp_path, edit("site", "height", value), "height")


# Areas are not lengths, so the grid does not hold them
def test_areas_may_lie_off_the_grid(tmp_path):
    table = read_text(tmp_path, edit("primitives", "li1_area", "0.0561"))
    assert table.primitives.li1_area == 0.0561
    print("li1_area 0.0561 um2 is read although it is no multiple of the grid")


# Hold each via to the layers it joins
@pytest.mark.parametrize("via, key, layer, message", [
    ("via2", "below", '"met1"', "via via2 joins met1 and met3, not met2 and met3"),
    ("mcon", "above", '"met2"', "via mcon joins li1 and met2, not li1 and met1"),
])
def test_via_between_wrong_layers_fails(tmp_path, via, key, layer, message):
    refused(tmp_path, edit(f"vias.{via}", key, layer), message)
