Design review
=============

ecrow's plan went through a design review before any layout was drawn, and a second review of the clock gate, the latches and the abstracts followed. Each finding was raised with a case that fails. The tables below give each failing case, its severity, the fix (or the reason for none) and the test or run that covers it. Where that test belongs to later work, the entry says "not built yet", and the item has a row in ``signoff/pending`` until it is built.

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
     - The LEF writer refuses any CLASS outside the LEF reference's list (``tests/test_lef.py``). Not built yet: OpenROAD reading every cell LEF in the block flow.
   * - 2
     - The Release 2 block was to be placed at 60 % utilisation with no fill cell. A gap of one or two sites leaves nwell, hvi and hvntm 0.48 um or 0.96 um apart, which breaks nwell.2a (1.27 um), hvi.2a and hvntm.2 (0.7 um), and in Magic's deck nwell.8 (2.0 um) and nwell.4 for an untapped island.
     - serious
     - ``ecrow__fill_1`` and ``ecrow__fill_2`` are brought forward into Release 2, and the block flow fills every free site before routing.
     - signoff's abutment and drc checks on ``ecrow__fill_1`` and ``ecrow__fill_2``. Not built yet: signoff's routed check (both DRC decks) on ``ecrow_reg8``.
   * - 3
     - The FET arrays for DRC were bare three by two arrays. Magic's full deck flags n diffusion with no p-tap within 15 um (LU.2), a pfet array also breaks LU.3 and nwell.4, and an untapped body floats in LVS.
     - serious
     - Every primitive test cell and array carries its own taps within 15 um, the FETs inside a guard ring, with the body labelled as a port.
     - Not built yet: signoff's drc and lvs checks on the Release 1 primitives (``signoff/primitives.toml``).
   * - 4
     - Pins were to be compared with Magic's plain ``lef write``, which puts all metal connected to a label into the pin (a bar with an li1 leg comes out as three rectangles, and VGND gains its li1 rail), so the comparison fails on the first cell.
     - serious
     - A pin is its drawn pin shape alone, the rest of its net goes into OBS, and the comparison runs against ``lef write -pinonly``, which the test names.
     - The LEF writer writes the pin bars alone and the rest of each net as OBS (``tests/test_lef.py``). Not built yet: the LEF agreement test against Magic's ``lef write -pinonly`` on every cell.
   * - 5
     - ``ecrow.access`` failed a pin only below two access points. An input bar over nine free met1 tracks that loses one point to a grown OBS still has eight, so the planted fault is not caught.
     - serious
     - The check also counts each pin's points from the GDS and fails any pin whose LEF has fewer.
     - Not built yet: the pin-access check with a unit case of an OBS over one of three points, and the fault ``obs_over_access``.
   * - 6
     - One ngspice process per cell and corner, with 7 by 7 constraint tables and a 12-step bisection, needs about 2,800 transients a corner for ``ecrow__dlxtp_1`` alone. That process runs 11 to 26 minutes and cannot be split, and Releases 2 and 3 come to 100 to 200 CPU-minutes, past the 60 minute CI limit on 2 cores.
     - serious
     - A job is one table of one cell at one corner, queued over all cores. Constraint tables are 3 by 3 with a bracketed search of at most 6 steps, seeded from the neighbouring point. The simulation step is fixed in the rule table, and the CI budget is measured on 8 and on 2 cores.
     - Not built yet: the characteriser, and the timed CI run on 2 cores (``taskset -c 0,1``) kept in ``doc/budget.rst``.
   * - 7
     - With every gate on a 0.24 um grid, the contacted gate pitch of 0.78 um rounds up to 0.96 um. A conventional positive latch then needs 9.60 um against the 8.16 um (17 sites) of its area row, and ``ecrow__dlclkp_1`` needs 22 sites against 21.
     - serious
     - The gate grid is dropped and only pins are held to tracks. Stick diagrams of both latches at the widths of their area rows prove the template. They need one diffusion row in each band: ``ecrow__dlxtp_1`` uses 6.2 um and ``ecrow__dlclkp_1`` 8.35 um of the room inside the side clearances (7.86 um and 9.78 um). Two rows of W = 0.42 um no longer fit the n band, which starts at 0.625 um to keep hvntm clear of the tap cell's p-tap, and are not needed.
     - The stick diagrams in ``doc/template.rst`` and their fit tests (``tests/test_sticks.py``). Not built yet: the spec rows ``dlxtp_1_area`` and ``dlclkp_1_area`` on drawn cells.
   * - 8
     - A layout-source fault is planted in a copy of the project. If the build runs the package from the original tree, the copy rebuilds unpatched layout and the GATE and CLK swap passes LVS.
     - moderate
     - Every build step runs the package from the tree that it sits in.
     - The Makefile runs every step with ``PYTHONPATH=$(CURDIR)/src``. Not built yet: the layout-source faults ``icg_gate_clk_swapped`` and ``via_cut_removed``, which must go from pass to fail.
   * - 9
     - The plan's met1 rails, 0.48 um wide and centred on the cell edge, and taps straddling the rail put metal and implant outside the outline. The locked area row ``inv_1_area`` is measured on the layout's bounding box and failed at 6.552 um2 against 5.8608 um2.
     - serious
     - Each cell draws the half of each rail that lies inside its outline. Two abutted rows join the halves into a 0.59 um rail, and the rail mcons of the two rows are 0.19 um apart across the shared edge.
     - The spec row ``inv_1_area`` (5.8608 um2 in ``signoff run signoff/ecrow.toml --only spec,abutment``) and signoff's abutment check. The rule-table test holds the rail width to the nine free tracks (``tests/test_rules.py``).

Second review
-------------

Every case of the second review concerns a part that is not built yet. The rules that fix them are part of the characterisation method in `characterisation.rst <characterisation.rst>`_.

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
     - Not built yet: the constraint search of the characteriser on ``ecrow__dlclkp_1``.
   * - 2
     - ``ecrow__dlclkp_1`` has no minimum pulse width on CLK, so a CLK low phase too short for the latch to take a new GATE value is never flagged.
     - serious
     - The cell gets min_pulse_width_low and min_pulse_width_high on CLK. The low width is measured with GATE changed both ways during the preceding high phase, and each point is judged by a correctly blocked or full GCLK pulse.
     - Not built yet: the pulse-width search of the characteriser and the Liberty of ``ecrow__dlclkp_1``.
   * - 3
     - The cell LEFs and the technology LEF carry no antenna data, so the block flow can neither check nor repair antenna ratios.
     - serious
     - The LEF writer writes ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs. The technology LEF gets the antenna ratios, the library gets an antenna diode cell, and the block flow checks and repairs antennas.
     - The antenna areas in ``tests/test_lef.py``, with a hand count on ``ecrow__inv_1``. Not built yet: the antenna ratios in ``tech/ecrow.tlef``, the antenna diode cell, and antenna check and repair in the block flow.
   * - 4
     - The clock-gate bench ``icg_gate_sweep`` had no stated clock slew, load or glitch threshold, so a glitch that shows only at a slow CLK edge or a heavy load, or a runt that never crosses 50 % of VDD, could go uncounted.
     - serious
     - The bench runs at CLK slews of 0.02 ns and 3.5 ns with the smallest and the largest load, reports the worst count, and counts every GCLK excursion above 20 % of VDD.
     - Not built yet: ``icg_gate_sweep`` and ``ecrow__dlclkp_1``, judged by the spec rows ``icg_glitches`` and ``icg_passed_pulses``.
   * - 5
     - The latch's setup and hold were to pass when Q settles within 10 % of the reference clock-to-output delay. While GATE is high, the path to Q is from D, and a Q that settles and is then lost as GATE closes still passes.
     - serious
     - Setup is judged by the D-to-Q delay staying within 10 % of its reference. For both setup and hold, Q must keep the intended value until well after GATE has closed.
     - Not built yet: the constraint search of the characteriser on ``ecrow__dlxtp_1``.
