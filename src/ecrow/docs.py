"""User guide pages."""

import argparse
import sys
from pathlib import Path

from ecrow import rules as table
from ecrow import sticks

ROOT = Path(__file__).resolve().parents[2]
COMMAND = "PYTHONPATH=src python -m ecrow.docs template"


def n(value):
    """A length as written in the guide."""
    return f"{value:g}"


def heading(text, mark):
    return [text, mark * len(text), ""]


def grid(headers, rows):
    """An rst simple table."""
    rows = [[str(cell) for cell in row] for row in rows]
    widths = [max(len(headers[i]), *(len(row[i]) for row in rows)) for i in range(len(headers))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(headers, widths)).rstrip(), rule]
    lines += ["  ".join(cell.ljust(w) for cell, w in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def track_list(indices):
    indices = list(indices)
    if not indices:
        return "none"
    if len(indices) == 1:
        return str(indices[0])
    return ", ".join(str(i) for i in indices[:-1]) + f" and {indices[-1]}"


# Template numbers

def template_rows(rules):
    site, tracks, rails, pins = rules.site, rules.tracks, rules.rails, rules.pins
    wells, marker, implants, bands, taps, devices = (rules.wells, rules.marker, rules.implants, rules.bands,
                                                     rules.taps, rules.devices)
    free = table.free_met1_tracks(rules)
    reach = [y for y in free if pins.bottom <= y - rules.draw.mcon / 2 and y + rules.draw.mcon / 2 <= pins.top]
    rows = [
        ("Row height", f"{n(site.height)} um, {table.ROW_TRACKS} met1 pitches"),
        ("Site", f"{site.name}, {n(site.width)} by {n(site.height)} um"),
    ]

    # Add the routing tracks
    for name in ("li1", "met1", "met2", "met3", "met4", "met5"):
        track = getattr(tracks, name)
        axis = "x" if track.direction == "vertical" else "y"
        text = f"{track.direction}, {axis} = {n(track.offset)} + k * {n(track.pitch)} um"
        if hasattr(track, "width"):
            text += f", {n(track.width)} um wide"
        if hasattr(track, "spacing"):
            text += f", {n(track.spacing)} um apart"
        if name == "li1":
            text += ", signal pins"
        rows.append((f"{name} tracks", text))
    rows.append(("Free met1 tracks", f"{len(free)} at the edges of every cell, y = {n(free[0])} to "
                 f"{n(free[-1])} um, less the cell's own met1 wires (OBS) inside it"))

    # Add the rails and pins
    rows += [
        ("Rails", f"VGND and VPWR, met1 {n(rails.met1_width)} um and li1 {n(rails.li1_width)} um wide, centred on "
                  "the row edge, each cell drawing the half inside its outline"),
        ("Rail contacts", f"mcon from {n(rails.mcon_bottom)} um off the edge, every {n(rails.mcon_pitch)} um "
                          f"from x = {n(rails.mcon_offset)} um"),
        ("Signal pins", f"{pins.layer} bars at least {n(pins.min_width)} um wide from y = {n(pins.bottom)} to "
                        f"{n(pins.top)} um, on tracks at least {n(pins.min_pitch)} um apart"),
        ("Pin access", f"at least {pins.access_min} free met1 tracks, and a full-height pin crosses {len(reach)}"),
    ]

    # Add the wells, marker and implants
    rows += [
        ("nwell", f"y = {n(wells.nwell_bottom)} um to {n(wells.overhang)} um past the top edge "
                  f"(y = {n(round(site.height + wells.overhang, 3))} um), full width"),
        ("hvi", f"the whole cell, {n(wells.overhang)} um past the top edge as the nwell, and "
                f"{n(wells.hvi_below)} um past the bottom edge"),
        ("hvntm", f"y = {n(marker.hvntm_bottom)} to {n(marker.hvntm_top)} um, full width, in every cell"),
        ("nsdm", f"y = {n(implants.nsdm_bottom)} to {n(wells.nwell_bottom)} um, and "
                 f"{n(implants.psdm_top_tap)} to {n(implants.nsdm_top_tap)} um in the tap cell"),
        ("psdm", f"y = {n(wells.nwell_bottom)} um to the top edge, and in the tap cell "
                 f"{n(implants.psdm_bottom_tap)} to {n(implants.psdm_top_tap)} um and "
                 f"{n(implants.nsdm_top_tap)} um to the top edge"),
    ]

    # Add the diffusion bands and gate contacts
    rows += [
        ("n diffusion band", f"y = {n(bands.ndiff_bottom)} to {n(bands.ndiff_top)} um "
                             f"({n(round(bands.ndiff_top - bands.ndiff_bottom, 3))} um)"),
        ("p diffusion band", f"y = {n(bands.pdiff_bottom)} to {n(bands.pdiff_top)} um "
                             f"({n(round(bands.pdiff_top - bands.pdiff_bottom, 3))} um)"),
        ("Band-filling p strip", f"y = {n(bands.pdiff_bottom)} to at most {n(bands.pdiff_fill_top)} um "
                                 f"({n(round(bands.pdiff_fill_top - bands.pdiff_bottom, 3))} um)"),
        ("Gate contact row", f"licon at y = {n(bands.gate_contact_bottom)} to "
                             f"{n(round(bands.gate_contact_bottom + rules.draw.licon, 3))} um, the only poly contacts"),
        ("Side clearance", f"diffusion {n(bands.edge_clearance)} um from the side edges"),
        ("Contact lines", f"contacts of a net other than the rail's at or above {n(bands.contact_n_bottom)} um "
                          f"in the n band and at or below {n(bands.contact_p_top)} um in the p band"),
    ]

    # Add the taps, devices and simulation steps
    rows += [
        ("Tap spacing", f"every diffusion within {n(taps.max_distance)} um of a tap, so tap cells at most "
                        f"{n(taps.max_pitch)} um apart"),
        ("p-tap", f"y = {n(taps.ptap_bottom)} to {n(taps.ptap_top)} um, {n(taps.ptap_inset)} um in from the sides"),
        ("n-tap", f"y = {n(taps.ntap_bottom)} to {n(taps.ntap_top)} um, {n(taps.ntap_side)} um in from the sides"),
        ("Devices", f"{devices.nfet} and {devices.pfet}"),
        ("Device limits", f"L at least {n(devices.l_min)} um, W at least {n(devices.w_min)} um"),
        ("Simulation steps", f"{n(rules.simulation.delay_step)} ns for delays, "
                             f"{n(rules.simulation.constraint_step)} ns for constraints, "
                             f"{n(rules.simulation.bench_step)} ns for benches"),
    ]
    return rows


def routing_rows(rules):
    rows = []
    for name in table.ROUTING_LAYERS:
        layer = getattr(rules.tracks, name)
        wide = f"{n(layer.wide_spacing)} um from {n(layer.wide_width)} um" if hasattr(layer, "wide_spacing") else ""
        rows.append((name, n(layer.width), n(layer.spacing), wide or "none", n(layer.area)))
    return rows


def via_rows(rules):
    rows = []
    for name in table.VIAS:
        via = getattr(rules.vias, name)
        rows.append((name, f"{via.below} to {via.above}", n(via.cut), n(via.spacing),
                     f"{n(via.below_side)} / {n(via.below_end)}", f"{n(via.above_side)} / {n(via.above_end)}"))
    return rows


def drawing_rows(rules):
    draw = rules.draw
    sizes = sticks.element_widths(rules, rules.devices.l_min)
    pad = draw.licon + 2 * draw.poly_licon_side
    return [
        ("Contact (licon)", f"{n(draw.licon)} um square, {n(draw.licon_space)} um apart"),
        ("Diffusion contact to gate", f"{n(draw.licon_gate_space)} um"),
        ("Diffusion around a contact", f"{n(draw.diff_licon_end)} um at the end, {n(draw.diff_licon_side)} um "
                                       "at the sides"),
        ("Diffusion past a gate", f"{n(draw.diff_gate_overhang)} um"),
        ("Diffusion spacing", f"{n(draw.diff_space)} um"),
        ("Poly width and spacing", f"{n(draw.poly_width)} um and {n(draw.poly_space)} um"),
        ("Poly end cap", f"{n(draw.poly_endcap)} um"),
        ("Poly to diffusion", f"{n(draw.poly_diff_space)} um"),
        ("Poly around a poly contact", f"{n(draw.poly_licon_side)} um, {n(draw.poly_licon_end)} um along y"),
        ("Poly contact to diffusion", f"{n(draw.poly_licon_ndiff_space)} um (n), "
                                      f"{n(draw.poly_licon_pdiff_space)} um (p)"),
        ("li1 spacing", f"{n(draw.li1_space)} um"),
        ("Contacted end of a strip", f"{n(sizes['end'] / 1000)} um"),
        ("Contacted node between gates", f"{n(sizes['contact'] / 1000)} um"),
        ("Series node between gates", f"{n(sizes['series'] / 1000)} um"),
        ("Gate contact pad", f"{n(round(pad, 3))} um wide, one per li1 track"),
    ]


# Band-filling pfet

# Delays of ecrow__inv_1 before and after its pfet filled the band, from make bench-inv_1 (extracted netlist, tt,
# 3.3 V, 25 C, a 0.12 ns ramp on A, 10 fF on Y)
INVERTER_DELAYS = [
    ("7ec5aa3", 0.75, 1.375, 135.9, 111.9),
    ("4162481", 0.75, 1.47, 129.8, 112.7),
]

# Extracted widths sweep of ecrow__inv_1 at the same point, each variant built and extracted by signoff on its own
# copy of commit 4162481 with the two widths edited in the layout source and the schematic
INVERTER_SWEEP = [
    (0.75, 1.375, 135.9, 111.9),
    (0.75, 1.42, 133.0, 112.2),
    (0.75, 1.47, 129.8, 112.7),
    (0.6, 1.47, 128.4, 131.8),
    (0.65, 1.47, 128.9, 124.5),
    (0.85, 1.47, 130.7, 102.7),
]


# Latch timing at the targets' point, from python3 benches/latch_study/study.py NETLIST (tt, 3.3 V, 25 C, 0.12 ns
# ramps, 10 fF on Q), each run on the commit named in LATCH_RUN
LATCH_RUN = "738bdff"
LATCH_TARGET = (0.477, 0.534, 0.348, 0.422, 0.100, 0.262, -0.055, -0.157, 0.365, 2.54, 2.44)
LATCH_STUDY = [
    ("A, as in the first stick diagram", (0.370, 0.530, 0.399, 0.540, 0.286, 0.321, -0.229, -0.309, 0.316, 1.71, 2.98)),
    ("B, A with a second clock inverter", (0.508, 0.542, 0.403, 0.540, 0.088, 0.338, -0.073, -0.285, 0.337, 1.71, 1.80)),
    ("B resized", (0.449, 0.421, 0.342, 0.408, 0.081, 0.255, -0.062, -0.227, 0.264, 2.26, 2.38)),
    ("ecrow__dlxtp_1, schematic", (0.431, 0.415, 0.314, 0.393, 0.089, 0.252, -0.064, -0.229, 0.272, 2.21, 2.11)),
    ("ecrow__dlxtp_1, extracted", (0.613, 0.562, 0.385, 0.484, 0.070, 0.307, -0.044, -0.298, 0.384, 3.03, 3.03)),
    ("ecrow__dlxtp_1, extracted, edge strip at the band's top",
     (0.610, 0.560, 0.385, 0.484, 0.073, 0.309, -0.047, -0.300, 0.383, 3.03, 2.88)),
]
EDGE_STRIP_RUN = "e43e771"


def latch_section():
    lines = heading("Latch topology", "-")
    lines += [
        "The latch was chosen by simulation before it was drawn. The table compares the stick diagram's first "
        "circuit (A, in which GATE drives the input and feedback stages directly), a circuit with a second clock "
        "inverter (B, in which GATE drives only the first inverter), B resized on the schematic, the drawn cell's "
        "schematic and the drawn cell as signoff extracts it. The targets are the published tt, 3.3 V figures of "
        "SkyWater's thick-oxide latch of the same 17 sites. Setup, hold and pulse width follow the pass criteria "
        "of the characterisation page, found by bisection to 1 ps. Capacitances are charge over swing, with GATE "
        "high for D.",
        "",
        f"The figures were printed by ``python3 benches/latch_study/study.py NETLIST`` on commit ``{LATCH_RUN}``, "
        "at tt, 3.3 V and 25 C, with 0.12 ns ramps (0.072 ns from 20 % to 80 %) and 10 fF on Q. Times are in ns "
        "and capacitances in fF.",
        "",
    ]
    header = ["Circuit", "GATE to Q rise/fall", "D to Q rise/fall", "Setup rise/fall", "Hold rise/fall",
              "Pulse", "D cap", "GATE cap"]

    def row(label, figures):
        gq_r, gq_f, dq_r, dq_f, su_r, su_f, ho_r, ho_f, pulse, d_cap, gate_cap = figures
        return (label, f"{gq_r:.3f} / {gq_f:.3f}", f"{dq_r:.3f} / {dq_f:.3f}", f"{su_r:.3f} / {su_f:.3f}",
                f"{ho_r:.3f} / {ho_f:.3f}", f"{pulse:.3f}", f"{d_cap:.2f}", f"{gate_cap:.2f}")

    lines += grid(header, [row("Target", LATCH_TARGET)] + [row(label, figures) for label, figures in LATCH_STUDY])
    lines += [
        "The netlists are ``benches/latch_study/candidate_a.cdl``, ``candidate_b.cdl`` and "
        "``candidate_b_sized.cdl``, the cell's schematic ``cells/ecrow__dlxtp_1/ecrow__dlxtp_1.cdl`` and "
        "``build/extracted/ecrow__dlxtp_1.spice``. The pulse width is the greater of Q rising and Q falling. "
        f"The last row was printed in the same way on commit ``{EDGE_STRIP_RUN}``, after the latch's first n strip "
        "moved to the top of the n band for the edge window. It changed each figure by 3 ps at most and took "
        "0.15 fF off GATE.",
        "",
        "A is fast from GATE to Q, but it misses D to Q, needs a setup of 0.286 ns for D rising and loads GATE "
        "with 2.98 fF, because GATE drives both clocked stages. B closes both stages one inverter delay later, "
        "which brings setup for D rising to 0.088 ns and GATE to 1.80 fF, so the cell is B. The drawn sizes follow "
        "from the strips: the clock inverter from GATE to GN has a strip of its own (0.42 um n, 0.84 um p), the "
        "second clock inverter, both clocked stages and the MB inverter share one strip (0.53 um n and 0.84 um p, "
        "the widest that the jogs allow), and the output inverter fills both bands (1.07 um and 1.47 um).",
        "",
        "The schematic of the drawn cell meets every target. Extracted, it misses nine of the eleven, because "
        "the wiring adds 1 to 2.7 fF to each inner node (GN carries the most). The misses are listed in "
        "``signoff/pending`` with their measured values.",
        "",
    ]
    return lines



# Clock gate timing at the targets' point, from python3 benches/icg_study/study.py NETLIST (tt, 3.3 V, 25 C, 0.12 ns
# ramps, 10 fF on GCLK). The candidates ran on ICG_STUDY_RUN, the drawn cell on ICG_CELL_RUN.
ICG_STUDY_RUN = "172665d"
ICG_CELL_RUN = "366f97c"
ICG_TARGET = (0.294, 0.278, 0.140, 0.125, 0.355, 0.090, None, None, 0.307, None, 5.30, 2.13)
ICG_STUDY = [
    ("A, direct clock, NAND 0.75 / 1.1 um", (0.209, 0.205, 0.128, 0.101, 0.257, 0.254, -0.117, -0.208, 0.304, 0.260,
                                             5.91, 1.72)),
    ("A, NAND 0.55 / 0.84 um", (0.225, 0.219, 0.131, 0.104, 0.237, 0.250, -0.113, -0.208, 0.304, 0.278, 5.15, 1.72)),
    ("B, buffered latch clock", (0.209, 0.205, 0.127, 0.101, 0.255, 0.171, -0.105, -0.127, 0.336, 0.259, 4.87, 1.72)),
    ("B, latch 0.53 / 0.84 um, NAND 0.55 / 0.84 um", (0.224, 0.219, 0.130, 0.104, 0.226, 0.155, -0.105, -0.106, 0.316,
                                                      0.276, 4.11, 2.21)),
    ("B, NAND and GCLK inverter on one strip", (0.215, 0.187, 0.128, 0.098, 0.272, 0.169, -0.108, -0.129, 0.353, 0.272,
                                                5.44, 1.72)),
    ("C, NAND also on the buffered clock", (0.403, 0.411, 0.132, 0.105, 0.109, 0.078, -0.105, -0.064, 0.501, 0.247,
                                            1.80, 2.21)),
]
ICG_CELL = [
    ("ecrow__dlclkp_1, schematic", (0.192, 0.210, 0.126, 0.103, 0.221, 0.229, -0.116, -0.204, 0.292, 0.239, 5.95,
                                    2.21)),
    ("ecrow__dlclkp_1, extracted", (0.236, 0.261, 0.141, 0.119, 0.318, 0.320, -0.140, -0.274, 0.448, 0.274, 9.93,
                                    2.97)),
]


def clock_gate_section():
    lines = heading("Clock gate topology", "-")
    lines += [
        "The clock gate was weighed by simulation in two steps. Before it was drawn, its first schematic (A, in "
        "which CLK drives the CLKN inverter, the latch's MP3 and MN4 and the NAND, six gates in all) was compared "
        "with buffered clocks (B, in which MP3 and MN4 take CLKB, made from CLKN by a second inverter, and C, in "
        "which the NAND takes CLKB too) and with resized versions. The drawn cell was then measured on its "
        "schematic and as signoff extracts it. The targets are the published tt, 3.3 V figures of SkyWater's "
        "thick-oxide clock gate of the same 21 sites. Setup, hold and pulse widths follow the clock-gate pass "
        "criteria of the characterisation page, found by bisection to 1 ps. Capacitances are charge over swing, "
        "CLK with the latched enable high and GATE with CLK low.",
        "",
        "The figures were printed by ``python3 benches/icg_study/study.py NETLIST`` at tt, 3.3 V and 25 C, with "
        "0.12 ns ramps (0.072 ns from 20 % to 80 %) and 10 fF on GCLK, on commit "
        f"``{ICG_STUDY_RUN}`` for the candidates and on commit ``{ICG_CELL_RUN}`` for the drawn cell. Times are "
        "in ns and capacitances in fF. The low width is the greater of the two GATE directions.",
        "",
    ]
    header = ["Circuit", "CLK to GCLK rise/fall", "GCLK slew rise/fall", "Setup rise/fall", "Hold rise/fall",
              "Low width", "High width", "CLK cap", "GATE cap"]

    def pair(a, b):
        return "" if a is None else f"{a:.3f} / {b:.3f}"

    def one(value, digits=3):
        return "" if value is None else f"{value:.{digits}f}"

    def row(label, figures):
        clk_r, clk_f, slew_r, slew_f, su_r, su_f, ho_r, ho_f, low, high, clk_cap, gate_cap = figures
        return (label, pair(clk_r, clk_f), pair(slew_r, slew_f), pair(su_r, su_f), pair(ho_r, ho_f), one(low),
                one(high), one(clk_cap, 2), one(gate_cap, 2))

    lines += grid(header, [row("Target", ICG_TARGET)] + [row(label, figures) for label, figures in ICG_STUDY + ICG_CELL])
    lines += [
        "The candidates are the netlists of ``benches/icg_study`` (``candidate_a.cdl``, ``candidate_a_nand.cdl``, "
        "``candidate_b.cdl``, ``candidate_b_sized.cdl``, ``candidate_b_fill.cdl`` and ``candidate_c.cdl``), and "
        "the drawn cell's are ``cells/ecrow__dlclkp_1/ecrow__dlclkp_1.cdl`` and "
        "``build/extracted/ecrow__dlclkp_1.spice``.",
        "",
        "The buffered clock takes 80 to 90 ps off the setup of GATE falling and up to 1 fF off CLK, but its low "
        "width is 30 to 50 ps longer, which goes with the latch's MP3 and MN4 switching two inverter delays after "
        "CLK, and the CLKB inverter needs 0.78 um of the n band that the GCLK inverter's own strips take. C meets the "
        "setup only by clocking the NAND two inverters later, which costs 0.2 ns of CLK to GCLK. The cell is "
        "therefore A, the direct clock, with a smaller NAND (0.8 um nfets and 0.84 um pfets), the GCLK inverter on "
        "band-filling strips of its own (0.75 um and 1.47 um), and the latch at 0.53 um n and 0.84 um p, the widest "
        "that its jogs allow. The NAND's nfets stop at 0.8 um because at 0.9 um the cell failed Magic's hvntm.2 "
        "beside the latch across one site (doc/design_review.rst).",
        "",
        "The schematic of the drawn cell misses the setup of GATE falling and the capacitances of CLK and GATE. "
        "Extracted, it also misses the low width, and GCLK's rise slew by 1 ps, because the wiring of CLK, whose met1 "
        "runs across the cell, adds 3.2 fF, and the wiring of CLKN, M and EN adds 1.4 to 1.8 fF each. The misses are "
        "listed in ``signoff/pending`` with their measured values.",
        "",
    ]
    return lines

def band_filling_section(rules):
    site, wells, bands, draw = rules.site, rules.wells, rules.bands, rules.draw
    cap_top = round(bands.pdiff_fill_top + draw.poly_endcap, 3)
    enclosure = round(site.height + wells.overhang - bands.pdiff_fill_top, 3)
    narrow_room = round(bands.contact_p_top - (bands.pdiff_fill_top - rules.devices.w_min + draw.diff_licon_side), 3)
    lines = heading("Band-filling pfet", "-")
    lines += [
        f"A p strip that fills the band from its bottom may reach {n(bands.pdiff_fill_top)} um, so a pfet is at most "
        f"{n(round(bands.pdiff_fill_top - bands.pdiff_bottom, 3))} um wide in one finger. Its end cap then reaches "
        f"{n(cap_top)} um, and the end cap of the same pfet in the flipped row above keeps the "
        f"{n(draw.poly_space)} um poly spacing (poly.2) to it across VPWR. The nwell reaches {n(wells.overhang)} um "
        f"past VPWR, so that such a pfet in the top row of a block, where no flipped row continues the nwell, keeps "
        f"{n(enclosure)} um of nwell above it against the 0.33 um of Magic's diff/tap.17.",
        "",
        f"Every narrower p strip keeps its top at or below {n(bands.pdiff_top)} um. A signal contact must stay at "
        f"or below the contact line of {n(bands.contact_p_top)} um, so a raised strip loses room below that line. "
        f"A {n(rules.devices.w_min)} um strip against {n(bands.pdiff_fill_top)} um would leave {n(narrow_room)} um for "
        f"a {n(draw.licon)} um contact, and strips of 0.735 to 0.825 um and 1.075 to 1.165 um would lose one signal "
        "contact of two or three.",
        "",
        "The inverter's pfet fills the band. Its delays below come from the deck of ``make bench-inv_1`` "
        "(tt, 3.3 V, 25 C, a 0.12 ns ramp on A and 10 fF on Y), run on the netlist that ``signoff extract`` wrote "
        "from each commit named:",
        "",
    ]
    lines += grid(["Run", "nfet W (um)", "pfet W (um)", "Rise (ps)", "Fall (ps)"],
                  [(f"commit {commit}", n(nw), n(pw), f"{rise:.1f}", f"{fall:.1f}")
                   for commit, nw, pw, rise, fall in INVERTER_DELAYS])
    lines += [
        "The widths were chosen from a sweep at the same point. Each variant was drawn, extracted by "
        "``signoff extract`` and simulated on its own copy of commit 4162481, with the two widths edited in the "
        "layout source and the schematic. The widest pfet gives the fastest rise at almost no cost in fall. No "
        "nfet width is better on both edges than 0.75 um, so the nfet stays.",
        "",
    ]
    lines += grid(["nfet W (um)", "pfet W (um)", "Rise (ps)", "Fall (ps)"],
                  [(n(nw), n(pw), f"{rise:.1f}", f"{fall:.1f}") for nw, pw, rise, fall in INVERTER_SWEEP])

    # Tabulate the shapes past the outline
    lines += heading("Shapes past the outline", "-")
    lines += [
        "Four layers reach past a cell's outline. In a block the nwell and hvi lie inside the nwell and hvi of "
        "the flipped row above VPWR, the hvi past VGND lies inside the hvi of the flipped row below, and the tap "
        "cell's psdm and p-tap lie in the strip along VGND in which no other cell draws an implant or a diffusion. "
        "At the edge of a block's core they reach out of the core, so the core must keep at "
        "least this margin to the die edge. A cell's width is its outline's, which these shapes leave "
        "unchanged, and the specification's size rows hold the width.",
        "",
    ]
    lines += grid(["Layer", "Cells", "Edge", "Reach (um)"], [
        ("nwell", "every row cell", "VPWR", n(wells.overhang)),
        ("hvi", "every row cell", "VPWR", n(wells.overhang)),
        ("hvi", "every row cell", "VGND", n(wells.hvi_below)),
        ("psdm", "ecrow__tap_1", "VGND", n(-rules.implants.psdm_bottom_tap)),
        ("tap", "ecrow__tap_1", "VGND", n(-rules.taps.ptap_bottom)),
    ])
    return lines


# n strips near a side edge

def edge_strip_section(rules):
    edge, bands, site = rules.edge_strips, rules.bands, rules.site
    apart = round(edge.hvntm_space + 2 * edge.regrow, 3)
    bottom = round(bands.ndiff_top - edge.window, 3)

    def span(offsets, sites):
        low, high = (round(2 * offset + sites * site.width, 3) for offset in offsets)
        return f"{n(low)} to {n(high)}"

    lines = heading("n strips near a side edge", "-")
    lines += [
        f"Magic does not read the drawn hvntm. Its DRC deck grows hvntm again by {n(edge.regrow)} um around every "
        f"MV n diffusion under poly, bridges two shapes that are closer than the {n(edge.hvntm_space)} um hvntm "
        f"spacing and closes notches. Two n strips of neighbouring cells at most {n(edge.joined)} um apart are "
        f"therefore joined into one hvntm shape, and strips {n(apart)} um or more apart stay apart. At 1.065 um, "
        "between the two, the grown shapes lie 0.695 um apart and fail hvntm.2. Where two strips are joined, the "
        f"bridge must be at least the {n(edge.hvntm_width)} um hvntm width, so the strips must overlap by "
        f"{n(edge.window)} um in y.",
        "",
        f"The template keeps the strips of neighbouring cells out of both faults. An n strip within {n(edge.reach)} um "
        f"of a side edge sits exactly {n(edge.near)} or {n(edge.far)} um from that edge and covers the top "
        f"{n(edge.window)} um of the n band (y = {n(bottom)} to {n(bands.ndiff_top)} um). Every other n strip keeps "
        f"at least {n(edge.reach)} um from both side edges. The stick model stands such an edge strip against the "
        "top of the n band and refuses a diagram that breaks the rule, and a unit test holds every drawn cell to "
        "it. Across any gap the strips of two cells then lie at one of these distances:",
        "",
    ]
    lines += grid(["Placement", "Distance (um)", "In Magic"], [
        ("Edge strips of abutting cells", span((edge.near, edge.far), 0), "joined"),
        ("Edge strips across one site", span((edge.near, edge.far), 1), "joined"),
        ("Edge strips across two sites", span((edge.near, edge.far), 2), "apart"),
        ("An edge strip and any other strip", f"at least {n(round(edge.near + edge.reach, 3))}", "apart"),
    ])
    lines += [
        "The rule was found on a legal placement. In a flipped row, ecrow__dlxtp_1 mirrored, one ecrow__fill_1 "
        "and ecrow__inv_1 failed hvntm.1, because the latch's first n strip lay on the bottom of the band "
        "(y = 0.625 to 1.045 um) and Magic's bridge to the inverter's strip left a 0.23 um sliver beside the "
        "latch's middle strip. The upright mirror image was clean. The gap array of doc/corners.rst holds that "
        "placement and every other ordered pair of cells across gaps of up to two sites.",
        "",
    ]
    return lines


# Stick diagram sections

def diagram_section(result, rules):
    diagram = result.diagram
    lines = heading(diagram.name, "~")
    lines += [f"{diagram.about}", ""]
    lines += ["::", ""]
    lines += ["   " + line for line in sticks.figure(result, rules)]
    lines += [""]

    # List the transistors
    lines += grid(["Device", "Gate", "Source", "Drain", "W (um)", "L (um)"],
                  [(t["device"], t["gate"], t["source"], t["drain"], n(t["w"]), n(t["l"])) for t in result.transistors])

    # Tabulate the strips and band sums
    rows = []
    for item in result.placed:
        gates = sum(1 for element in item.strip.elements if isinstance(element, sticks.Gate))
        rows.append((item.strip.band, item.strip.text, gates, n(item.x0 / 1000), n(item.width / 1000)))
    lines += grid(["Band", "Strip", "Gates", "x (um)", "Width (um)"], rows)
    rows = []
    for band in sticks.BANDS:
        count = sum(1 for item in result.placed if item.strip.band == band)
        used = result.band_sums[band]
        rows.append((band, count, n(used / 1000), n(result.available / 1000), n((result.available - used) / 1000)))
    lines += grid(["Band", "Strips", "Sum (um)", "Room (um)", "Left (um)"], rows)
    lines += [f"The wider band needs {n(result.need / 1000)} um of the {n(result.available / 1000)} um between the "
              f"side clearances of {diagram.sites} sites, so the diagram fits with "
              f"{n((result.available - result.need) / 1000)} um to spare.", ""]

    # List the split columns
    if result.split_columns:
        rows = [(c["n"], c["n_net"], c["n_track"], c["p"], c["p_net"], c["p_track"], n(c["offset"]))
                for c in result.split_columns]
        lines += ["The split columns, with the track of each gate contact pad:", ""]
        lines += grid(["n gate", "Net", "Track", "p gate", "Net", "Track", "p offset (um)"], rows)

    # Name the pin tracks and the tracks left
    pins = ", ".join(f"{pin} on {track}" for pin, (_, track) in diagram.pins.items())
    free = [track["index"] for track in result.free_tracks]
    if free:
        clear = f"Tracks {track_list(free)} are clear over the full pin height, and every other track"
    else:
        clear = "No track is clear over the full pin height. Every track"
    lines += [f"The pins use tracks {pins}. {clear} is blocked by a contact, pad or crossing of another net.", ""]

    # Tabulate the short pins, jogs, bridges and met1 nets
    rows = [(f"pin {pin}", f"li1 bar from y = {n(bottom)} to {n(top)} um") for pin, (bottom, top) in diagram.extents.items()]
    rows += [(f"pad on track {pad.track}", f"{pad.gates[0]} jogs to it") for pad in diagram.pads if pad.jog]
    rows += [(f"bridge of {bridge.net}", f"poly from track {bridge.tracks[0]} to {bridge.tracks[1]}")
             for bridge in diagram.bridges]
    rows += [(f"net {net}", "joined in met1") for net in diagram.met1]
    if rows:
        lines += ["The diagram also draws these:", ""]
        lines += grid(["Item", "Drawing"], rows)
    return lines


def template_page(rules=None):
    rules = rules or table.load()
    results = [sticks.check(diagram, rules) for diagram in sticks.diagrams()]
    lines = [f".. Generated by `{COMMAND}`; do not edit.", ""]
    lines += heading("Row template", "=")
    lines += [
        "Every ecrow cell is drawn on one row template. A row is a whole number of sites wide and as tall as "
        "the site, with VGND along the bottom edge and VPWR along the top. Rows are flipped in turn, so that two "
        "rows share each rail. The n devices sit in a band above VGND, the p devices in a band below VPWR inside "
        "the nwell, and every gate is contacted in the channel between the two bands. Signal pins are vertical li1 "
        "bars on the li1 tracks, so the router reaches them from any of the free met1 tracks that cross them.",
        "",
        "Only the wells and the tap cell's psdm reach past a cell's outline (see below). The rails are split "
        "along the row edge, and every cell draws only its own half of each rail, so that no metal lies outside "
        "the outline.",
        "",
    ]

    # Tabulate the template numbers
    lines += heading("Template numbers", "-")
    lines += ["All lengths are in um, and every y is measured from the bottom edge of the cell. The numbers are read "
              "from the rule table of the package.", ""]
    lines += grid(["Item", "Value"], template_rows(rules))
    lines += [
        "The contact lines hold the li1 over every contact of a net other than the rail's at the li1 spacing "
        "from the rail li1. A device may still fill its band, as the inverter's pfet does. Its rail contacts "
        "then run to the edge of the band, and its other contacts stop at the line.",
        "",
    ]

    # Explain the band-filling pfet, the shapes past the outline and the n strips near a side edge
    lines += band_filling_section(rules)
    lines += edge_strip_section(rules)

    # Tabulate the technology LEF
    lines += heading("Technology LEF", "-")
    lines += [
        "The technology LEF tech/ecrow.tlef is written from the same table by ``python -m ecrow.techlef``. It "
        "holds the site, the routing layers li1 to met5 on the tracks above, and one via between each pair of "
        "neighbouring layers. li1 is a routing layer so that the router can reach the pins, but a block routes "
        "its signals from met1 up. Every width, spacing and area below is the kit's.",
        "",
    ]
    lines += grid(["Layer", "Width (um)", "Spacing (um)", "Wide spacing", "Least area (um2)"], routing_rows(rules))
    lines += [
        "Each via is written as a fixed via and, above met1, as a generated array for the power grid. An "
        "enclosure is given as side / end, with the end along the track direction of its metal.",
        "",
    ]
    lines += grid(["Via", "Layers", "Cut (um)", "Cut spacing (um)", "Below", "Above"], via_rows(rules))

    # Explain the tap cell
    taps, implants, bands = rules.taps, rules.implants, rules.bands
    overlap, straddle, neck = (round(value, 3) for value in table.ptap_neck(rules))
    lines += heading("Tap cell", "-")
    lines += [
        "Logic cells hold no taps. The tap cell ecrow__tap_1 is two sites wide and holds a p-tap along the VGND "
        "edge, strapped to the rail in li1, and a column of n-tap in the nwell, strapped to VPWR. You place a tap "
        "cell in every row, with no more than the tap spacing of the table between two of them. The latch-up rules of Magic's sky130A technology "
        "file (LU.2 and LU.3) flag any diffusion more than 15 um from a tap of the other type, so the spacing "
        "keeps 1 um in hand.",
        "",
        "The other layers of the row are placed around that p-tap. Magic derives hvntm by growing MV n diffusion "
        "by 0.185 um and cuts it back to 0.185 um from any MV p-tap, so the drawn hvntm starts 0.185 um above the "
        "p-tap and the n band starts 0.185 um above the hvntm edge. The stripe runs through every cell, fill and "
        "tap cells included, so that hvntm never leaves a gap narrower than its 0.7 um spacing between two cells. "
        "The nwell edge keeps the 0.34 um that n diffusion "
        "needs from the nwell, and the p band starts 0.33 um inside it, the nwell's enclosure of MV p diffusion.",
        "",
        "The tap cell swaps the implants. Its psdm covers the p-tap, which crosses the cell edge, so the psdm "
        "runs across the edge into the neighbouring row. Apart from the nwell and hvi that every cell draws past "
        "its outline, the psdm and the p-tap are the only shapes of the tap cell outside it. The psdm reaches the "
        "height at which nsdm begins in every logic cell, so a tap cell in the flipped row below never overlaps "
        "the nsdm of a logic cell above it, and each half is the 0.38 um minimum implant width on its own.",
        "",
        f"The p-tap stands {n(taps.ptap_inset)} um in from the side edges and reaches {n(-taps.ptap_bottom)} um "
        f"past VGND, and hvi reaches {n(rules.wells.hvi_below)} um past VGND, so the p-tap keeps the kit's "
        f"{n(rules.wells.hvi_enclosure)} um hvi enclosure of diffusion and taps (diff/tap.22) at the end of a row "
        "and along a block's outer VGND edge, where no other cell's hvi continues. Every cell draws the hvi past "
        "VGND, so that hvi along such an edge stays straight and two tap cells one fill site apart leave no notch "
        "in it.",
        "",
        f"A tap cell in the flipped row, placed one site less than its width along, overlaps this p-tap by "
        f"{n(overlap)} um in x, and the two p-taps merge into one shape. Because both cross VGND, they also "
        f"overlap by {n(straddle)} um in y, and the neck between them is {n(neck)} um wide, against the kit's "
        f"{n(taps.width_min)} um tap width (difftap.1). Two p-taps that ended at VGND would meet along "
        f"{n(overlap)} um of edge only, and both decks flag that neck.",
        "",
        f"Along VPWR the tap cell keeps psdm, as every other cell does. Its n-tap ends at {n(taps.ntap_top)} um "
        f"and its nsdm at {n(implants.nsdm_top_tap)} um, so the psdm above is the 0.38 um minimum implant width. "
        "An nsdm that reached the VPWR edge would meet the nsdm of a tap cell placed diagonally in the flipped row "
        "above at a single corner, with psdm in the other two quarters, and the kit's KLayout deck flags such a "
        "corner as an implant width and spacing fault.",
        "",
        f"Every row begins and ends with a tap or fill cell. A logic cell may draw p diffusion as close as "
        f"{n(bands.edge_clearance)} um to its side edge, and at the end of a row nothing continues the nwell "
        "beyond it, so Magic's 0.33 um nwell enclosure of MV p diffusion (diff/tap.17) would fail. Nothing "
        f"continues the hvi either, and the kit's {n(rules.wells.hvi_enclosure)} um hvi enclosure of diffusion "
        "(diff/tap.22) would fail for n and p diffusion alike.",
        "",
    ]

    # Describe the stick diagrams
    lines += heading("Stick diagrams", "-")
    lines += [
        "The two densest cells of the library, the latch ecrow__dlxtp_1 and the clock gate ecrow__dlclkp_1, "
        "are drawn below as stick diagrams in the widths that their width limits allow. The diagrams are data in "
        "the package (ecrow.sticks), and every number on this page is computed from them and from the rule "
        "table when the page is written. If you change a diagram or the rule table, write the page again with "
        "the command in its first line. A diagram that does not fit stops the command.",
        "",
        "A diagram is a list of diffusion strips. Each strip is a sequence of nodes and gates, in which a "
        "contacted node is written [NET], a series node without a contact (NET) and a gate DEVICE:NET. A contacted "
        "node written [NET=W] is widened to W um. The width of a strip "
        "follows from the table below, and the strips of a band are placed at the diffusion spacing. A band fits "
        "when its strips, with the spacing between them, take no more than the cell width less the side "
        "clearance on both sides. The wider of the two bands decides the fit.",
        "",
    ]
    lines += grid(["Drawing number", "Value"], drawing_rows(rules))
    lines += [
        "The check also places the strips at the x given in the diagram, with n strips against the bottom of "
        "the n band and p strips against the top of the p band, and then checks the channel and the pins. A p "
        "strip wider than the band fills it from its bottom, up to the band-filling top at most. An n strip near "
        "a side edge stands against the top of the n band instead and is held to the edge offsets above.",
        "",
        "",
        "* Every gate has a poly contact pad in the gate contact row, centred on an li1 track. The pad overlaps "
        "its gate by at least the poly width and joins at most one n gate and one p gate of the same net. A "
        "jogged pad joins one gate that reaches it sideways, as described below.",
        "* The end caps, pads, necks, jogs and bridges of different nets keep the poly spacing, measured along the "
        "axis that separates them most. Pad contacts keep their spacing to n and p diffusion, and jogs keep the "
        "poly-to-diffusion spacing. Shapes of one net that do not touch keep the same spacing unless another "
        "shape of the net fills the gap, because the decks see such a gap as a notch.",
        "* Where an end cap comes within the poly spacing of its own pad, the neck takes the full gate width, so "
        "that no notch is left between cap and pad.",
        f"* The outer end cap of every gate, below an n strip or above a p strip, keeps "
        f"{n(rules.draw.poly_space / 2)} um from its row edge, half the poly spacing. The flipped row mirrors its "
        "end caps across the same edge, so the two rows keep the full spacing between them.",
        f"* A contact of a net other than the rail's stays inside its contact line, at or above "
        f"{n(bands.contact_n_bottom)} um in the n band or at or below {n(bands.contact_p_top)} um in the p band, "
        f"with {n(rules.draw.diff_licon_side)} um of diffusion around it. A strip that leaves too little room "
        "there for one contact is refused. Rail contacts fill their strip and are strapped to the rail.",
        f"* The rail li1, which every cell draws {n(rules.rails.li1_width / 2)} um deep along its bottom and top "
        "edges, and the contact straps, pad straps, pin bars and channel crossings of different nets keep the li1 "
        "spacing.",
        "* An input pin lies on a pad of its own net, and an output pin passes over a contact of its net in "
        "every band that has one. A pin bar runs over the full pin height unless the diagram gives it a bottom "
        "and a top. A shorter bar must still reach its pad or its packed contacts and span the access count of "
        "free met1 tracks, each with room for the landing of an mcon.",
        "* Every internal net that is contacted in both bands crosses the channel in li1 on a named track, and "
        "no full-height pin bar separates the contacts, pads and crossing of another net. Internal nets are "
        "wired in li1, except the nets that the diagram lists under met1, which the cell joins with short met1 "
        "wires that its LEF shows as OBS. An input pin's net may be listed too, and its met1 is OBS as well, so "
        "the pin's access is counted on its li1 bar alone.",
        "",
        "The paths of the internal nets inside the bands are not drawn, so the check does not prove that the "
        "li1 between a net's contacts, pads and crossing can be routed, nor that a short pin bar leaves a lane "
        "past its end. The check also places each crossing on its named track, while a cell may draw it over its "
        "own contacts, a little off the track. The cell's own DRC and LVS hold those paths. The npc layer must be drawn as one stripe "
        "along the gate contact row, because the pads on neighbouring tracks are closer than the npc spacing.",
        "",
        "A split column is a place where an n gate and the p gate above it carry different nets, as the clock "
        "gates of every clocked inverter do. It needs two pads on different tracks, one for each gate. A pad "
        "must overlap its own gate by the poly width, which leaves a 0.5 um gate a range of 0.47 um for the pad "
        "centre, less than the track pitch. One gate of the column therefore keeps a straight pad, and the other "
        "is offset with its strip (the p offset in the tables) or jogs to a free track. A jogged gate runs on at "
        "full width past its diffusion to a bar one poly spacing beyond the gate contact row, and a neck of poly "
        "width drops from the bar onto its pad. The jog only fits where the neighbouring gates' end caps keep the "
        "poly spacing to the bar, which limits the strips beside it to a width that leaves the poly spacing "
        "between their end caps and the bar. A pad can overhang its gate and come closer than the poly spacing, "
        "in x, to the next gate of another net. That is allowed only because the diffusions stop short of the "
        "channel. The strips are narrower than their bands and are drawn against the rails, so the end caps of the "
        "next gates stay far enough below and above the gate contact row.",
        "",
        "A bridge is a poly strip along the gate contact row that joins two pads of one net, so that li1 of "
        "another net can cross the channel over it. It must end on two pads of its own net.",
        "",
        "In the figures each character stands for 0.08 um. A # is a contacted node, - a series node, and a gate "
        "shows its net between bars. Device names are written outside the strips and contact nets inside them. "
        "The rows in the channel give the track of every pad (by net), crossing and pin, so you can read off "
        "which tracks are left for pins. In the transistor tables a device with a terminal on a rail has its "
        "source there.",
        "",
    ]
    for result in results:
        lines += diagram_section(result, rules)
    lines += latch_section()
    lines += clock_gate_section()
    while lines and lines[-1] == "":
        lines.pop()
    return "\n".join(lines) + "\n"


PAGES = {"template": ("template.rst", template_page)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the pages of the user guide")
    parser.add_argument("pages", nargs="+", choices=sorted(PAGES), help="pages to write")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder of the guide")
    args = parser.parse_args(argv)
    for page in args.pages:
        name, write = PAGES[page]
        path = Path(args.out) / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(write())
        print(f"wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
