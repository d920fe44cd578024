Routed block
============

The example block ``ecrow_reg8`` proves that the row cells place, route and pass sign-off in a real layout. It is built by ``make block`` (and so by ``make`` and ``make check``) from the cells just drawn, and signoff's routed check runs both DRC decks and LVS on its GDS.

Design
------

``python -m ecrow.block`` writes the block's structural Verilog, so every cell is used by design and no synthesis step can remove one. The clock ``clk`` passes through the clock gate ``ecrow__dlclkp_1``, whose latch takes ``en`` while ``clk`` is low. Its output ``gclk`` follows ``clk`` in a cycle that ``en`` enables and stays low in any other. Each of the 8 bits is a master ``ecrow__dlxtp_1``, open while ``gclk`` is low, and a slave ``ecrow__dlxtp_1``, open while ``gclk`` is high. One ``ecrow__inv_1`` makes the masters' enable ``gclk_n`` from ``gclk``. So ``q`` takes ``d`` at a rising edge of ``clk`` when ``en`` is high at the end of the low phase before it, and holds its value otherwise. One ``ecrow__conb_1`` ties the identification port.

=========  =========  =====  =================================================
Port       Direction  Width  Function
=========  =========  =====  =================================================
clk        input      1      clock, ``q`` takes ``d`` on its rising edge
en         input      1      clock enable, taken while ``clk`` is low
d          input      8      data in
q          output     8      data out
id         output     2      identification, tied to ``2'b10``
=========  =========  =====  =================================================

The same command writes ``build/block/settings.tcl``, which carries the site, the tap pitch and the rail width from the rule table into the flow. The unit tests prove with Yosys, over 16 steps of a global clock from a zero state (``clk2fflogic``, ``miter`` and ``sat -seq``), that the block built from the cells' behaviour views equals a reference register, in which ``q`` is loaded from ``d`` on the rising edge of ``clk`` when ``en`` is high and ``id`` is tied. Three broken netlists must fail the same proof: a bit whose latches swap their enables, a bit that skips its master, and a block whose latches take ``clk`` in place of ``gclk``, so that the clock gate is bypassed.

Flow
----

``block/flow.tcl`` runs in OpenROAD on the technology LEF ``build/tech/ecrow.tlef``, the cell LEFs of ``build/lef`` and the typical Liberty. The template page describes the technology LEF. A step that fails stops the flow with a ``flow:`` line, and a run that fails leaves no database, DEF, GDS or access report behind. The flow also stops when the Liberty holds no cell for a master of the netlist, because OpenROAD links a LEF master without one and only warns.

==============  =================================================================================================
Step            What it does
==============  =================================================================================================
Floorplan       rows of ``ecrow_hv`` at 60 % utilisation, with one row height (4.07 um) of margin on every side
Taps            ``ecrow__tap_1`` at both ends of every row and every 28 um inside it, alternate rows shifted 14 um
Power grid      the cells' met1 rails, joined by 0.59 um followpins, and met4 straps 1.6 um wide every 13.44 um
Placement       global and detailed placement, with the pins on met2 and met3 placed beside their cells
Fill            every free site with ``ecrow__fill_2`` and ``ecrow__fill_1``
Routing         met1 to met5, with li1 for the pins only, and no violation left by the router
Pin access      the access points of every used signal pin counted into ``build/block/access.rpt``
Output          ``build/block/ecrow_reg8.odb`` and ``ecrow_reg8.def``
==============  =================================================================================================

The margin keeps the tap cell's psdm (0.38 um below its outline), the hvi of the bottom row (0.28 um below its outline), the nwell and hvi of the top row (0.1 um above its outline) and the IO pins inside the die. The taps at the row ends also keep logic cells away from the ends, where Magic's 0.33 um nwell enclosure of MV p diffusion (diff/tap.17) and the kit's 0.18 um hvi enclosure of diffusion (diff/tap.22) would fail.

``block/stream.py`` then writes ``build/block/ecrow_reg8.gds`` with KLayout. It reads the DEF over the LEFs, takes every cell from its own GDS, and writes the routing on the kit's GDS layers. signoff's routed check compares each cell in that GDS with the cell as now drawn.

Pin access
----------

The detailed router starts with its pin access step, which finds the points where a via can reach each signal pin. It works on classes of instances, one for each master, orientation and track offset, and every class has points of its own. After routing, the flow counts the points of every class on each pin that the netlist connects, prints them in the flow log, and writes one row for each master, pin and class to ``build/block/access.rpt``::

    ecrow__dlxtp_1 D 1 R0 3

The columns are the master, the pin, the class, the orientations of its instances and the number of access points. In OpenROAD's Tcl interface the points of one class cannot be listed (``dbMPin getPinAccess`` returns a C++ vector that Tcl cannot read), but those of all classes can (``dbBlock getAccessPoints``). The flow therefore counts a class by clearing it (``dbMaster clearPinAccess``) and counting the points that go. Clearing destroys the points, so this step runs after the database is written. The flow stops with a ``flow:`` line when a used pin has no access point in a class. The router stops first in that case (DRT-0073), and the flow reports it as ``flow: the router stopped``.

``make block`` then runs ``python -m ecrow.blockaccess build/block/access.rpt``, which prints the counts as a table and fails when a row cannot be read, when a pin that the netlist connects has no row, when a count is 0, or when a row names a pin that the block does not use. These counts are the router's, on the block as placed. ``ecrow.access`` counts the same kind of point on the abstracts alone, as the abstract checks page describes.

The unit tests run the flow on the committed views with the block's netlist. The run must pass with a count on every used pin, a met1 obstruction over the inverter's A must stop it at the router, and a Liberty without the latch must stop it before the floorplan. Each failed run must leave no view and no report behind.

Results
-------

The figures come from the block recipe of ``make block`` (run as ``make -o cells -o tech -o lib block`` after ``make cells tech``) and ``signoff run signoff/ecrow.toml --only routed`` in the working tree of commit ``58ed6e7``. ``make lib`` was not run for them. The Liberty files in ``build/lib`` were copied from a characterisation run that includes ``ecrow__dlclkp_1`` and was not yet committed. The flow reads the typical one only to link the netlist, so none of the figures depends on its values.

======================  ===============================================================================
Figure                  Value
======================  ===============================================================================
Die                     39.445 by 39.445 um
Core                    30.72 by 28.49 um, 7 rows of 64 sites, upright rows at the bottom and top edges
Instances               1 ``ecrow__dlclkp_1``, 16 ``ecrow__dlxtp_1``, 1 ``ecrow__inv_1``, 1 ``ecrow__conb_1``, 23 ``ecrow__tap_1``, 45 ``ecrow__fill_2``, 11 ``ecrow__fill_1`` (98 in all)
Taps                    14 at the row ends and 9 inside the rows
Utilisation             67.2 % of the core in logic cells, 77.5 % with the taps, 100 % after fill
Router                  no violation
signoff routed          every cell as now drawn, LVS 278 devices match, no violation in KLayout's deck or Magic's full rules
======================  ===============================================================================

The access points that the router's pin access found on each used pin are listed below. MX is the orientation of the flipped rows and R0 that of the upright rows. Only the latches were placed in both, and their counts agree in the two. Every count equals the one that ``ecrow.access`` finds on the same pin of the committed abstract and of the GDS.

=================  ======  ======================
Cell               Pin     Access points by class
=================  ======  ======================
ecrow__dlclkp_1    CLK     8 (MX)
ecrow__dlclkp_1    GATE    3 (MX)
ecrow__dlclkp_1    GCLK    9 (MX)
ecrow__dlxtp_1     D       3 (MX), 3 (R0)
ecrow__dlxtp_1     GATE    3 (MX), 3 (R0)
ecrow__dlxtp_1     Q       9 (MX), 9 (R0)
ecrow__inv_1       A       9 (MX)
ecrow__inv_1       Y       9 (MX)
ecrow__conb_1      HI      9 (MX)
ecrow__conb_1      LO      9 (MX)
=================  ======  ======================

The fewest are the three points on the short GATE bar of the clock gate and on the latches' D and GATE bars. The router reached every pin of the block, and neither the router nor the two decks reported a fault.
