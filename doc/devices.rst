Devices
=======

ecrow draws its thick-oxide devices as laygo2 templates: ``nfet`` and ``pfet`` (sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5), ``ptap`` and ``ntap``, ``guard_ring`` and ``via_stack``. You get them from ``ecrow.tech.load_templates()``, the template library of laygo2's process convention, or from ``ecrow.devices.templates()``, and you place them on the grid ``placement_device`` of ``ecrow.tech.load_grids()``. The row cells use bare forms of the FETs (``nfet_core`` and ``pfet_core``), whose implants and marker come from the row frame.

Outlines and markers
--------------------

Every template has an outline with its corner at its origin. The outline is a whole number of placement pitches, 0.24 um across and 0.185 um up (half the met2 and met1 track pitches), so that every met1 and met2 track lies on a grid line. The drawn shapes keep a margin inside the outline, and the marker layers fill it:

==========  ======  ====================================================================
Template    Margin  Markers
==========  ======  ====================================================================
nfet        0.15    nsdm, hvi and hvntm fill the outline
pfet        0.15    psdm fills the outline, and nwell and hvi cover it and reach 0.33 um past the diffusion
ptap        0.22    psdm and hvi fill the outline
ntap        0.22    nsdm fills the outline, and nwell and hvi cover it and reach 0.33 um past the tap
guard_ring  0.22    the implant covers the band from the outline to the inner box, and hvi (p) or nwell and hvi (n) the whole outline
via_stack   0.085   none
==========  ======  ====================================================================

The FET margin is half the 0.30 um spacing between MV diffusions. The tap margin adds what MV n diffusion needs to a p-tap (0.37 um). Templates placed outline to outline therefore keep their spacings, and their markers merge.

Templates
---------

======================  =========================================  =================================================================  ==========================
Call                    Parameters (default)                       Limits                                                             Pins
======================  =========================================  =================================================================  ==========================
``nfet``, ``pfet``      w (0.42), l (0.5), fingers (1),            w >= 0.42 um, l >= 0.5 um, both on the 0.005 um grid;              G (li1), S, D
                        gate_side (``"top"``)                      fingers a whole number >= 1; gate_side ``"top"`` or ``"bottom"``
``ptap``, ``ntap``      length (0.42), contacts (as many as fit)   at least one contact, so length >= 0.42 um; contacts 1 to those    B (li1)
                                                                   that fit
``guard_ring``          inner_width, inner_height, tap (``"p"``)   whole numbers of pitches, at least 0.48 um by 0.555 um; tap        B (li1, bottom side)
                                                                   ``"p"`` or ``"n"``
``via_stack``           top (``"met2"``), rows (1), columns (1)    top ``"met1"`` or ``"met2"``; rows and columns whole numbers >= 1  bottom (li1), top
======================  =========================================  =================================================================  ==========================

A value outside its limits stops the call with a ``DeviceError`` that names the template, the parameter and the limit, and so does a parameter that the template does not take.

**FETs.** The gates leave the diffusion on the gate side into a poly bar with one contact a finger, under one npc, and an li1 strap over the contacts is the G pin. Every source and drain column carries an li1 strap over its diffusion contacts and a met1 strap, 0.26 um wide, over a row of mcons. Neighbouring fingers share their columns. With two or more source columns, the sources are joined below the diffusion in li1 and met1, and the met1 bar is the S pin. With two or more drain columns, the drains are joined across the diffusion in met2 through one via a column, and the met2 bar is the D pin. Otherwise S and D are the met1 straps of the single columns. A pfet must sit in a well tapped by an n-tap or an n-type ring, and an nfet within 15 um of a p-tap.

**Taps.** A tap is a strip 0.29 um tall with one row of contacts and an li1 strap over them. The n-tap draws its own nwell.

**Guard ring.** The ring is a closed tap band 0.29 um wide, drawn as four laygo2 rectangles, with contacts in rows along the bottom and top and in columns up the sides, and an li1 ring over them. Its inner box starts one band in from the outline's corner, 0.96 um across and 0.74 um up, so that templates placed on the grid from there fill it. The taps sit 0.22 um outside the inner box. An inner box under 0.38 um across or up is refused, because the implant band would leave a hole narrower than the implant spacing.

**Via stack.** The cuts lie on a pitch of 0.36 um in both directions, an mcon and a via one above the other. Each level's pad encloses its cuts and grows, across, to the least area of its layer.

Every device shape is a laygo2 rectangle, so no template draws with gdstk directly. gdstk only writes the GDS, in ``ecrow.gds``.

This example places a four-finger nfet in a p-type ring and labels its terminals:

.. code-block:: python

   from ecrow import devices, gds, row, tech
   from ecrow.devices import Shapes

   templates, grid = tech.load_templates(), tech.load_grids()["placement_device"]
   fet = templates["nfet"].generate(name="M1", params={"w": 1.0, "l": 0.5, "fingers": 4})
   (x0, y0), (x1, y1) = fet.bbox
   ring = templates["guard_ring"].generate(name="R1", params={
       "inner_width": (x1 - x0) / 1000, "inner_height": (y1 - y0) / 1000, "tap": "p"})
   band_x, band_y = devices.ring_band()
   ring.xy = grid[0, 0]
   fet.xy = grid[band_x // 240, band_y // 185]

   ports = Shapes()
   for pin, instance in (("D", fet), ("G", fet), ("S", fet), ("B", ring)):
       (px0, py0), (px1, py1) = instance.pins[pin].xy
       ports.pin(pin, instance.pins[pin].layer[0], px0, py0, px1, py1)
   gds.write(row.design("my_nfet", ports, [ring, fet]), "my_nfet.gds")

``ecrow.primitives.Cell`` does the same placing and labelling for the test cells below.

Placement
---------

Templates are meant to be placed outline to outline. Where you leave a gap, keep the least gap of this table:

====================================================  ===================  ===============================================
Neighbours                                            Outline to outline   Least gap
====================================================  ===================  ===============================================
Two substrate templates (nfet, ptap, p-type ring)     legal                0.72 um across (3 pitches), 0.74 um up (4)
Two well templates (pfet, ntap, n-type ring)          legal, wells merge   keep them outline to outline
A substrate template and a well template              not legal            0.96 um across (4 pitches), 0.925 um up (5)
A via stack and any template                          legal                none
====================================================  ===================  ===============================================

A gap of one or two pitches between templates of one implant breaks the implant spacing (0.38 um), and between nfets also the hvntm spacing (0.7 um). Two templates of different implants must never meet only at a corner: two p-taps and two nfets in a checkerboard fail the implant and hvntm rules, and ``signoff/pending`` holds that case. Inside a guard ring, a tap of the ring's own type fills the inner box to its edge or keeps 0.38 um from it, while FETs may leave any gap.

Test cells
----------

Each template has a single-device test cell and a three by two array at the closest pitch on the grid, in ``src/ecrow/primitives.py``, with hand-written schematics in ``primitives/``. Every cell is tapped as a real layout is, and its body is a port. A FET's own body is its ring or tap, so taps, rings and via stacks are tested through the least FET that reaches its ports through them.

==========================  ============  ===================================================================================
Cell                        Outline (um)  Content
==========================  ============  ===================================================================================
``ecrow_nfet_least``        3.36 x 2.96   nfet W 0.42, L 0.5, one finger, in a p-type ring
``ecrow_nfet_f4``           5.76 x 3.70   nfet W 1.0, L 0.5, four fingers, in a p-type ring
``ecrow_nfet_wide``         3.84 x 7.40   nfet W 5.0, L 1.0, one finger, in a p-type ring
``ecrow_pfet_least``        3.36 x 2.96   pfet W 0.42, L 0.5, one finger, in an n-type ring
``ecrow_pfet_f4``           5.76 x 3.70   pfet W 1.0, L 0.5, four fingers, in an n-type ring
``ecrow_pfet_wide``         3.84 x 7.59   pfet W 5.0, L 1.0, one finger, in an n-type ring
``ecrow_ptap``              1.44 x 2.22   least nfet whose body is tied by a p-tap below it
``ecrow_ntap``              1.44 x 2.22   least pfet whose well is tied by an n-tap below it
``ecrow_guard_ring``        5.76 x 5.18   least pfet in an n-type ring, inside a p-type ring that ties the substrate (VSUB)
``ecrow_via_stack``         4.08 x 2.96   least nfet in a p-type ring, its drain brought up to met2 through one mcon and one via
``ecrow_nfet_array``        6.24 x 4.44   six least nfets in one p-type ring
``ecrow_pfet_array``        6.24 x 4.44   six least pfets in one n-type ring
``ecrow_ptap_array``        2.88 x 2.96   six p-taps under the least nfet whose body they tie
``ecrow_ntap_array``        2.88 x 2.96   six n-taps under the least pfet whose well they tie
``ecrow_guard_ring_array``  10.08 x 5.92  six n-type rings with merged wells, the least pfet in the first
``ecrow_via_stack_array``   5.52 x 2.96   six via stacks chained from the least nfet's drain, every cut in series
``ecrow_placement``         6.00 x 7.59   least FETs and taps at the least gaps of the placement table
==========================  ============  ===================================================================================

``signoff/primitives.toml`` judges these cells with the GDS as layout, and again with ``-D view=mag`` on the .mag that Magic saved from that GDS. On commit d8a704f, both runs passed drc, lvs and pex on all 17 cells, and the fault ``via_cut_removed``, which drops the via of ``ecrow_via_stack``, failed lvs as it must. Both ended SIGNOFF OPEN on the two spec rows below.

Drive
-----

The bench ``benches/primitives_drive.sp`` holds each test cell's FET fully on, with the whole supply across it, and divides its drain current by that of the kit's model of the same W, L and m. signoff runs it on the netlists that Magic extracts with wire resistance, so the figure is what the contacts and straps cost. The spec rows ask for 0.95 to 1.01 at every corner. These are the figures of the GDS run on commit d8a704f (the .mag run gave the same to four places):

========================  ============  ============  ============
Row                       tt_025C_3v30  ss_125C_3v00  ff_m40C_3v60
========================  ============  ============  ============
``nfet_least_drive``      0.979         0.983         0.976
``nfet_f4_drive``         0.976         0.980         0.974
``nfet_wide_drive``       0.937         0.953         0.926
``pfet_least_drive``      0.963         0.972         0.955
``pfet_f4_drive``         0.959         0.968         0.950
``pfet_wide_drive``       0.934         0.950         0.919
``via_stack_drive``       0.979         0.983         0.975
``via_stack_array_drive`` 0.978         0.982         0.975
========================  ============  ============  ============

The tap, ring and array cells hold the least FETs and give the least FETs' figures.

The two wide cells miss at tt and ff. Magic's extraction puts 89 ohm (nfet) and 194 ohm (pfet) between each port and the device, although each 5 um column has 14 diffusion contacts. At the contact resistances that Magic's extraction uses for this kit (185 ohm for an n contact, 585 ohm for a p contact), 14 contacts in parallel come to 13.2 ohm and 41.8 ohm. Probes of the same template at W = 2.5 um and 10 um extract to 35 ohm and 9 ohm, so the 5 um figure is out of line with its neighbours. A second simulation of the tt run of commit d8a704f, with those four resistors set to the hand figures, gives 0.990 (nfet) and 0.985 (pfet). Both rows stay open in ``signoff/pending`` as a question about the extraction, with this hand figure standing in.
