Characterisation
================

The Liberty files of ecrow are written by the project's own characteriser, ``ecrow.characterise``. It simulates each cell's extracted netlist (``build/extracted/NAME.spice``) in ngspice with the kit's combined models, sections tt and ss. signoff re-simulates that same netlist to judge the arcs, so the Liberty and the sign-off figures come from one extraction.

The characteriser is not built yet. This page states the method as it will be built. Until it is, there is no Liberty file, and the items that need one stay open in ``signoff/pending``.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Liberty file
   * - ``tt_025C_3v30``
     - tt
     - 3.3 V
     - 25 C
     - ``lib/ecrow__tt_025C_3v30.lib``
   * - ``ss_125C_3v00``
     - ss
     - 3.0 V
     - 125 C
     - ``lib/ecrow__ss_125C_3v00.lib``

Measurement
-----------

Every input is driven by a straight ramp. Delays are taken at 50 % of the swing and slews between 20 % and 80 %, and the Liberty header states the same thresholds. Input slews run from 0.02 ns to 3.5 ns. Loads scale with the cell's drive strength, from 0.5 fF to 160 fF for a drive of 1.

Delay and slew tables are 7 by 7. Constraint tables (setup, hold, recovery and removal) are 3 by 3, on three of the delay tables' slews. Each constraint point is found by a bracketed search of at most 6 simulations, started from the result of the neighbouring point. The simulation step of each kind of run is fixed in the ``[simulation]`` section of the rule table, and no run is limited by time.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Method
   * - Delay and slew
     - A ramp on the related pin at each grid point, with the side inputs at the slowest state that the arc's ``when`` allows.
   * - Setup and hold
     - Bracketed search on the data edge against the closing clock edge, judged by the pass criteria below.
   * - Minimum pulse width
     - Bracketed search on the clock pulse, judged by the same criteria.
   * - Input capacitance
     - Charge drawn from the input source over the swing, for rise and fall.
   * - Leakage
     - Supply current in each input state, one value for each ``when``.
   * - Internal energy
     - Supply charge over the edge times VDD, less the leakage and less the load's C V^2 where the supply charges the load.

Jobs
----

A job is one table of one cell at one corner: a delay and slew pair, a constraint, a pulse width, the capacitances or the leakage states. Each job is one single-threaded ngspice process that sweeps its points in a ``.control`` loop with ``alterparam`` and ``reset``, so the models are loaded once for each job. The jobs are queued over all cores, and the longest job sets the wall time. You can see the CI budget for characterisation in ``doc/budget.rst`` once it has been measured on 8 and on 2 cores.

Pass criteria
-------------

Unless a cell is listed below, a constraint point passes when the output settles to its new value within 10 % of the reference clock-to-output delay.

The clock gate ``ecrow__dlclkp_1`` is characterised as ``clock_gating_integrated_cell : "latch_posedge"``, with setup_rising and hold_rising on GATE to CLK, the CLK to GCLK arcs, and min_pulse_width_high and min_pulse_width_low on CLK. Each of its points is judged on the GCLK pulse of the CLK high phase that follows:

* Where the pulse must be blocked, the point passes only if GCLK stays below 10 % of VDD through the whole CLK high phase.
* Where the pulse must pass, the point passes only on a full-width pulse, which is high for the CLK high phase less the clock-to-output skew, the same measure that the glitch bench uses.

The low pulse width on CLK is measured with GATE changed both ways during the preceding high phase, so the latch must take the new value within the low phase. A point passes when the next GCLK pulse is correctly blocked or is full width.

The latch ``ecrow__dlxtp_1`` has setup_falling and hold_falling on D to GATE, a rising_edge arc from GATE to Q, a combinational D to Q arc and min_pulse_width_high on GATE. While GATE is high, Q follows D, so setup is judged by the D-to-Q delay, which must stay within 10 % of its reference (the D-to-Q delay with D changing long before GATE closes). For both setup and hold, Q must keep the intended value until well after GATE has closed, so a value that is captured and then lost at the closing edge fails.

Clock-gate bench
----------------

The bench ``icg_gate_sweep`` moves GATE, both ways, at several points of the CLK high phase of ``ecrow__dlclkp_1``, and then runs eight cycles with GATE latched high. It runs four times, at CLK slews of 0.02 ns and 3.5 ns, each with the smallest and the largest load, and reports the worst count of the four runs. Every GCLK excursion above 20 % of VDD is counted as a pulse, so a runt that never reaches 50 % is still seen. A pulse that is not full width is a glitch.

.. list-table::
   :header-rows: 1

   * - Spec row
     - Figure
     - Limit
   * - ``icg_glitches``
     - GCLK pulses cut short by GATE moving while CLK is high
     - 0
   * - ``icg_passed_pulses``
     - GCLK pulses in the eight cycles with GATE latched high
     - exactly 8

Antenna data
------------

The LEF writer gives every input pin an ANTENNAGATEAREA, the gate area on the pin's net, and every output pin an ANTENNADIFFAREA, the diffusion area on its net. The antenna ratios in the technology LEF, an antenna diode cell, and antenna check and repair in the block flow are not built yet. Note that signoff's drc check does not run the antenna rules, and its report says so.
