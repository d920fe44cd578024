ecrow user guide
================

ecrow is a library of thick-oxide devices and 3.3 V row cells for SKY130. Every transistor is a sky130_fd_pr__nfet_g5v0d10v5 or sky130_fd_pr__pfet_g5v0d10v5, and every cell sits on the site ``ecrow_hv`` (0.48 um by 4.07 um). You build the library with ``make`` and check it with ``make check``, as the README describes.

.. list-table::
   :header-rows: 1

   * - Page
     - Content
   * - `template.rst <template.rst>`_
     - the row template, its rule table and the stick diagrams of the two latches
   * - `characterisation.rst <characterisation.rst>`_
     - the characterisation method, the output limits and the Verilog views
   * - `budget.rst <budget.rst>`_
     - the CI budget, measured on 8 and on 2 cores
   * - `devices.rst <devices.rst>`_
     - the device templates, how to place them, and their test cells
   * - `corners.rst <corners.rst>`_
     - the corner array, which places every cell against every cell across a shared rail
   * - `abstracts.rst <abstracts.rst>`_
     - the LEF template check and the pin-access check of the abstracts
   * - `block.rst <block.rst>`_
     - the routed example block, its flow and its results
   * - `design_review.rst <design_review.rst>`_
     - the findings of the design reviews and what covers each one

Pages for the cells with their datasheets come with those parts. Until then each has a row in ``signoff/pending``.
