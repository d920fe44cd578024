Design review
=============

ecrow's plan went through a design review before any layout was drawn, and a second review of the clock gate, the latches and the abstracts followed. After the first row cells landed, three faults of the template were found and repaired, and the repair was reviewed twice. The device templates of Release 1 were reviewed before they landed, and so were the latch layout and the one-site gap rule. Two fresh reviewers worked cases on the clock gate's layout before it landed, and two more on the tap cell's hvi enclosure. Each finding was raised with a case that fails. The tables below give each failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Where that test belongs to later work, the entry says "not built yet", and the item has a row in ``signoff/pending`` until it is built.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The LEF writer wrote ``CLASS CORE TIEHILO`` for ``ecrow__conb_1``. OpenROAD stops on the token and drops the whole LEF file, so the block cannot link. The LEF/DEF reference allows only TIEHIGH and TIELOW under CORE.
     - serious
     - ``ecrow__conb_1`` is written as CLASS CORE, as the kit's own conb_1 is, and the README gives the reason.
     - The LEF writer refuses any CLASS outside the LEF reference's list (``tests/test_lef.py``), ``ecrow.lefcheck`` refuses it in every committed LEF, and the block flow reads every cell LEF in OpenROAD.
   * - 2
     - The Release 2 block was to be placed at 60 % utilisation with no fill cell. A gap of one or two sites leaves nwell, hvi and hvntm 0.48 um or 0.96 um apart, which breaks nwell.2a (1.27 um), hvi.2a and hvntm.2 (0.7 um), and in Magic's deck nwell.8 (2.0 um) and nwell.4 for an untapped island.
     - serious
     - ``ecrow__fill_1`` and ``ecrow__fill_2`` are brought forward into Release 2, and the block flow fills every free site before routing.
     - signoff's abutment and drc checks on ``ecrow__fill_1`` and ``ecrow__fill_2``, and signoff's routed check (both DRC decks) on ``ecrow_reg8``, whose flow fills every free site.
   * - 3
     - The FET arrays for DRC were bare three by two arrays. Magic's full deck flags n diffusion with no p-tap within 15 um (LU.2), a pfet array also breaks LU.3 and nwell.4, and an untapped body floats in LVS.
     - serious
     - Every primitive test cell and array carries its own taps within 15 um, the FETs inside a guard ring, with the body labelled as a port.
     - signoff's drc and lvs checks on the Release 1 primitives (``signoff/primitives.toml``), on the GDS and on the .mag.
   * - 4
     - Pins were to be compared with Magic's plain ``lef write``, which puts all metal connected to a label into the pin (a bar with an li1 leg comes out as three rectangles, and VGND gains its li1 rail), so the comparison fails on the first cell.
     - serious
     - A pin is its drawn pin shape alone, the rest of its net goes into OBS, and the comparison runs against ``lef write -pinonly``, which the test names.
     - The LEF writer writes the pin bars alone and the rest of each net as OBS (``tests/test_lef.py``), and ``tests/test_lef_magic.py`` compares every cell's LEF with Magic's ``lef write -pinonly``. The tap cell's case is a listed miss, because Magic grows pwell below the cell into VGND (row ``brief:case:tap_pinonly_pwell``).
   * - 5
     - ``ecrow.access`` failed a pin only below two access points. An input bar over nine free met1 tracks that loses one point to a grown OBS still has eight, so the planted fault is not caught.
     - serious
     - The check also counts each pin's points from the GDS and fails any pin whose LEF has fewer.
     - ``ecrow.access`` with the unit case of an OBS over one of three points (``tests/test_access.py``), and the fault ``obs_over_access``, which signoff's faults check requires ``make access`` to catch.
   * - 6
     - One ngspice process per cell and corner, with 7 by 7 constraint tables and a 12-step bisection, needs about 2,800 transients a corner for ``ecrow__dlxtp_1`` alone. That process runs 11 to 26 minutes and cannot be split, and Releases 2 and 3 come to 100 to 200 CPU-minutes, past the 60 minute CI limit on 2 cores.
     - serious
     - A job is one table of one cell at one corner, queued over all cores. Constraint tables are 3 by 3 with a bracketed search of at most 6 steps, seeded from the neighbouring point. The simulation step is fixed in the rule table, and the CI budget is measured on 8 and on 2 cores.
     - The characteriser's job queue and the constraint search of ``ecrow__dlxtp_1``, which takes at most 20 transients a point in place of 6 (``doc/characterisation.rst``), and the timed CI runs on 8 and on 2 cores (``taskset -c 0,1``) kept in ``doc/budget.rst``.
   * - 7
     - With every gate on a 0.24 um grid, the contacted gate pitch of 0.78 um rounds up to 0.96 um. A conventional positive latch then needs 9.60 um against the 8.16 um (17 sites) of its area row, and ``ecrow__dlclkp_1`` needs 22 sites against 21.
     - serious
     - The gate grid is dropped and only pins are held to tracks. Stick diagrams of both latches at the widths of their area rows prove the template. They need one diffusion row in each band: ``ecrow__dlxtp_1`` uses 6.2 um and ``ecrow__dlclkp_1`` 8.35 um of the room inside the side clearances (7.86 um and 9.78 um). Two rows of W = 0.42 um no longer fit the n band, which starts at 0.625 um to keep hvntm clear of the tap cell's p-tap, and are not needed.
     - The stick diagrams in ``doc/template.rst`` and their fit tests (``tests/test_sticks.py``), and ``make area`` on the drawn ``ecrow__dlxtp_1``, 17 sites with the two-inverter clock that the stick diagram now carries. The clock gate is drawn in 21 sites, and signoff's spec row ``dlclkp_1_width`` (10.08 um) holds it.
   * - 8
     - A layout-source fault is planted in a copy of the project. If the build runs the package from the original tree, the copy rebuilds unpatched layout and the GATE and CLK swap passes LVS.
     - moderate
     - Every build step runs the package from the tree that it sits in.
     - The Makefile runs every step with ``PYTHONPATH=$(CURDIR)/src``, and the layout-source fault ``via_cut_removed`` goes from pass to fail in signoff's faults check on ``signoff/primitives.toml``. The fault ``icg_gate_clk_swapped`` swaps the clock gate's GATE and CLK pins in its layout source, and signoff's faults check requires lvs to fail on it.
   * - 9
     - The plan's met1 rails, 0.48 um wide and centred on the cell edge, and taps straddling the rail put metal and implant outside the outline. The locked area row ``inv_1_area`` is measured on the layout's bounding box and failed at 6.552 um2 against 5.8608 um2.
     - serious
     - Each cell draws the half of each rail that lies inside its outline. Two abutted rows join the halves into a 0.59 um rail, and the rail mcons of the two rows are 0.19 um apart across the shared edge.
     - The spec row ``inv_1_area`` (5.8608 um2 in ``signoff run signoff/ecrow.toml --only spec,abutment``) and signoff's abutment check. The rule-table test holds the rail width to the nine free tracks (``tests/test_rules.py``).

Second review
-------------

Every case of the second review concerned a part that was not built yet when it was raised. The rules that fix them are part of the characterisation method in `characterisation.rst <characterisation.rst>`_.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The pass test for the clock gate's setup and hold accepts a runt GCLK pulse, so a GATE edge too close to the rising CLK edge is judged to meet its constraint.
     - serious
     - Where the pulse must be blocked, a point passes only if GCLK stays below 10 % of VDD through the whole CLK high phase. Where it must pass, a full-width pulse is required.
     - The clock gate's setup and hold searches, and the tests in ``tests/test_characterise.py`` that simulate each found point and the point 10 ps past it in a separate deck (``test_clock_gate_constraint_against_its_probes``) and check one setup against a fine sweep.
   * - 2
     - ``ecrow__dlclkp_1`` has no minimum pulse width on CLK, so a CLK low phase too short for the latch to take a new GATE value is never flagged.
     - serious
     - The cell gets min_pulse_width_low and min_pulse_width_high on CLK. The low width is measured with GATE changed both ways during the preceding high phase, and each point is judged by a correctly blocked or full GCLK pulse.
     - The min_pulse_width group of CLK in the clock gate's Liberty, and ``test_clock_gate_high_width_against_its_probes`` and ``test_clock_gate_low_width_against_its_probes`` (both GATE directions).
   * - 3
     - The cell LEFs and the technology LEF carry no antenna data, so the block flow can neither check nor repair antenna ratios.
     - serious
     - The LEF writer writes ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs. The technology LEF gets the antenna ratios, the library gets an antenna diode cell, and the block flow checks and repairs antennas.
     - The antenna areas in ``tests/test_lef.py``, with a hand count on ``ecrow__inv_1``. Not built yet: the antenna ratios in ``tech/ecrow.tlef``, the antenna diode cell, and antenna check and repair in the block flow.
   * - 4
     - The clock-gate bench ``icg_gate_sweep`` had no stated clock slew, load or glitch threshold, so a glitch that shows only at a slow CLK edge or a heavy load, or a runt that never crosses 50 % of VDD, could go uncounted.
     - serious
     - The bench runs at CLK slews of 0.02 ns and 3.5 ns with the smallest and the largest load, reports the worst count, and counts every GCLK excursion above 20 % of VDD.
     - The bench ``icg_gate_sweep``, judged by the spec rows ``icg_glitches`` and ``icg_passed_pulses``, its counting tests in ``tests/test_icg_bench.py`` (a runt just above 20 %, an excursion just below it), and the fault ``icg_latch_phase_inverted``, which signoff's faults check requires ``icg_glitches`` to catch.
   * - 5
     - The latch's setup and hold were to pass when Q settles within 10 % of the reference clock-to-output delay. While GATE is high, the path to Q is from D, and a Q that settles and is then lost as GATE closes still passes.
     - serious
     - Setup is judged by the D-to-Q delay staying within 10 % of its reference. For both setup and hold, Q must keep the intended value until well after GATE has closed.
     - Not built yet: the constraint search of the characteriser on ``ecrow__dlxtp_1``.

Template repair
---------------

These three cases were found by placing, measuring and reviewing the first row cells. Each would have been copied into every cell drawn after them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two ``ecrow__tap_1`` in the two rows that share VPWR, offset by one tap width (0.96 um), the placement that OpenROAD's ``tapcell`` makes. The tap's nsdm reached the VPWR edge where every other cell has psdm, so two nsdm and two psdm regions met at a single corner, and the kit's KLayout deck reported nsdm.1, nsdm.2, psdm.1 and psdm.2 in all four orientation pairs. signoff's abutment check, which places cells only beside and above one another, passed.
     - serious
     - The tap's n-tap ends at 3.565 um, its nsdm runs from 0.38 to 3.69 um, and psdm covers 3.69 um to the VPWR edge, as in every other cell.
     - The corner array ``ecrow_corners`` (`corners.rst <corners.rst>`_) under signoff's drc and lvs checks. On a copy with the tap as landed, drc on the array reported the four rules 54 times each. The fault ``tap_nsdm_at_vpwr`` plants the old implants in a copy on every run, and signoff's faults check requires drc to fail on it.
   * - 2
     - The stick-diagram check left out the rail li1 and the outer poly end caps. A p strip against the top of the p band put the li1 strap of a non-VPWR contact 0.05 um (W = 0.64 um) or 0.11 um (W = 1.1 um) from the VPWR rail li1, against li.3 (0.17 um), and both latch diagrams passed.
     - serious
     - The check draws both rail li1 stripes and holds every outer end cap 0.105 um (half the poly spacing) from its row edge. Contacts of a net other than the rail's stay at or above 0.515 um in the n band and at or below 3.555 um in the p band, a rule now held in the rule table and on the template page. Both diagrams pass again with their strips unchanged.
     - ``tests/test_sticks.py``, with a case just inside and one 0.005 um past each new spacing and a strip too short for one contact inside its line. ``tests/test_rules.py`` holds the contact lines and end caps against the rail li1 and the row edges.
   * - 3
     - The inverter's pfet was 1.25 um against an nfet of 0.75 um. On the extracted cell at tt, 3.3 V, 25 C, 0.072 ns input slew and 10 fF, the rise delay was 142 ps against a fall of 109 ps.
     - moderate
     - The pfet fills the p band (W = 1.375 um) with its drain contacts at or below 3.555 um. A sweep of the nfet from 0.6 to 1.07 um with that pfet found no width better on both edges, so the nfet stays 0.75 um.
     - ``tests/test_cells.py`` holds every contact to its line and the pfet to the band. ``make bench-inv_1`` measures both delays on the extracted and the schematic netlist (table below), and ``tests/test_bench.py`` runs it on the schematic.

The inverter's delays, from ``make bench-inv_1`` on commit 1c861b7 (pfet 1.375 um) and with its netlist variables pointed at a build of commit db0dee7 (pfet 1.25 um), are:

=============  ===========  =========  =========
Pfet W (um)    Netlist      Rise (ps)  Fall (ps)
=============  ===========  =========  =========
1.25           extracted    145.3      110.8
1.25           schematic    133.6      101.5
1.375          extracted    135.9      111.9
1.375          schematic    125.0      102.4
=============  ===========  =========  =========

The schematic carries no junction areas and no wiring, which accounts for its 9 to 12 ps lead on both edges.

Review of the repair plan
-------------------------

Before the repair was drawn, one reviewer built the proposed tap implants (A) and a p band raised to 3.865 um (B) in a copy and ran both decks on single cells, two- and three-row blocks with taps in all four orientations, a block's top row and 56 diagonal tap tiles. Part A held in both decks and part B was dropped.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In a block's top row, whose top edge is VPWR, the nwell ends at 4.07 um, so p diffusion up to 3.865 um is enclosed by 0.205 um against Magic's 0.33 um (diff/tap.17). The KLayout deck has no such rule.
     - serious
     - The p band keeps its top at 3.74 um, so a pfet is at most 1.375 um in one finger.
     - The rule table's band top, signoff's drc on every cell, and signoff's routed check on ``ecrow_reg8``, whose top row is upright.
   * - 2
     - A p strip ending at 3.865 um puts its poly end cap at 3.995 um, 0.15 um from the poly of the flipped row above (poly.2, 0.21 um, both decks).
     - serious
     - Same as 1.
     - ``tests/test_rules.py`` (the end cap against the VPWR edge) and the stick-diagram check.
   * - 3
     - With a 1.5 um pfet, the inverter's drain strap reaches 3.79 um, 0.015 um from the VPWR li1 rail (li.3, 0.17 um).
     - serious
     - Contacts of any net other than VPWR stay at or below 3.555 um in the p band, and at or above 0.515 um in the n band.
     - ``tests/test_cells.py`` and signoff's drc on every cell.
   * - 4
     - The stick-diagram check leaves out the rail li1 and the outer end caps, so it passes latches that would short internal nets to VPWR.
     - serious
     - The check includes the rails and the outer end caps, and both diagrams are proved again.
     - ``tests/test_sticks.py``.
   * - 5
     - The tap cell's psdm lies 0.38 um below its outline.
     - not a fault
     - The tap cell has no area row, and that psdm keeps the p-tap enclosed in a block's bottom row, where no row lies below. The template page says so.
     - none needed

Review of the repair
--------------------

The repair as drawn was reviewed by one reviewer who had the requirements of the template and the change (the tap implants, the contact lines, the stick check, the full-band pfet and the corner array). The reviewer built cases in a copy and ran the kit's KLayout deck and Magic's full rules on each, and netgen on two of them.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A pfet of W = 1.375 um drawn by the device template without a contact window puts its top drain contact at 3.475 to 3.645 um, and its li1 0.08 um from the VPWR rail li1. Both decks report li.3 on the inverter beside a tap.
     - moderate
     - The device template takes a contact window for each terminal, and the inverter keeps its drain contacts at or below 3.555 um.
     - ``tests/test_devices.py`` (a window just large enough for one contact and one 0.005 um smaller) and ``tests/test_cells.py``.
   * - 2
     - A logic cell at the very end of a row, with no tap or fill cell beyond it, leaves its p diffusion 0.185 um inside the nwell's side edge against Magic's 0.33 um (diff/tap.17).
     - serious
     - Every row must begin and end with a tap or fill cell, whose nwell encloses nothing closer than 0.33 um to the side.
     - The block flow places ``ecrow__tap_1`` at both ends of every row, and signoff's routed check judges ``ecrow_reg8`` in Magic's full rules.

The cases that held were: signoff's drc, abutment and lvs on the change; tap cells stacked in three to five rows at every site offset from -3 to +3, with taps at the top and bottom rows of the stack; the same with the new inverter and with fill_1; 13 random arrays of one to nine rows, with random flips, taps at the row ends and the new inverter in seven of them; two random arrays of seven and six rows through netgen; and the new inverter in a block's top row beside a tap and beside a mirrored inverter. None of these placements, which include partial overlaps that the corner array does not place, gave a violation.

Review of the band-filling pfet
-------------------------------

The band-filling pfet lets a pfet that fills the p band reach 3.835 um, with the nwell and hvi of every cell 0.1 um past VPWR. It replaces the fix of entry 1 of the review of the repair plan, which held every p strip at 3.74 um. Entries 1 and 2 below were raised with the change. The change was then reviewed by one reviewer who had its requirements and the change in the working tree (the rule-table keys, the frame, the inverter with W = 1.47 um and the edge array). The reviewer built cases in a copy and ran the kit's KLayout deck and Magic's full rules on each, through signoff's drc. Entry 7 was found by the first whole signoff run of the change.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 0.42 um p strip placed against 3.835 um leaves 0.10 um below the 3.555 um contact line for a 0.17 um contact, so it has no signal contact.
     - serious
     - Only a strip that fills the band from its bottom may reach 3.835 um. Every narrower strip keeps its top at or below 3.74 um, and the rule table holds a least-width strip there to one signal contact.
     - ``tests/test_rules.py`` (the relation just inside and 0.005 um past it, and the table with the band's top at 3.835 um, which is refused with the 0.10 um) and ``tests/test_sticks.py`` (the inverter's 0.42 um strip under the same table).
   * - 2
     - Raised to 3.835 um, pfets of 0.74 to 0.83 um and 1.08 to 1.17 um lose one signal contact. Worked on the 5 nm grid, the ranges are 0.735 to 0.825 um and 1.075 to 1.165 um, and 0.42 to 0.485 um lose their only contact.
     - moderate
     - Same as 1.
     - ``tests/test_sticks.py`` counts the signal contacts of every p strip from 0.42 to 1.375 um at both tops and holds the three ranges.
   * - 3
     - The committed Liberty and Verilog views still described the inverter with its 1.375 um pfet. signoff's arcs check failed 4 of 24 items (tt, rise at 0.05 ns and 160 fF: table 1349 ps, simulation 1269 ps).
     - serious
     - The views were written again and committed with the change.
     - signoff's arcs and rebuilt checks, which CI runs on the views that it has just built.
   * - 4
     - The block's GDS in the working tree was older than the change, so a routed check there judged the old cells.
     - moderate
     - The block was built again. CI always builds it from source before the routed check.
     - signoff's routed check in ``.ci/run`` on a clean clone.
   * - 5
     - The template page held a placeholder row for the inverter's new delays.
     - minor
     - The row was filled from the run that it names.
     - ``tests/test_docs.py`` holds the page to its generator.
   * - 6
     - No relation held the p diffusion spacing across VPWR, 2 x (4.07 - 3.835) = 0.47 um. A table with FET margins of 0.25 um and a diffusion spacing of 0.5 um was accepted.
     - minor
     - The rule table keeps twice the distance from the band-filling top to VPWR at or above the diffusion spacing.
     - ``tests/test_rules.py``, with the spacing at 0.47 um and 0.005 um past it.
   * - 7
     - signoff's spec check measures an area row on the layout's bounding box, which now takes in the wells past VPWR: 6.0048 um2 for ``ecrow__inv_1`` and 10.008 um2 for ``ecrow__conb_1``, against rows of 5.8608 and 9.768 um2. The drawn checks of the same run give ``ecrow__inv_1.area_um2`` as the outline's 5.8608 um2.
     - serious
     - None in the design, because the cells' outlines and sites are unchanged. The two rows stay open as ``tool:`` rows in ``signoff/pending``.
     - ``make area`` held each drawn cell's outline to its area row until the specification replaced the area rows by width rows (``inv_1_width`` and the rest), which signoff's spec check judges on the bounding box's width. ``ecrow.area`` was then removed.

The cases that held were: every partial overlap across VPWR and VGND of ``ecrow__inv_1``, ``ecrow__conb_1`` and ``ecrow__tap_1`` at every site offset, in all four pairs of flips (408 pairs in 53 rows); a test cell with a 0.42 um pfet against 3.74 um facing the three cells and itself across VPWR at every offset (204 pairs), and the same with its drain contacts moved above the contact line, which both decks flagged as li.3; and the block's committed placement streamed again with the new cells, whose upright top row puts the nwell 57.08 um up in a die 64.195 um high, through signoff's routed check. The reviewer also worked by hand the end caps across VPWR (0.21 um apart), the nwell above a band-filling pfet (0.335 um against 0.33 um) and the li1 of a contact at the line (0.17 um from the rail li1), and read that the LEF keeps its size and carries no nwell. The reviewer did not run lvs, pex, the block flow or the unit tests.

Review of the device templates
------------------------------

Before the device templates of Release 1 landed, one reviewer who had the requirements and the change (outlines on the device grid, markers that fill them, the FET straps and joins, the guard ring and the via stack) built 26 layouts from the package in a copy and ran signoff's drc and lvs on them. LVS passed on all 26.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A guard ring around an inner box of one by one or two by two pitches leaves a hole in its implant band narrower than 0.38 um, and the KLayout deck reports psdm.1 or nsdm.1 in the middle of the ring.
     - moderate
     - ``guard_ring`` refuses an inner box under 0.38 um across or up, so its least box is 0.48 um by 0.555 um.
     - ``tests/test_devices.py`` (0.24 um and 0.37 um refused, 0.48 um by 0.555 um drawn).
   * - 2
     - Two nfets one or two pitches apart, across or up, break nsdm.1 (0.38 um) and hvntm.2 (0.7 um), and a p-tap one pitch inside a p-type ring's inner box breaks psdm.1, because the markers stop at the outlines.
     - moderate
     - Templates are placed outline to outline, and ``doc/devices.rst`` gives the least gap for each kind of neighbour.
     - signoff's drc on ``ecrow_placement``, which places nfets three pitches apart across and four up.
   * - 3
     - Two p-taps and two nfets that meet only at one corner, their implants diagonal, fail nsdm.1, psdm.1, hvntm.1 and hvntm.2 in the KLayout deck and hvntm.1 in Magic's.
     - moderate
     - None in the templates. ``doc/devices.rst`` forbids the placement.
     - Not built: no check holds a layout to this rule, and ``signoff/pending`` keeps the case (``brief:case:device_corners``).
   * - 4
     - An nfet over a p-tap placed outline to outline beside a pfet over an n-tap fails diff/tap.9, diff/tap.17, diff/tap.19, diff/tap.20, nwell.1, nwell.2a, nwell.8 and hvi.5 in Magic's deck and the implant spacings in KLayout's.
     - serious
     - A substrate template and a well template keep four pitches across or five up between their outlines, as ``doc/devices.rst`` gives.
     - signoff's drc on ``ecrow_placement``, which places a pfet four pitches beside and five above an nfet.

The cases that held were: FETs of different sizes and both gate sides outline to outline in one ring, with their gate bars facing; pfets of two, three and five fingers beside an n-tap in an n-type ring; nfets and pfets of W = 7 um and L = 2 um; three-finger FETs, whose drains join in met2; rings whose inner box is larger than its content; rings of both types at an inner box of two by three pitches; and via stacks of one to three rows and columns, tiled outline to outline and placed beside a FET.

Review of the latch layout
--------------------------

The latch ``ecrow__dlxtp_1`` is drawn from its stick diagram, and the stick model gained jogged pads, pins with their own ends, nets joined in met1, poly bridges, widened contacted nodes, full-width necks where an end cap nears its pad, and contacts packed against the band's outer edge. Before the change landed, one reviewer who had the requirements of the template and the change in the working tree built cases in a copy. Each changed diagram was drawn with ``ecrow.strips`` and run through the kit's KLayout deck and Magic's full rules on one cell, and one case also through LVS. The reviewer also ran signoff's drc, abutment, lvs and lef on the unchanged copy, which passed, corner and edge arrays included.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The output pin check took the contact window, while the contacts are packed against the band's outer edge. A Q bar ending at 2.45 um passed the model and DRC and failed LVS (MP7's drain cut off), and one ending at 2.50 um failed li.3 against its own strap.
     - serious
     - The check takes the packed contacts.
     - ``test_short_output_must_reach_its_packed_contacts`` in ``tests/test_sticks.py`` (2.45 um and 2.50 um refused).
   * - 2
     - The model skipped shapes of one net, which the decks do not. A jog bar 0.205 um over an end cap of its own net passed the model and failed poly.2 in both decks.
     - moderate
     - Shapes of one net that do not touch keep the spacing unless a third shape of the net fills the gap.
     - ``test_same_net_notch_is_refused`` (0.545 um passes, 0.55 um refused).
   * - 3
     - A pin given the full height by its own ends escaped the cut rule, and a short bar of 0.2 um passed the model with no access point. Only ``make access`` caught it.
     - low
     - Only a bar shorter than the full height escapes the cut rule, and every bar must span the access count of free met1 tracks. The model still does not prove a lane past a short bar's end, and the template page says so.
     - ``test_pin_given_the_full_height_still_cuts`` and ``test_short_pin_keeps_the_access_count``.
   * - 4
     - GN's met1 wire was 0.23 um tall along its whole length, so a via to met2 on the neighbouring met1 tracks came within 0.125 um of it. The router would respect the OBS, so routes are lost, not rules broken.
     - low
     - The wire is 0.14 um between its contacts and 0.23 um only over them.
     - ``make access`` and signoff's routed check on the block.
   * - 5
     - The model places each crossing on its track, while the cell draws it over its own contacts, up to 0.125 um off the track.
     - low
     - None. The template page states it, and the cell's own DRC and LVS hold the drawn crossings.
     - signoff's drc and lvs on the cell and the arrays.

The cases that held were: the p strip of the latch core at 0.84 um and 0.845 um and its n strip at 0.545 um and 0.55 um, where the model and both decks agree on the jog limit; band-filling strips beside jogs at 1.105 um, 1.11 um and 1.40 um, and a pfet jogged beside the band-filling output pfet, all refused by the model and flagged by the decks; a bridge across another net's pad, refused by the model (both decks are clean there, so only LVS would see the short); bridges and jog bars at exactly the poly spacing, clean; and the widened neck at n widths 0.900 to 0.910 um and p widths 1.195 to 1.205 um, where model and drawing agree. The reviewer found the widened neck conservative: a narrow neck is clean at a 0.045 um gap unless a bridge or an overhanging pad faces the end cap. The reviewer did not run pex, the block flow, characterisation or whole signoff on a changed diagram.

Review of the one-site gap rule
-------------------------------

A random placement of the landed cells met a legal placement that failed Magic's full deck: in a flipped row, ``ecrow__dlxtp_1`` mirrored, one ``ecrow__fill_1`` and then ``ecrow__inv_1`` gave two hvntm.1 errors, while the KLayout deck and every check of the library passed. The plan's first fix (an edge window for n strips near a side edge) went to a reviewer, whose findings 1 to 3 below shaped the rule that the template page now states under "n strips near a side edge". Before the change landed, a second, fresh reviewer who had the requirements and the change built cases in a copy of the working tree and ran them through signoff's drc (the KLayout deck and Magic's full rules).

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two n strips of neighbouring cells exactly 1.065 um apart fail hvntm.2 in Magic whatever their overlap, because the regrown shapes are 0.695 um apart. Two inverters placed that far apart fail, and so do legal cases of the first rule (abutting 0.42 um strips 0.15 and 0.915 um from their edges, or 0.185 and 0.40 um across one site). At 1.06 um the strips are joined and at 1.07 um they stay apart.
     - serious
     - An n strip within 0.92 um of a side edge sits exactly 0.15 or 0.185 um from it and covers the top 0.33 um of the n band, and every other n strip keeps 0.92 um from both edges, so no distance between strips of neighbouring cells can reach 1.065 um. The rule is the section ``[edge_strips]`` of the rule table.
     - The relation tests ``edge_far_one_site``, ``edge_reach_short``, ``edge_window_short`` and ``test_edge_strips_across_two_sites`` in ``tests/test_rules.py``; ``test_edge_strip_rule`` in ``tests/test_sticks.py`` (0.145, 0.155, 0.180, 0.190 and 0.915 um refused); ``test_n_strips_keep_the_edge_window`` on every drawn cell in ``tests/test_cells.py``; signoff's drc on ``ecrow_gaps``.
   * - 2
     - Magic's result is not mirror-symmetric. The failing arrangement fails in the flipped row only and with the latch on the left only, so a gap array that placed each pair in one left-right order would cover 8 of the 16 placements of a pair and could miss the fault.
     - serious
     - The gap array places every ordered pair in all four orientation pairs, in upright and flipped rows.
     - ``test_gap_array_holds_every_ordered_pair_once`` and ``test_gap_array_holds_the_flipped_latch_inverter_placement`` in ``tests/test_corners.py``; the fault ``latch_edge_strip_low``, which signoff's faults check requires drc to catch on ``ecrow_gaps``.
   * - 3
     - The plan explained the error as a 0.47 um bridge. The upright mirror image has the same bridge and passes. The error is a 0.23 um sliver that Magic's 0.7 um bridge leaves past the inverter's regrown hvntm, and it needs the latch's middle strip.
     - not a fault (wording)
     - The template page describes Magic's regrowth and the case without the bridge height.
     - none needed

The fresh reviewer found no fault. Every legal placement that it built was clean in both decks:

* the failing row as drawn now, its upright mirror and both reversed orders, and the flipped row stacked under its upright mirror with the upper row moved by 0, 1 and 2 sites;
* the gap array ``ecrow_gaps`` itself (384 cases);
* diagonal neighbours across VGND and across VPWR for every ordered pair of the four cells other than fill, in all four orientation pairs, with the upper cell one site after or before the lower one and with the left or right edges one site in or out (344 tiles a rail);
* tap cells with one and two sites of ``ecrow__fill_1`` to every row cell in both orientations, in four rows that share both rails, each started one site further along, so that tap cells also stand diagonally one site apart.

As a control, the reviewer applied the fault patch ``tests/faults/latch_edge_strip_low.patch`` to a second copy. The failing row and the stacked row with a one-site shift then failed Magic's hvntm.1 twice at (9.377, 3.425) and (9.95, 3.425), while the upright mirror and both reversed rows passed and the KLayout deck was clean everywhere. The reviewer also probed the numbers behind the rule off the site grid: an inverter strip 0.185 um from its edge against a latch strip 0.15 um from its edge, with stretched fill between, in all four mirror images.

=============  ===============================  ===================================
Strip spacing  Latch strip covering the window  Latch strip on the band's bottom
=============  ===============================  ===================================
1.06 um        clean in all four                hvntm.1 in one of four
1.065 um       hvntm.2 in all four              hvntm.2 in one of four
1.07 um        clean in all four                clean in all four
1.075 um       clean in all four                clean in all four
=============  ===============================  ===================================

The diagonal placements one site apart were not part of any array before this review, so the corner array now places every pair of cells other than fill at those two offsets too (``after_gap`` and ``before_gap`` in ``ecrow.corners``). The reviewer did not run lvs, pex, abutment or the unit tests, nor gaps of three or more sites, where the nearest strips are at least 1.74 um apart.

Review of the clock gate's layout
---------------------------------

The clock gate ``ecrow__dlclkp_1`` changed the template in three places: CLK, an input pin's net, runs in met1 along the gate contact row with an mcon on its pin bar and on three pad contacts, the NAND and the GCLK inverter share one band-filling p strip, and the CLK inverter's n edge strip has a widened CLKN node. Entry 1 was found while the cell was drawn, by signoff's abutment check. Before the change landed, one fresh reviewer who had the requirements and the change built cases in a copy and ran them through signoff's drc (the KLayout deck and Magic's full rules), and ran the stick, cell, corner, LEF and document tests. The right half was then redrawn (a smaller NAND and the GCLK inverter on strips of its own), and a second fresh reviewer worked the changed half in the same way and found entry 5.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the CLK inverter's n strip 0.6 um from the latch's, Magic bridged the hvntm that it grows around both strips into a sliver, and signoff's abutment check failed hvntm.1 four times in the cell.
     - serious
     - The CLKN node is widened to 0.585 um, so the two strips stand at the diffusion spacing and their grown hvntm overlaps.
     - signoff's abutment and drc on the cell and on the three arrays.
   * - 2
     - With the clock gate in the cell list, the outer rows of the edge array ran every cell side by side with no tap between them, and two tap cells stood 96 sites (46.08 um) apart, past the 28 um tap pitch. ``test_taps_keep_the_tap_pitch[edges]`` failed.
     - serious (the array, not the cell)
     - The edge array places a tap cell wherever the next cell would leave the following tap past the tap pitch.
     - ``test_taps_keep_the_tap_pitch`` in ``tests/test_corners.py``; signoff's drc on ``ecrow_edges``.
   * - 3
     - A router's via1 landing on met1 track 1.665 or 2.405 um beside one of CLK's mcon landings (0.23 um tall, y = 1.92 to 2.15 um) keeps only 0.125 um and fails m1.2 in both decks. A plain mcon landing keeps exactly 0.14 um.
     - minor
     - None. The LEF shows all four landings as met1 OBS, so a router that honours OBS places no via there. CLK keeps six access points for a stacked via and GATE keeps three.
     - ``make access`` (CLK 8, GATE 3, GCLK 9 in the LEF and the GDS).
   * - 4
     - The template page said that internal nets are wired in li1 except the nets listed under met1, and gave 9 free met1 tracks over every cell, while the clock gate wires a pin's net in met1 and takes track 2.035 um over 7.5 um.
     - not a fault (wording)
     - The page now says that an input pin's net may be listed, that its met1 is OBS, and that the free tracks lie at the cell edges less the cell's own met1.
     - ``test_committed_template_page_is_current`` in ``tests/test_docs.py``.
   * - 5
     - After the NAND was redrawn with 0.9 um nfets, the clock gate, one site of ``ecrow__fill_1`` and ``ecrow__dlxtp_1``, both as drawn in a flipped row, failed Magic's hvntm.2 twice under the latch's first n strip. The same pair passed upright, abutting and across two sites, and with 0.42 to 1.07 um GCLK strips. A NAND strip of 0.53 um passed, so the NAND's strip, 2 um from the marks, sets it. The mechanism of Magic's hvntm regrowth was not worked out.
     - serious
     - The NAND's nfets are 0.8 um, which passes the case and costs GCLK's rise slew 2 ps at 10 fF. The rule of the template page does not describe this case.
     - signoff's drc on ``ecrow_gaps``, which holds the placement.

The cases that held were: mcon and via1 stacks on GATE's three free tracks beside the CLK wire, clean in both decks (0.17 um to the wire and 0.175 um to the pad on track 5 with a via, 0.185 um with an mcon alone); the mcon on each pad contact, clean in the cell's own drc; the LEF's antenna gate areas against the devices (CLK 2.17 um2, GATE 0.53 um2); and the schematic read against its function. Worked by hand and not run: a neighbour's mcon at y = 2.035 um on its edge track (0.67 um from CLK's first landing), the band-filling NAND strip under a flipped row (end caps 0.21 um apart, p diffusion 0.47 um apart across VPWR), and the n strips against the edge window. The reviewer did not run the whole sign-off, pex, characterisation or a routed block.

The second reviewer measured on the GDS that GN's li1 along the gate contact row keeps 0.375 um from the GCLK inverter's VGND strap and 0.405 um from its VPWR strap, and that the NAND's p lane keeps exactly the li1 spacing (0.17 um) to the pads below it and 0.55 um to EN's lane. ``ecrow_edges`` and every other pair of ``ecrow_gaps`` with the clock gate were clean in its run, and ``make access`` counted GCLK's nine access points in the LEF and the GDS. It worked by hand, and did not run, the band-filling GCLK pfet under a flipped row (0.47 um of p diffusion and 0.21 um of poly across VPWR, as for ``ecrow__inv_1``) and a router via on GCLK's track beside a mirrored inverter. It did not run the corner array, pex, characterisation or a routed block.

Review of the tap cell's hvi enclosure
--------------------------------------

The tap cell's p-tap ran from the VGND edge to 0.255 um, 0.14 um in from the side edges, and hvi began at VGND. At the end of a row and along an outer VGND edge, where no other cell's hvi continues, the p-tap broke the kit's 0.18 um hvi enclosure of diffusion and taps (diff/tap.22), which sky130A_mr.drc does not hold. The first change stood the p-tap 0.18 um in from the side edges and drew every cell's hvi 0.18 um past VGND. One fresh reviewer who had the requirements and that change built 51 placements in a copy and ran them through signoff's drc (the KLayout deck and Magic's full rules) and through the hvi rules of the kit's full KLayout deck, and found entry 1. The p-tap then crossed VGND, and a second fresh reviewer worked the redrawn change in the same way.

.. list-table::
   :header-rows: 1
   :widths: 4 38 9 27 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Two tap cells across VGND, the upper one site along from the lower, met with their p-taps along 0.12 um of VGND only. KLayout's difftap.1_c and Magic's diff/tap.1 (0.15 um) flagged each such pair, at (2.16, 4.07) and (2.64, 4.07) in the reviewer's two rows. signoff's drc failed on every part of the corner array and on ``ecrow_gaps``, whose spacer taps stand one site apart in places.
     - serious
     - The p-tap reaches 0.1 um past VGND, so two such p-taps also overlap by 0.2 um in y and the neck between them is 0.233 um wide. hvi reaches 0.28 um past VGND to keep its enclosure of the p-tap.
     - The neck relation of ``ecrow.rules`` (cases ``ptap_neck_narrow`` and ``ptap_inset_apart`` in ``tests/test_rules.py``) and signoff's drc on the corner array parts and ``ecrow_gaps``.

On the first change the hvi rules held in every case of the first reviewer, the corner, edge and gap arrays included: single upright and flipped rows with tap / tap, tap / fill_1 / tap and tap / two fill_1 / tap, every cell beside a tap at a row end in both orientations, two- and three-row stacks with diagonal taps, a tap above a one-site fill gap, tap over tap at offsets from -3 to +3 sites across VGND and VPWR, and ragged row ends. Magic's full rules raised nothing about the hvi past VGND.

On the redrawn change the second reviewer found no fault. Its cases passed signoff's drc and a throwaway script with the kit's full-deck rules hvdifftap.14 to 25, difftap.1, difftap.3, hvi.1 and hvi.2, hvntm.1 to 3 and 6a, and the implant widths and spacings. That script reported hvdifftap.22 at every tap cell on the earlier commit 403acdd, and the 0.12 um neck with the p-tap forced back to VGND, so it sees both faults.

=================================================================================================  ======
Cases                                                                                              Blocks
=================================================================================================  ======
Tap over tap across VGND and VPWR, offsets -3 to +3 sites, all four flips                          56
Three stacked rows of taps, both row parities, every pair of offsets                               98
The tap cell above and below each row cell, drawn and mirrored, offsets -4 sites to width plus 2   800
Single rows and two- and three-row blocks with outer VGND edges, rows shifted -3 to +3 sites       58
Runs of abutting taps, or taps one fill_1 apart, under a run shifted -3 to +3 sites                70
=================================================================================================  ======

A four-row stack with both outer edges on VGND and taps across the inner VGND at offsets from -3 to +3 also passed lvs. signoff's drc and abutment on ``signoff/ecrow.toml`` passed in the reviewer's copy, the rule and cell tests passed, the template page was written again unchanged, and the LEFs equal the committed ones. The reviewer worked by hand that the p-tap keeps 0.28 um from the other row's nsdm, 0.39 um from its lowest poly and 0.525 um from its lowest diffusion, and that Magic's pwell and regrown hvntm around the p-tap reach 0.23 um and 0.285 um into the other row, short of its hvntm at 0.44 um. The reviewers did not run pex, the block flow, the Magic LEF test or the faults.
