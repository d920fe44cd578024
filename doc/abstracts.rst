Abstract checks
===============

Two checks judge the LEF abstracts in ``lef/``. ``ecrow.lefcheck`` holds every abstract to the row template's rule table. ``ecrow.access`` counts the places on each signal pin where a router can drop an li1-to-met1 via. It counts once from the abstract and once from the cell's GDS. Both checks read LEF with ``ecrow.lefread``, which reads only what ``ecrow.lef`` and ``ecrow.techlef`` write. It stops at the first statement it cannot read and names the file and line. A POLYGON, an unknown statement, a missing END or END LIBRARY and a missing or empty file are all refused.

Template check
--------------

Run the check on the committed abstracts with::

    PYTHONPATH=src .venv/bin/python -m ecrow.lefcheck lef/*.lef

Every MACRO must keep these rules:

=====================  ===============================================================================
Item                   Rule
=====================  ===============================================================================
SIZE                   a whole number of 0.48 um sites wide and exactly 4.07 um high
CLASS                  a core class of the LEF reference (``ecrow.lef.CLASSES``)
SITE                   ``ecrow_hv``
VPWR, VGND             USE POWER and USE GROUND, on met1
Signal pin rectangle   on li1, at least 0.17 um wide, centred on an li1 track (x = 0.24 + k x 0.48 um)
Two signal pins        on different tracks, with centre lines at least 0.48 um apart
=====================  ===============================================================================

Lengths are compared within 1e-6 um, so a rectangle 1 nm off a limit is refused. Every pin other than VPWR and VGND is a signal pin, and a pin without USE counts as one, as LEF reads it. A SITE in the files is held to the name and size of the rule table, so ``lef/ecrow_site.lef`` is checked with the cells.

The check prints one line for each cell that passes and one ``refused`` line for each broken rule, with the cell, the pin, the reason, the measured value and the limit. With the planted fault ``lef_pin_off_track`` applied it prints::

    refused ecrow__inv_1 A: rectangle centre off the li1 tracks, measured x 0.725 um, limit x 0.720 um (track 1)
    refused ecrow__inv_1 A and Y: centre lines too close, measured 0.475 um, limit 0.480 um
    lefcheck: 1 refused (ecrow__inv_1), 4 cells pass

Access check
------------

Run the check on the committed abstracts against the built GDS with::

    PYTHONPATH=src .venv/bin/python -m ecrow.access --tlef tech/ecrow.tlef --gds build/gds lef/*.lef

An access point is a crossing of an li1 track with a met1 track inside the cell outline, in cell coordinates. Both sets of tracks are read from the PITCH and OFFSET of the technology LEF (li1 at x = 0.24 + k x 0.48 um, met1 at y = 0.185 + k x 0.37 um). The check centres the technology LEF's default via ``ecrow_mcon`` on every crossing over a signal pin, and the point is free when all of these hold:

* the li1 landing and the mcon cut lie inside the union of the pin's own li1 rectangles,
* the landing overlaps no li1 OBS and keeps the li1 spacing from the li1 of every other pin,
* the cut keeps the mcon spacing from every mcon OBS,
* the met1 pad keeps the met1 spacing from every met1 OBS and from the met1 of every other pin, the rails included.

===========  ===========  =====================================================
Shape        Size (um)    Spacing (um)
===========  ===========  =====================================================
li1 landing  0.17 x 0.17  0.17 (li1 SPACING)
mcon cut     0.17 x 0.17  0.19 (mcon SPACING)
met1 pad     0.29 x 0.23  0.14 (met1 SPACINGTABLE, the row for WIDTH 0)
===========  ===========  =====================================================

Spacing is measured Euclidean at corners, and shapes that touch or overlap are 0 apart. An li1 OBS may touch the pin, because ``ecrow.lef`` writes the rest of a pin's net as li1 OBS that abuts the bar.

The layout count reads the GDS as ``ecrow.lef`` does. A pin is the li1 and met1 pin shapes under its labels, and the blockers on each layer are all drawn shapes of that layer less the pin's own pin shapes. Only drawn metal can block a point in this count.

A pin passes when both counts are at least 2 (``pins.access_min``) and both views free the same points. The check prints a table row for each cell and pin with both counts, then a ``miss`` line for each count below 2, for a LEF count below the GDS count and for each point on which the views differ, with the shape that blocks it. A point that the abstract offers and the drawn metal blocks is a miss as well, because a router would place its via there. With the planted fault ``obs_over_access`` applied it prints::

    ecrow__conb_1            HI          8    9
    miss ecrow__conb_1 HI: LEF count 8 is below the GDS count 9
    miss ecrow__conb_1 HI: the LEF loses (0.720, 1.665), which is free in the GDS: met1 within 0.140 um of met1 OBS 0.635 1.595 0.805 1.735
    access: 1 of 5 cells miss (ecrow__conb_1), least count 8 in the LEF and 9 in the GDS, at least 2 needed

Every signal pin of the row cells is a full-height bar (y = 0.47 to 3.60 um) and has 9 free points in both views, at y = 0.555 to 3.515 um. The lowest and highest pads keep 0.145 um from the rails, 5 nm more than the met1 spacing.

===============  ========  =========  =========
Cell             Pins      LEF count  GDS count
===============  ========  =========  =========
ecrow__inv_1     A, Y      9          9
ecrow__conb_1    HI, LO    9          9
===============  ========  =========  =========

Exit status
-----------

Both commands use the same exit status.

======  ====================================================================================================
Status  Meaning
======  ====================================================================================================
0       every cell passes
1       at least one refused rule or missed count
2       an input cannot be judged, with one line on stderr
======  ====================================================================================================

An input cannot be judged when a LEF file, the technology LEF or a GDS file is missing, empty or garbled, or when a file holds no MACRO and no SITE or repeats a MACRO of another file. The access check also stops when a cell is missing from its GDS, when the cell's prBoundary differs from its LEF SIZE, when a signal pin is in one view and not in the other, when an abstract uses a layer that the technology LEF does not define, or when the files hold no signal pin at all.

Hand-counted case
-----------------

``test_hand_count`` in ``tests/test_access.py`` draws a three-site cell whose pin A is cut short. The li1 bar runs from x = 0.635 to 0.805 um and from y = 0.47 to 2.94 um, a met1 wire crosses it at y = 1.595 to 1.735 um, and a met1 block lies beside it from (0.965, 2.25) to (1.30, 2.39). Only track x = 0.72 um fits a landing on the bar, and only the met1 tracks from y = 0.555 to 2.775 um keep the landing inside it.

=========  ======  ===================================================================
y (um)     Result  Reason
=========  ======  ===================================================================
0.555      free    pad 0.145 um from the VGND rail
0.925      free
1.295      free    pad 0.185 um below the wire
1.665      lost    pad overlaps the wire
2.035      free    pad corner 0.1 um across and 0.1 um down from the block, 0.141 um
2.405      lost    pad 0.1 um from the side of the block
2.775      free    pad 0.27 um above the block
=========  ======  ===================================================================

The hand count is 5, and the test requires exactly these 5 points in both views. The point at y = 2.035 um is free only because spacing is measured Euclidean at the corner.
