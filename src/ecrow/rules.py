"""Template rule table."""

import math
import tomllib
from pathlib import Path
from types import SimpleNamespace

TABLE = Path(__file__).with_name("rules.toml")

# Keys that every table must hold, by section
SCHEMA = {
    "process": ["kit", "manufacturing_grid", "database_unit"],
    "site": ["name", "width", "height"],
    "tracks.li1": ["direction", "offset", "pitch", "width", "spacing", "area"],
    "tracks.met1": ["direction", "offset", "pitch", "width", "spacing", "area", "wide_width", "wide_spacing"],
    "tracks.met2": ["direction", "offset", "pitch", "width", "spacing", "area", "wide_width", "wide_spacing"],
    "tracks.met3": ["direction", "offset", "pitch", "width", "spacing", "area", "wide_width", "wide_spacing"],
    "tracks.met4": ["direction", "offset", "pitch", "width", "spacing", "area", "wide_width", "wide_spacing"],
    "tracks.met5": ["direction", "offset", "pitch", "width", "spacing", "area"],
    "rails": ["met1_width", "li1_width", "mcon_bottom", "mcon_offset", "mcon_pitch"],
    "pins": ["layer", "min_width", "min_pitch", "access_min", "bottom", "top"],
    "wells": ["nwell_bottom", "overhang", "hvi_below", "hvi_enclosure"],
    "marker": ["hvntm_bottom", "hvntm_top"],
    "implants": ["nsdm_bottom", "psdm_top_tap", "psdm_bottom_tap", "nsdm_top_tap"],
    "bands": ["ndiff_bottom", "ndiff_top", "pdiff_bottom", "pdiff_top", "pdiff_fill_top", "gate_contact_bottom",
              "edge_clearance", "contact_n_bottom", "contact_p_top"],
    "edge_strips": ["reach", "near", "far", "window", "regrow", "hvntm_width", "hvntm_space", "joined"],
    "taps": ["max_distance", "max_pitch", "width_min", "space_min", "ptap_bottom", "ptap_top", "ptap_inset", "ntap_bottom", "ntap_top", "ntap_side"],
    "devices": ["nfet", "pfet", "l_min", "w_min"],
    "draw": ["licon", "licon_space", "licon_gate_space", "diff_licon_end", "diff_licon_side", "tap_licon_end",
             "poly_endcap", "poly_space", "npc_enclosure", "li1_licon_end", "li1_width", "li1_space",
             "mcon", "mcon_space", "met1_mcon_end", "met1_mcon_side", "diff_space", "diff_gate_overhang",
             "poly_width", "poly_licon_side", "poly_licon_end", "poly_diff_space", "poly_licon_ndiff_space",
             "poly_licon_pdiff_space"],
    "primitives": ["grid_x", "grid_y", "margin", "tap_margin", "tap_width", "met1_strap", "ring_contact_end", "nwell_enclosure", "well_tap_space",
                   "implant_space",
                   "via", "via_space", "met1_via_side", "met1_via_end", "met2_via_side", "met2_via_end",
                   "li1_area", "met1_area", "met2_area"],
    "simulation": ["delay_step", "constraint_step", "bench_step"],
}
VIAS = ("mcon", "via", "via2", "via3", "via4")
SCHEMA |= {f"vias.{via}": ["below", "above", "cut", "spacing", "below_side", "below_end", "above_side", "above_end"]
           for via in VIAS}
ROUTING_LAYERS = ("li1", "met1", "met2", "met3", "met4", "met5")
AREA_KEYS = {"li1_area", "met1_area", "met2_area", "area"}

TEXT_KEYS = {"kit", "name", "direction", "use", "layer", "nfet", "pfet", "below", "above"}
ROW_TRACKS = 11
FREE_TRACKS = 9
EPS = 1e-9


class RulesError(Exception):
    """The rule table is missing, unreadable or breaks one of its relations."""


def _namespace(value):
    if isinstance(value, dict):
        return SimpleNamespace(**{key: _namespace(item) for key, item in value.items()})
    return value


def _section(table, dotted):
    node = table
    for part in dotted.split("."):
        if not isinstance(node, dict) or part not in node:
            return None
        node = node[part]
    return node


def read(path=TABLE):
    """Read a rule table and hold it to the schema and its relations."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise RulesError(f"{path}: cannot read the rule table ({error.strerror})") from None
    except UnicodeDecodeError:
        raise RulesError(f"{path}: the rule table is not UTF-8 text") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise RulesError(f"{path}: not a TOML table ({error})") from None

    # Check the schema
    for dotted, keys in SCHEMA.items():
        section = _section(table, dotted)
        if section is None:
            raise RulesError(f"{path}: missing section [{dotted}]")
        if not isinstance(section, dict):
            raise RulesError(f"{path}: [{dotted}] must be a section, not {section!r}")
        for key in keys:
            if key not in section:
                raise RulesError(f"{path}: missing key {key} in [{dotted}]")
            value = section[key]
            if key in TEXT_KEYS:
                if not isinstance(value, str) or not value:
                    raise RulesError(f"{path}: [{dotted}] {key} must be a name, not {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RulesError(f"{path}: [{dotted}] {key} must be a number, not {value!r}")
            elif not math.isfinite(value):
                raise RulesError(f"{path}: [{dotted}] {key} must be a finite number, not {value!r}")

    rules = _namespace(table)
    problems = relations(rules)
    if problems:
        raise RulesError(f"{path}: " + "; ".join(problems))
    return rules


def on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def free_met1_tracks(rules):
    """The met1 tracks inside the row whose wires keep the met1 spacing from both rails."""
    met1, height = rules.tracks.met1, rules.site.height
    rail_edge = rules.rails.met1_width / 2
    free = []
    count = int(math.floor((height - met1.offset) / met1.pitch + EPS)) + 1
    for index in range(count):
        y = met1.offset + index * met1.pitch
        low, high = y - met1.width / 2, y + met1.width / 2
        if low - rail_edge >= met1.spacing - EPS and (height - rail_edge) - high >= met1.spacing - EPS:
            free.append(round(y, 6))
    return free


def ascending(*values):
    """True when each value lies above the one before by more than the rounding error."""
    return all(high - low > EPS for low, high in zip(values, values[1:]))


def relations(rules):
    """Every relation that the table must keep, as a list of broken ones."""
    problems = []
    site, grid = rules.site, rules.process.manufacturing_grid
    met1, li1 = rules.tracks.met1, rules.tracks.li1

    # Row and site
    if abs(site.height - ROW_TRACKS * met1.pitch) > EPS:
        problems.append(f"row height {site.height} is not {ROW_TRACKS} met1 pitches of {met1.pitch}")
    if abs(site.width - li1.pitch) > EPS:
        problems.append(f"site width {site.width} is not the li1 pitch {li1.pitch}")
    if abs(li1.offset - site.width / 2) > EPS:
        problems.append(f"li1 tracks at {li1.offset} do not run through the site centres")
    if abs(rules.tracks.met2.pitch - li1.pitch) > EPS or abs(rules.tracks.met2.offset - li1.offset) > EPS:
        problems.append("met2 tracks do not lie over the li1 tracks")
    if abs(met1.offset - met1.pitch / 2) > EPS:
        problems.append(f"met1 tracks at {met1.offset} are not half a pitch off the rails")
    for name in ("li1", "met1", "met2", "met3", "met4", "met5"):
        direction = getattr(rules.tracks, name).direction
        if direction not in ("horizontal", "vertical"):
            problems.append(f"{name} tracks run {direction!r}")

    # Routing layers and the vias between them
    for name in ROUTING_LAYERS:
        layer = getattr(rules.tracks, name)
        if layer.width + layer.spacing > layer.pitch + EPS:
            problems.append(f"{name} wires {layer.width} wide and {layer.spacing} apart do not fit a {layer.pitch} pitch")
        if hasattr(layer, "wide_spacing") and layer.wide_spacing + EPS < layer.spacing:
            problems.append(f"{name} wide spacing {layer.wide_spacing} is less than its spacing {layer.spacing}")
    for index, name in enumerate(VIAS):
        via = getattr(rules.vias, name)
        if (via.below, via.above) != ROUTING_LAYERS[index:index + 2]:
            problems.append(f"via {name} joins {via.below} and {via.above}, not {' and '.join(ROUTING_LAYERS[index:index + 2])}")
    if rules.pins.min_width + EPS < li1.width:
        problems.append(f"pins {rules.pins.min_width} wide are narrower than the li1 width {li1.width}")
    if abs(li1.spacing - rules.draw.li1_space) > EPS:
        problems.append(f"the li1 spacing {li1.spacing} differs from the drawing's li1 spacing {rules.draw.li1_space}")
    mcon = rules.vias.mcon
    if (abs(mcon.cut - rules.draw.mcon) > EPS or abs(mcon.spacing - rules.draw.mcon_space) > EPS
            or abs(mcon.above_end - rules.draw.met1_mcon_end) > EPS or abs(mcon.above_side - rules.draw.met1_mcon_side) > EPS):
        problems.append("the technology LEF's mcon differs from the mcon that the cells draw")
    via1, prim = rules.vias.via, rules.primitives
    if (abs(via1.cut - prim.via) > EPS or abs(via1.spacing - prim.via_space) > EPS
            or abs(via1.below_end - prim.met1_via_end) > EPS or abs(via1.below_side - prim.met1_via_side) > EPS):
        problems.append("the technology LEF's via differs from the via that the devices draw")

    # Free tracks over a cell
    free = free_met1_tracks(rules)
    if len(free) != FREE_TRACKS:
        problems.append(f"the rails leave {len(free)} met1 tracks free, not {FREE_TRACKS}")

    # Pins
    pins = rules.pins
    if pins.min_pitch + EPS < li1.pitch:
        problems.append(f"pins {pins.min_pitch} apart could share an li1 track of pitch {li1.pitch}")
    if pins.min_width > li1.pitch - rules.draw.li1_space + EPS:
        problems.append(f"a pin {pins.min_width} wide leaves no li1 space to the next track")
    if not isinstance(pins.access_min, int) or pins.access_min < 1:
        problems.append(f"access count {pins.access_min} is not a whole number of at least 1")
    reach = [y for y in free if pins.bottom <= y - rules.draw.mcon / 2 + EPS and y + rules.draw.mcon / 2 <= pins.top + EPS]
    if len(reach) < pins.access_min:
        problems.append(f"a full-height pin crosses {len(reach)} free met1 tracks, fewer than {pins.access_min}")

    # Bands, wells and marker
    bands = rules.bands
    if not ascending(0, bands.ndiff_bottom, bands.ndiff_top, rules.wells.nwell_bottom, bands.pdiff_bottom, bands.pdiff_top, site.height):
        problems.append("diffusion bands, nwell edge and row edges are out of order")
    if not (ascending(rules.marker.hvntm_bottom, bands.ndiff_bottom) and ascending(bands.ndiff_top, rules.marker.hvntm_top)):
        problems.append("hvntm does not cover the n diffusion band")
    if not ascending(bands.ndiff_top, bands.gate_contact_bottom, bands.gate_contact_bottom + rules.draw.licon, bands.pdiff_bottom):
        problems.append("the gate contact row does not lie between the bands")
    if not ascending(rules.implants.nsdm_bottom, bands.ndiff_bottom):
        problems.append("nsdm does not reach below the n diffusion band")
    if bands.ndiff_top - bands.ndiff_bottom + EPS < rules.devices.w_min or bands.pdiff_top - bands.pdiff_bottom + EPS < rules.devices.w_min:
        problems.append("a band is narrower than the least device width")

    # Band-filling p strip and the nwell past VPWR
    wells, enclosure = rules.wells, rules.primitives.nwell_enclosure
    if bands.pdiff_fill_top + EPS < bands.pdiff_top or not ascending(bands.pdiff_fill_top, site.height):
        problems.append(f"a band-filling p strip's top at {bands.pdiff_fill_top} um lies below the p band's top "
                        f"{bands.pdiff_top} um or not below the VPWR edge")
    if wells.overhang < -EPS or wells.overhang > site.height - wells.nwell_bottom + EPS:
        problems.append(f"an nwell overhang of {wells.overhang} um past VPWR does not lie within the flipped row's nwell")
    if site.height + wells.overhang - bands.pdiff_fill_top + EPS < enclosure:
        problems.append(f"the nwell {wells.overhang} um past VPWR keeps {site.height + wells.overhang - bands.pdiff_fill_top:.3f} um "
                        f"around a band-filling p strip in a block's top row, less than the nwell enclosure {enclosure} um")

    # Contacts and end caps beside the rails
    draw, rail_li1 = rules.draw, rules.rails.li1_width / 2
    if bands.contact_n_bottom - draw.li1_licon_end - draw.li1_space < rail_li1 - EPS:
        problems.append(f"an n-band contact at {bands.contact_n_bottom} um brings its li1 within the li1 spacing "
                        "of the VGND rail")
    if site.height - rail_li1 - (bands.contact_p_top + draw.li1_licon_end) < draw.li1_space - EPS:
        problems.append(f"a p-band contact up to {bands.contact_p_top} um brings its li1 within the li1 spacing "
                        "of the VPWR rail")
    if bands.contact_n_bottom + draw.licon > bands.ndiff_top - draw.diff_licon_side + EPS:
        problems.append("no contact fits in the n band above its contact line")
    narrow_room = bands.contact_p_top - (bands.pdiff_top - rules.devices.w_min + draw.diff_licon_side)
    if narrow_room + EPS < draw.licon:
        problems.append(f"a {rules.devices.w_min} um p strip with its top at {bands.pdiff_top} um leaves {narrow_room:.3f} um "
                        f"below the contact line at {bands.contact_p_top} um for a {draw.licon} um contact")
    if bands.ndiff_bottom - draw.poly_endcap < draw.poly_space / 2 - EPS:
        problems.append("an n-band end cap comes within the poly spacing of the flipped row's across VGND")
    if site.height - bands.pdiff_fill_top - draw.poly_endcap < draw.poly_space / 2 - EPS:
        problems.append("a p-band end cap comes within the poly spacing of the flipped row's across VPWR")
    if 2 * (site.height - bands.pdiff_fill_top) + EPS < draw.diff_space:
        problems.append("two band-filling p strips facing across VPWR come within the diffusion spacing")

    # n strips near a side edge
    edge = rules.edge_strips
    apart = edge.hvntm_space + 2 * edge.regrow
    if edge.near < bands.edge_clearance - EPS:
        problems.append(f"an edge strip {edge.near} um from the side edge lies inside the edge clearance "
                        f"{bands.edge_clearance} um")
    if not ascending(edge.near, edge.far):
        problems.append(f"the far edge offset {edge.far} um does not lie past the near one {edge.near} um")
    if not ascending(edge.joined, apart):
        problems.append(f"n strips {edge.joined} um apart, which Magic joins, reach the {apart:.3f} um at which "
                        "their grown hvntm stays apart")
    if 2 * edge.far + site.width > edge.joined + EPS:
        problems.append(f"two edge strips {edge.far} um from their edges stand {2 * edge.far + site.width:.3f} um "
                        f"apart across one site, more than the {edge.joined} um at which Magic joins them")
    if 2 * edge.near + 2 * site.width < apart - EPS:
        problems.append(f"two edge strips {edge.near} um from their edges stand {2 * edge.near + 2 * site.width:.3f} um "
                        f"apart across two sites, less than the {apart:.3f} um at which their grown hvntm stays apart")
    if edge.near + edge.reach < apart - EPS:
        problems.append(f"an n strip {edge.reach} um from a side edge stands {edge.near + edge.reach:.3f} um from a "
                        f"neighbour's edge strip, less than the {apart:.3f} um at which their grown hvntm stays apart")
    window = edge.window
    if window < edge.hvntm_width - 2 * edge.regrow - EPS:
        problems.append(f"edge strips that cover the {window:.3f} um edge window bridge into hvntm narrower than "
                        f"the hvntm width {edge.hvntm_width} um")
    if window > rules.devices.w_min + EPS:
        problems.append(f"a least-width n strip of {rules.devices.w_min} um cannot cover the {window:.3f} um edge window")

    # Taps
    taps = rules.taps
    if abs(taps.max_pitch - 2 * taps.max_distance) > EPS:
        problems.append(f"a tap every {taps.max_pitch} um does not keep every diffusion within {taps.max_distance} um")
    if not ascending(taps.ptap_top, rules.marker.hvntm_bottom):
        problems.append("the p-tap band reaches into hvntm")
    if taps.ptap_inset < wells.hvi_enclosure - EPS:
        problems.append(f"the p-tap stands {taps.ptap_inset} um from a side edge, less than the hvi enclosure "
                        f"{wells.hvi_enclosure} um at the end of a row")
    if wells.hvi_below + taps.ptap_bottom < wells.hvi_enclosure - EPS:
        problems.append(f"hvi {wells.hvi_below} um past VGND encloses the p-tap by less than the hvi enclosure "
                        f"{wells.hvi_enclosure} um along an outer VGND edge")
    if -taps.ptap_bottom > taps.ptap_top + EPS:
        problems.append(f"the p-tap reaches {-taps.ptap_bottom} um past VGND, further into the flipped row's strip "
                        f"than the {taps.ptap_top} um it reaches above VGND")

    # p-taps of two tap cells across VGND, one site less than a tap cell apart
    overlap, straddle, neck = ptap_neck(rules)
    if overlap < EPS and -overlap < taps.space_min - EPS:
        problems.append(f"the p-taps of two tap cells across VGND, one site less than a tap cell apart, stand "
                        f"{-overlap:.3f} um apart, less than the tap spacing {taps.space_min} um")
    elif EPS <= overlap < taps.width_min - EPS and neck < taps.width_min - EPS:
        problems.append(f"the p-taps of two tap cells across VGND, one site less than a tap cell apart, meet in a "
                        f"neck {neck:.3f} um wide, less than the tap width {taps.width_min} um")
    if taps.ntap_side < wells.hvi_enclosure - EPS:
        problems.append(f"the n-tap stands {taps.ntap_side} um from a side edge, less than the hvi enclosure "
                        f"{wells.hvi_enclosure} um at the end of a row")
    if not ascending(taps.ntap_top, rules.implants.nsdm_top_tap, site.height):
        problems.append("the tap cell's nsdm does not cover its n-tap below the psdm along VPWR")
    if taps.ntap_top > bands.pdiff_top + EPS:
        problems.append("the n-tap reaches above the p diffusion band")

    # Devices
    if rules.devices.l_min <= 0 or rules.devices.w_min <= 0:
        problems.append("device limits must be positive")

    # Device placement grid and outlines
    prim = rules.primitives
    if abs(2 * prim.grid_x - rules.tracks.met2.pitch) > EPS or abs(2 * prim.grid_y - met1.pitch) > EPS:
        problems.append("the device placement grid is not half the met2 and met1 pitches")
    if 2 * prim.margin < draw.diff_space - EPS:
        problems.append(f"two FET outlines that meet keep {2 * prim.margin:g} um of diffusion spacing, "
                        f"less than {draw.diff_space}")
    if prim.tap_margin < prim.margin - EPS:
        problems.append("a tap keeps less margin to its outline than a FET")
    if prim.tap_width < draw.licon - EPS:
        problems.append("a tap is narrower than its contact")

    # Manufacturing grid
    for dotted, keys in SCHEMA.items():
        section = _section(vars_of(rules), dotted)
        for key in keys:
            value = section[key]
            if key in TEXT_KEYS or key in AREA_KEYS or dotted in ("process", "simulation") or key == "access_min":
                continue
            if not on_grid(value, grid):
                problems.append(f"[{dotted}] {key} = {value} is off the {grid} um grid")
    return problems


def vars_of(space):
    if isinstance(space, SimpleNamespace):
        return {key: vars_of(value) for key, value in vars(space).items()}
    return space


def ptap_neck(rules):
    """Overlap in x and in y, and the neck, of the p-taps of two tap cells across VGND one site less than a tap cell apart."""
    overlap = rules.site.width - 2 * rules.taps.ptap_inset
    straddle = -2 * min(rules.taps.ptap_bottom, 0)
    return overlap, straddle, math.hypot(overlap, straddle)


def sites(rules, width):
    """The whole number of sites in a cell width, or an error."""
    count = width / rules.site.width
    if abs(count - round(count)) > 1e-6 or round(count) < 1:
        raise RulesError(f"width {width} um is not a whole number of {rules.site.width} um sites")
    return int(round(count))


def track_x(rules, index):
    """Centre of li1 track index of a cell, in nm."""
    return nm(rules.tracks.li1.offset) + index * nm(rules.tracks.li1.pitch)


def nm(value):
    """A length in um as a whole number of nanometres, the layout unit."""
    return int(round(value * 1000))


_loaded = None


def load():
    """The package's own rule table, read once."""
    global _loaded
    if _loaded is None:
        _loaded = read(TABLE)
    return _loaded
