Characterisation
================

The Liberty files of ecrow are written by the project's own characteriser, ``ecrow.characterise``. It simulates each cell's extracted netlist (``build/extracted/NAME.spice``, written by ``signoff extract``) in ngspice with the kit's combined models, sections tt and ss. signoff re-simulates that same netlist to judge the arcs, so the Liberty and the sign-off figures come from one extraction.

You run it with ``make lib``, which writes ``build/lib``. The committed files in ``lib/`` must equal the built ones, and signoff's rebuilt check compares them. ``make verilog`` then writes the Verilog views from the typical Liberty.

Corners
-------

The corners are read from the specification (``signoff/ecrow.limits.toml``), so the Liberty and signoff always use the same ones.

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

Units are ns, pF, V, nW for leakage and pJ for internal energy.

Measurement
-----------

Every input is driven by a straight ramp. Delays are taken at 50 % of the swing and slews between 20 % and 80 %, and the Liberty header states the same thresholds. A slew index value is the 20 % to 80 % time, so the ramp runs from rail to rail in the slew divided by 0.6. Input slews run from 0.02 ns to 3.5 ns. Loads scale with the cell's drive strength, from 0.5 fF to 160 fF for a drive of 1. The grid is in the ``[characterisation]`` section of the rule table.

Delay and slew tables are 7 by 7. Constraint tables (setup, hold, recovery and removal) will be 3 by 3, on three of the delay tables' slews, with each point found by a bracketed search of at most 6 simulations, started from the result of the neighbouring point. The simulation step of each kind of run is fixed in the ``[simulation]`` section of the rule table (2 ps for delays), and no run is limited by time.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Method
   * - Delay and slew
     - The related pin rises and then falls at each grid point, with the side inputs at each state that lets the arc switch. Each table entry takes the side state with the greatest delay.
   * - Input capacitance
     - Charge drawn from the input's source over a rising and a falling edge, divided by VDD, at the third slew (0.12 ns) with the least load on every output. ``capacitance`` is the mean of the two.
   * - Leakage
     - VPWR current times VDD at the operating point of each input state, one value for each ``when``. ``cell_leakage_power`` is the mean over the states.
   * - Internal energy
     - VPWR charge over the edge times VDD, less the leakage over the edge and, where the output rises, less the load's C V^2.
   * - Setup, hold and pulse width
     - Bracketed search on the data edge against the closing clock edge, judged by the pass criteria below. These come with the latches.

Each edge lasts its ramp plus a settle time of 1 ns and 60 ps for each fF of load. The output must end within 2 % of VDD of its new rail, or the point fails. Leakage runs at a gmin of 1e-15 S, because the default of 1e-12 S adds a few pW across every junction, which would hide the devices' own leakage at tt.

Note the following properties of the tables:

* A slow input edge into a light load can cross 50 % at the output before the input does, so a delay entry can be negative. In ``ecrow__inv_1`` this happens on the falling output at 3.5 ns and the lightest loads, because its switching threshold lies below VDD/2.
* ``fall_power`` of the inverter is negative. As A rises, its charge through the pfet's gate capacitance flows into VPWR, and no load charge is drawn from VPWR on a falling output to offset it.
* The tie cell ``ecrow__conb_1`` has no input, so it carries leakage and the functions ``1`` and ``0`` but no arc. Tap and fill cells carry their area and power pins only.

Output limits
-------------

Every output with an arc carries ``max_transition`` and ``max_capacitance``:

* ``max_transition`` is the greatest slew of the index (3.5 ns), so that no output slew falls outside the table of the cell that it drives.
* ``max_capacitance`` is the least load, over every row of the output's rise and fall transition tables, at which the output slew reaches ``max_transition``, taken by linear interpolation between loads. Where no slew reaches it, the limit is the greatest load of the index (160 fF for a drive of 1).

The characteriser stops when an output slew passes ``max_transition`` at the least load.

Jobs
----

A job is one table of one cell at one corner: the leakage states, the input capacitances, or one arc, whose run gives the rise and fall delay, slew and energy tables together. Each job is one single-threaded ngspice process with its own run folder under ``build/lib/work``. Its ``.control`` block steps through the points with ``alterparam`` and ``reset``, so the models are loaded once for each job. The jobs of both corners are queued together over the cores (``--jobs``, by default the cores that the process may use), and the longest job sets the wall time.

A job stops the characterisation, and no Liberty file is written, when ngspice does not converge, does not print a measurement, prints a value that is not a number or prints one twice, or when the output has not settled. The message names the cell, corner, job and point. A missing extracted netlist stops it before any job starts.

Verilog
-------

``ecrow.verilog`` writes ``verilog/NAME.v`` from the hand-written behaviour in ``cells/NAME/NAME.behaviour.v``. It adds a ``specify`` block with one delay for each arc, taken from the typical Liberty at the third slew (0.12 ns) and the fourth load (9.4 fF), and a comment above each delay names that table entry.

Checks against a second simulation
----------------------------------

The unit tests compare the typical Liberty of ``ecrow__inv_1`` with a separate ngspice deck (``tests/cases/characterise/inv_1_point.sp``) that has its own sources and longer edge windows. The figures below are printed by ``pytest -s tests/test_characterise.py`` in a clean clone of commit ``4162481`` after its ``.ci/run``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Liberty
     - Second run
   * - cell_rise (Y rising)
     - 0.3 ns, 9.4 fF
     - 0.2008 ns
     - 0.2008 ns
   * - cell_fall (Y falling)
     - 0.3 ns, 9.4 fF
     - 0.1579 ns
     - 0.1579 ns
   * - rise_power
     - 0.3 ns, 9.4 fF
     - 0.04636 pJ
     - 0.14873 pJ less 0.10237 pJ (9.4 fF x 3.3 V x 3.3 V) = 0.04636 pJ
   * - fall_power
     - 0.3 ns, 9.4 fF
     - -0.00755 pJ
     - -0.00756 pJ
   * - rise_capacitance of A
     - 0.12 ns, 0.5 fF
     - 4.708 fF
     - 4.710 fF

The tests hold the delays within 1 %, the energy within 3 % and the capacitance within 2 %, and check that the rise and fall delays differ, so a swapped edge fails.

Pass criteria
-------------

These criteria apply to the latches, which are not characterised yet. Unless a cell is listed below, a constraint point passes when the output settles to its new value within 10 % of the reference clock-to-output delay.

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
