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

Delay and slew tables are 7 by 7. Constraint tables (setup and hold) are 3 by 3 and pulse width tables have 3 entries, on three of the delay tables' slews, and each point is found by a bracketed search (see Latches below). The simulation step of each kind of run is fixed in the ``[simulation]`` section of the rule table (2 ps for delays and constraints), and no run is limited by time.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Quantity
     - Method
   * - Delay and slew
     - The related pin rises and then falls at each grid point, with the side inputs at each state that lets the arc switch. Each table entry takes the side state with the greatest delay.
   * - Input capacitance
     - Charge drawn from the input's source over a rising and a falling edge, divided by VDD, at the third slew (0.12 ns) with the least load on every output. ``capacitance`` is the mean of the two. Every other input is held low, so the latch's D is taken with the latch closed and the clock gate's CLK with GATE low, where the gate is disabled and its NAND does not switch. In another state an input can draw more. For example, the CLK pin of an enabled ``ecrow__dlclkp_1`` draws 9.93 fF at ``tt_025C_3v30`` (the table under "Clock gate topology" on the template page, run on commit ``366f97c``), where the typical Liberty gives 8.88 fF.
   * - Leakage
     - VPWR current times VDD at the operating point of each input state, one value for each ``when``. A latch has a value for each stored state as well (see Latches). ``cell_leakage_power`` is the mean over the states.
   * - Internal energy
     - VPWR charge over the edge times VDD, less the leakage over the edge and, where the output rises, less the load's C V^2.
   * - Setup, hold and pulse width
     - Bracketed search of the offset between the data edge and the closing edge of the enable, or of the width of the enable pulse, judged by the pass criteria below.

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

Latches
-------

``ecrow__dlxtp_1`` is a positive latch: Q follows D while GATE is high and holds its value when GATE falls. Its layout module names the latch in ``LATCH`` (state ``IQ``, enable ``GATE``, data input ``D``), and the function of Q is the state ``IQ``. The characteriser reads only the cell's ports, never its inner nodes, so any netlist of the same ports serves, including one with a second clock inverter. At each corner the cell gets these tables:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Table
     - Liberty group
     - Run
   * - Q from D, 7 by 7
     - ``timing`` on Q, ``combinational``, ``positive_unate``
     - The arc job of the combinational cells, with GATE held high.
   * - Q from GATE, 7 by 7
     - ``timing`` on Q, ``rising_edge``, ``non_unate``
     - One transient for each point. GATE closes on Q low, D rises and GATE opens, so Q rises. GATE then closes on Q high, D falls and GATE opens again, so Q falls. The setup edges use the least slew (0.02 ns) and each is followed by the settle time. The point fails unless Q starts each window within 2 % of VDD of the value opposite to D.
   * - Setup, 3 by 3
     - ``timing`` on D, ``setup_falling``, related_pin GATE
     - One search job for D rising (``rise_constraint``) and one for D falling (``fall_constraint``).
   * - Hold, 3 by 3
     - ``timing`` on D, ``hold_falling``, related_pin GATE
     - As for setup.
   * - High pulse width, 3 entries
     - ``timing`` on GATE, ``min_pulse_width``, ``rise_constraint``
     - One search job. Each entry is the greater of the widths for Q rising and Q falling.
   * - Leakage, 6 states
     - ``leakage_power`` with ``when``
     - Two rounds, described below.

Index_1 of the constraint tables is the transition of GATE and index_2 that of D. Setup and hold may be negative. The searches take their settings from the ``[characterisation]`` section of the rule table:

.. list-table::
   :header-rows: 1

   * - Key
     - Value
     - Meaning
   * - ``constraint_slew_indices``
     - 0, 3, 6
     - Slews of the constraint tables: 0.02, 0.3 and 3.5 ns
   * - ``constraint_load_index``
     - 0
     - Load on Q during the searches: 0.5 fF
   * - ``search_count``
     - 20
     - Most transients for one point, its reference included
   * - ``search_resolution``
     - 0.001
     - Width of the bracket, in ns, at which a search stops
   * - ``watch``
     - 3.0
     - Time, in ns, from the end of the later edge to the end of each run
   * - ``pushout``
     - 0.1
     - Share by which a delay may exceed its reference
   * - ``specify_constraint_index``
     - 1
     - Entry of the constraint tables that the Verilog checks take

The slews are the least, a middle and the greatest of the delay index, so that no constraint lookup extrapolates past the slews that the library's outputs can present, and the load is the least of the index, because a light load lets a value that is half captured show on Q, where a heavy one would hide it. With the searches at 9.4 fF, signoff's arcs check found the hold of D falling at a fast GATE 18 ps too short, because Q moved 89 % of its swing at the light load of that check (signoff run on the build of commit ``e7020e0``). At 0.5 fF the check passes.

Each search job is one ngspice process. Its ``.control`` block searches the points in turn with ``alterparam`` and ``reset`` and chooses each next offset with ``if`` and ``while`` on the measured vectors, so the models are loaded once. The points run in a snake order over the table, so that each point neighbours the one before it. For each point:

1. The setup and pulse searches first run the reference: D moves, or GATE stays open, long enough for Q to settle before GATE closes (half the two ramps, the settle time and the load's share of it). Its delay sets the bound of the pass criteria.
2. The search starts from the result of the point before it, or from 0 for the first setup or hold point.
3. It steps away from the start, doubling a first step of 16 resolutions and a twentieth of the ramps, until one offset fails and one passes.
4. It halves the bracket until it is no wider than the resolution. The table takes the passing end.

Setup and hold offsets stay within the reference offset on either side. A pulse is no shorter than its own edges, so the pulse search starts at the ramp plus one resolution, and a width that passes there is the result. On the development netlist this is the case at 0.3 ns and 3.5 ns.

A closed latch can hold either value, so an operating point alone could settle in either state. The leakage job therefore runs in two rounds, each one ngspice process. The first stores each state in a short transient, with GATE high and D at the value to store, then GATE and D at their levels, and writes every node voltage at its end to a raw file. The second solves all six states at once, each in its own copy of the cell with its own sources, from those voltages as nodesets and at a gmin of 1e-15 S. A state whose Q does not lie within the settled fraction of the rule table (``settled_fraction``, 2 % of VDD) of its stored value fails the job. The ``when`` of a closed state names Q, which equals the stored value: ``D&!GATE&!Q`` is D high and GATE low with 0 stored. The capacitance job holds GATE high for the first 0.1 ns (the lead) with every input low, so that the latch stores 0, and starts its windows later than for other cells by one setting edge, the least slew's ramp and the settle time (1.03 ns).

The cell group holds ``latch ("IQ", "IQ_N") { enable : "GATE" ; data_in : "D" ; }``, and GATE carries ``clock : true``. The constraint tables use the templates ``constraint_3x3`` (related_pin_transition by constrained_pin_transition) and ``width_3`` (related_pin_transition), which are written only into a library that holds a latch or a clock gate (see Clock gates below). The high pulse width is given as the ``min_pulse_width`` timing group, with no ``min_pulse_width_high`` attribute, because signoff's arcs check simulates only the timing group and OpenSTA would build a second, scalar width check from the attribute.

Clock gates
-----------

``ecrow__dlclkp_1`` is an integrated clock gate. A latch takes GATE while CLK is low and holds it while CLK is high, and GCLK is CLK ANDed with the latched enable. Its layout module names the gate in ``CLOCK_GATE`` (state ``IQ``, clock ``CLK``, enable ``GATE``, output ``GCLK``), and the function of GCLK is ``CLK&IQ``. The characteriser refuses a clock gate with an input other than the clock and the enable, or with an output that is not the clock ANDed with the state. At each corner the cell gets these tables:

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Table
     - Liberty group
     - Run
   * - GCLK from CLK, 7 by 7
     - ``timing`` on GCLK, ``combinational``, ``positive_unate``
     - The arc job of the combinational cells, with GATE held high, so that the latch holds 1 through every CLK low phase.
   * - Setup, 3 by 3
     - ``timing`` on GATE, ``setup_rising``, related_pin CLK
     - One search job for GATE rising (``rise_constraint``) and one for GATE falling (``fall_constraint``).
   * - Hold, 3 by 3
     - ``timing`` on GATE, ``hold_rising``, related_pin CLK
     - As for setup.
   * - High pulse width, 3 entries
     - ``timing`` on CLK, ``min_pulse_width``, ``rise_constraint``
     - One search job, with GATE high and with GATE low at each slew. Each entry is the greater of the two widths.
   * - Low pulse width, 3 entries
     - The same group, ``fall_constraint``
     - One search job, with GATE moving high and moving low in the preceding high phase at each slew. Each entry is the greater of the two widths.
   * - Leakage, 6 states
     - ``leakage_power`` with ``when``
     - The two rounds of the latch, with CLK low as the open state.

Index_1 of the constraint tables is the transition of CLK and index_2 that of GATE. The searches use the slews, load, resolution and ``search_count`` of the latch, and each point is judged by the clock-gate criteria under Pass criteria below. They differ from the latch's searches in these ways:

* The reference is a run with GATE held high and a CLK pulse as long as the CLK ramp, the settle time and the load's share of it. It gives the CLK-to-GCLK rise and fall delays that bound the full-width pulse and set the end of the blocked window. It depends on the CLK slew alone, so it runs once for each CLK slew of a job. The job stops when the reference does not give one GCLK pulse with positive delays.
* In a setup or hold run the CLK high phase has that same length, and GATE moves the offset before or after CLK rises. The offset stays within half the two ramps, the settle time and the load's share of it on either side.
* In a high pulse run GATE stays at its level. In a low pulse run CLK first stays high for a whole phase, GATE moves halfway through it at the least slew (0.02 ns), and CLK rises again after the width under test. The pulse after that low phase is judged. A point that must be blocked starts its search at its least width, because it almost always passes there.
* Each run ends half the CLK ramp, the settle time and the load's share after the last CLK edge, rather than ``watch`` after it, because the criteria read GCLK only up to its falling crossing.
* The searches integrate by Gear's method (``.option method=gear``). With the trapezoidal rule, a setup run at a CLK slew of 0.3 ns and a GATE slew of 3.5 ns at tt shrank its time step to a few fs just after the CLK edge and ran for over 10 minutes. Gear's method finished the same run in seconds, with GCLK crossing 13 fs away. The arc, leakage and capacitance jobs keep the trapezoidal rule of the other cells.

The leakage job stores each state as for the latch, with CLK taking the place of the latch's enable and GATE that of its data. While CLK is high GCLK equals the stored value, so the ``when`` of a closed state names GCLK. For example ``CLK&!GATE&GCLK`` is CLK high and GATE low with 1 stored. The capacitance job needs no lead, because with every input low the latch is open and its state is set.

The Liberty groups of the cell hold the following:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Group or attribute
     - Content
   * - Cell
     - ``clock_gating_integrated_cell : "latch_posedge"``, the area, the leakage states and ``statetable ("CLK GATE", "IQ")`` with the table ``L L : - : L, L H : - : H, H - : - : N``. The latch follows GATE while CLK is low and holds (``N``) while CLK is high.
   * - Pin CLK
     - ``clock : true``, ``clock_gate_clock_pin : true``, the capacitances, and one ``min_pulse_width`` timing group related to CLK, whose ``rise_constraint`` is the high pulse width and whose ``fall_constraint`` is the low pulse width (template ``width_3``).
   * - Pin GATE
     - ``clock_gate_enable_pin : true``, the capacitances, and the ``setup_rising`` and ``hold_rising`` timing groups related to CLK, each with ``rise_constraint`` for GATE rising and ``fall_constraint`` for GATE falling (template ``constraint_3x3``).
   * - Pin GCLK
     - ``clock_gate_out_pin : true``, ``state_function : "CLK&IQ"`` in place of ``function``, ``max_transition`` and ``max_capacitance``, the CLK timing group (``cell_rise``, ``cell_fall``, ``rise_transition``, ``fall_transition``) and the CLK ``internal_power`` group (``rise_power``, ``fall_power``).

Both the high and the low width are given in the ``min_pulse_width`` group, with no ``min_pulse_width_high`` or ``min_pulse_width_low`` attribute, for the reason given for the latch. signoff was run with ``--only liberty,logic,arcs`` on a private configuration (kind models, the cell alone, the schematic netlist and a Verilog view copied from the behaviour) on the Liberty of commit ``b70ab4d``. The logic and arcs checks passed every item at both corners. The liberty check failed only on the missing ``specify`` delay of the copied view, and passed every item once a ``specify`` block with the Liberty's figures was added by hand. OpenSTA and Yosys read ``state_function : "CLK&IQ"`` with no complaint, and signoff's logic check finds the function equal to the Verilog behaviour in every step. signoff's arcs check simulates the setup, hold and low pulse width of GCLK, but notes the high pulse width as not simulated, because no allowed input sequence shows it, so only the tests below check that table.

Jobs
----

A job is one table of one cell at one corner: the leakage states, the input capacitances, one arc, whose run gives the rise and fall delay, slew and energy tables together, or one constraint table. Each job is one single-threaded ngspice process with its own run folder under ``build/lib/work``, except a latch's leakage, which takes two in turn. Its ``.control`` block steps through the points with ``alterparam`` and ``reset``, so the models are loaded once for each job. The jobs of both corners are queued together over the cores (``--jobs``, by default the cores that the process may use). The searches and the GATE arcs start first, because they are the longest, and the longest job sets the wall time. The progress line of each job gives its time.

The latch adds 7 jobs at each corner, and the clock gate 9: leakage, capacitance, its arc, four constraint searches and two pulse-width searches. On the schematic netlist (commit ``b70ab4d``, 8-core machine shared with other work), the clock gate alone took 531 s at each corner with ``--jobs 1`` and 194 s (tt) and 182 s (ss) with ``--jobs 3``, or 377 s for both corners together with ``--jobs 3`` (992 s of processor time). Its constraint searches take 80 to 140 s a job and set the wall time, so on the 2 cores of CI the clock gate will add about 8 minutes to a step that is already over its budget (see the CI budget page). The Liberty is the same for every number of jobs. With ``--jobs 4``, the whole library takes 3 min 52 s at both corners on the development netlist of the latch (854 s of processor time), and each of the latch's searches takes about 1 min.

A job stops the characterisation, and no Liberty file is written, when ngspice does not converge, does not print a measurement, prints a value that is not a number or prints one twice, or when the output has not settled. A search also stops it when a point passes even at its least offset or fails even at its greatest (no bracket), when it has not converged after ``search_count`` transients, when a transient stops short of its end, or when the reference run does not settle. The message names the cell, corner, job and point, for example ``ecrow__dlxtp_1 at tt_025C_3v30, job setup_rise, point 0 (GATE slew 0.3 ns, D slew 0.3 ns, load 0.0094 pF): the search does not converge within 4 simulations``. A missing extracted netlist stops it before any job starts. Each Liberty file is written beside its target, read back and then renamed, so a failed write leaves no file.

Verilog
-------

``ecrow.verilog`` writes ``verilog/NAME.v`` from the hand-written behaviour in ``cells/NAME/NAME.behaviour.v``. It adds a ``specify`` block with one delay for each arc, taken from the typical Liberty at the third slew (0.12 ns) and the fourth load (9.4 fF), and a comment above each delay names that table entry. For the latch the block also holds:

* ``(posedge GATE => (Q +: D))`` with the delays of the GATE arc, at the same entry.
* ``$setuphold(negedge GATE, D, setup, hold)``, where each limit is the greater of the ``rise_constraint`` and ``fall_constraint`` entry at index 1 of both axes (0.3 ns).
* ``$width(posedge GATE, width)`` from the ``min_pulse_width`` table at index 1 (0.3 ns).

For the clock gate ``ecrow__dlclkp_1`` the block holds:

* ``(CLK => GCLK)`` with the delays of the CLK arc, at the same entry as every other delay.
* ``$setuphold(posedge CLK, GATE, setup, hold)`` from the ``setup_rising`` and ``hold_rising`` groups of GATE, each limit again the greater of the two constraint tables at index 1 of both axes.
* ``$width(posedge CLK, high)`` and ``$width(negedge CLK, low)`` from the ``rise_constraint`` and ``fall_constraint`` of the ``min_pulse_width`` group of CLK, at index 1.

The writer stops with a one-line error, and writes no file, when a clock gate is not ``latch_posedge``, when it lacks one of these groups or the pins that carry ``clock_gate_clock_pin``, ``clock_gate_enable_pin`` and ``clock_gate_out_pin``, or when a table that it reads is not full. A cell that has a behaviour but no layout yet is written only when you name it, for example ``python -m ecrow.verilog --lib build/lib/ecrow__tt_025C_3v30.lib --out build/verilog ecrow__dlclkp_1``.

Note that Icarus Verilog applies the path delays only when you compile with ``-gspecify``, and that it drops every timing check with the warning "Timing checks are not supported". A simulation of these views therefore reports no setup, hold or width violation.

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

For the latch, the tests search one point of each kind on the development netlist (``tests/cases/characterise/dlxtp_1_schematic.spice``) at tt, with a load of 0.5 fF. Two separate decks (``dlxtp_1_constraint_sweep.sp`` and ``dlxtp_1_pulse_sweep.sp`` in the same folder) have their own sources and a longer window after GATE closes. Each runs the found value and the value 10 ps short of it, then steps the offset or width in 2 ps steps around it, and the test judges every run by the pass criteria below. The found value must keep the data, 10 ps short of it must lose it or pass the delay bound, and the least swept step from which every step passes must lie within 3 ps (one step and the resolution) of the found value. The figures below were printed by ``pytest -s -k fine_sweep tests/test_characterise.py`` in the working tree of commit ``3eea2e5``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Found
     - Sweep
   * - Setup, D rising
     - GATE and D slew 0.3 ns
     - 0.3702 ns
     - 0.372 ns
   * - Hold, D rising
     - GATE and D slew 0.3 ns
     - -0.3248 ns
     - -0.324 ns
   * - High pulse width, Q falling
     - GATE slew 0.02 ns
     - 0.3181 ns
     - 0.318 ns

For the clock gate, the tests search one point of each criterion on the development netlist (``tests/cases/characterise/dlclkp_1_schematic.spice``, copied from the cell's CDL) at tt, with a load of 0.5 fF. A separate deck (``dlclkp_1_sweep.sp`` in the same folder) has its own sources, a CLK pulse of 3 ns and a window of 4 ns after it. It runs a reference with GATE held high, the found value and the value 10 ps short of it (less setup, less hold, a shorter width), and for the setup of GATE rising it also steps the offset in 2 ps steps around the found value. The test judges every run by the pass criteria below. The found value must pass, 10 ps short of it must fail, and the least swept step from which every step passes must lie within 3 ps of the found value. The figures below were printed by ``pytest -s -k "clock_gate and (probes or sweep)" tests/test_characterise.py`` in the working tree of commit ``b70ab4d``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Point
     - Found
     - Second run
   * - Setup, GATE rising
     - CLK and GATE slew 0.3 ns
     - 0.3053 ns
     - Sweep 0.306 ns. Found: GCLK rises 148.3 ps after CLK, within its bound of 148.4 ps. 10 ps short: 151.4 ps
   * - Setup, GATE falling
     - CLK and GATE slew 0.3 ns
     - 0.3774 ns
     - Found: GCLK peaks at 5.1 mV. 10 ps short: GCLK reaches 3.41 V
   * - Hold, GATE rising
     - CLK and GATE slew 0.3 ns
     - -0.1495 ns
     - Found: GCLK peaks at 5.7 mV. 10 ps short: GCLK reaches 3.41 V
   * - Hold, GATE falling
     - CLK and GATE slew 0.3 ns
     - -0.3455 ns
     - Found: GCLK rises 148.1 ps after CLK, within its bound of 148.4 ps. 10 ps short: 160.8 ps
   * - High pulse width, GATE high
     - CLK slew 0.02 ns
     - 0.1652 ns
     - Found: GCLK falls 96.7 ps after CLK, at least its bound of 96.5 ps. 10 ps short: 93.6 ps
   * - Low pulse width, GATE moving high
     - CLK slew 0.02 ns
     - 0.3225 ns
     - Found: GCLK rises 125.4 ps after CLK, within its bound of 125.8 ps. 10 ps short: 128.0 ps
   * - Low pulse width, GATE moving low
     - CLK slew 0.02 ns
     - 0.1834 ns
     - Found: GCLK peaks at 53 mV. 10 ps short: GCLK reaches 3.57 V

With GATE low the high pulse width is the least width of the search (the CLK ramp and 1 ps), so it has no point 10 ps short and is not probed. A clock gate whose GCLK never leaves VGND (``dlclkp_1_stuck.spice``) stops its setup job at the reference. The searches themselves are tested on three more netlists in the same folder: the schematic with ``search_count`` set to 4, a latch whose Q never leaves VGND (no bracket, and a reference that does not settle), and a latch whose output has no solution once D passes half the swing (a transient that stops short).

Pass criteria
-------------

The latch ``ecrow__dlxtp_1`` is judged by the criteria below at the slews and load of each point. They read Q alone. Q keeps a value when it lies within 2 % of VDD (``settled_fraction``) of that value at the end of the run, 3 ns (``watch``) after the later of the two edges has ended.

* Setup: D moves to the new value the offset before GATE falls, both measured at 50 %. The point passes when the last crossing of Q through 50 % toward the new value comes no more than the reference delay plus 10 % (``pushout``) after D's crossing, and Q keeps the new value. The reference is the D-to-Q delay of the first run of the point, in which D moves long before GATE closes.
* Hold: D moves to the new value the offset after GATE falls, before it where the offset is negative. The point passes when Q never crosses 50 % toward the new value during the run and keeps the old value.
* Pulse width: Q holds the opposite of D, and GATE rises and falls again after the width, both edges measured at 50 %. The point passes when the last crossing of Q through 50 % toward the new value comes no more than the reference delay plus 10 % after GATE's rising crossing, and Q keeps the new value. The reference is the GATE-to-Q delay of the first run, with a pulse long enough for Q to settle before GATE falls.

A value that is captured and then lost at the closing edge fails all three, because Q is judged again well after GATE has closed.

The clock gate ``ecrow__dlclkp_1`` is characterised as ``clock_gating_integrated_cell : "latch_posedge"``, with setup_rising and hold_rising on GATE to CLK, the CLK to GCLK arcs, and min_pulse_width_high and min_pulse_width_low on CLK. Each of its points is judged on the GCLK pulse of the CLK high phase under test, at the slews and load of the point. Levels and times are taken at 50 % of VDD unless said otherwise. The reference delays are the CLK-to-GCLK rise and fall delays of a full pulse with GATE held high long before the CLK edge.

* Full-width pulse: GCLK crosses 50 % rising no later than CLK's rising crossing plus 1.1 times the reference rise delay (``full_pulse_late``), crosses 50 % falling no earlier than CLK's falling crossing plus 0.9 times the reference fall delay (``full_pulse_early``), and crosses 50 % exactly once each way from CLK's rising crossing to the end of the run. This is a pulse that is high for the CLK high phase less the clock-to-output skew, with the same 10 % pushout that the latch criteria use.
* Blocked pulse: GCLK stays below 10 % of VDD (``blocked_level``) from CLK's rising crossing to its falling crossing plus the reference fall delay.
* Setup: GATE moves to a new value the offset before CLK rises. A point with GATE rising passes on a full-width pulse, and one with GATE falling on a blocked pulse.
* Hold: GATE moves the offset after CLK rises, before it where the offset is negative. The point passes when the old value rules the high phase, that is, on a full-width pulse for an old 1 and a blocked pulse for an old 0.
* High pulse width: GATE is held at its level, and CLK rises and falls again after the width. The point passes on a full-width pulse with GATE high and on a blocked pulse with GATE low.
* Low pulse width: GATE moves to a new value, high or low as two points, halfway through the preceding high phase, and the CLK low phase has the width. The point passes when the next pulse is full width for a new 1 and blocked for a new 0.

The three numbers are in the ``[characterisation]`` section of the rule table. Note that a blocked pulse must already be below 10 % of VDD when CLK rises, so the low pulse width with GATE falling includes the time for the previous GCLK pulse to fall.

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

The bench is the module ``ecrow.icg_bench``, which signoff runs as the bench's ``command`` once for each corner. It writes a deck for each run into signoff's run folder, runs ngspice on one thread, and judges the CLK and GCLK waveforms that the deck writes as text. Each run's folder keeps the deck, the ngspice log, the waveform and ``pulses.txt``, which lists every pulse with its crossings and verdict. The log of the command gives each run's counts, its reference delays and the highest GCLK voltage of its blocked cycles.

Stimulus
~~~~~~~~

The runs take the least and greatest slew of the characterisation grid (0.02 ns and 3.5 ns) and its least and greatest load (0.5 fF and 160 fF), so there are four of them. CLK and GATE are straight ramps with the run's slew, measured from 20 % to 80 % as in the grid, so each runs from rail to rail in the slew divided by 0.6. CLK has a period of 40 ns, high for 20 ns, and rises through 50 % first at 10 ns. By the settling rule of the grid, an edge of 3.5 ns into 160 fF lasts 16.4 ns, so each phase holds the slowest edge at ``ss_125C_3v00`` as well. A run has 24 cycles and ends at 960 ns, and the simulation step is the bench step of the rule table (5 ps).

.. list-table::
   :header-rows: 1
   :widths: 15 50 35

   * - Cycles
     - GATE
     - GCLK
   * - 0, 1
     - High from the start. It falls in the low phase after cycle 1.
     - Full pulses. Cycle 1 is the reference.
   * - 2 to 13
     - Rises at an offset in each even cycle and falls at the same offset in the odd cycle after it, one offset for each pair.
     - Blocked in each even cycle, full in each odd one.
   * - 14
     - Low. It rises in the low phase.
     - Blocked.
   * - 15 to 22
     - Latched high. It falls in the low phase of cycle 22.
     - Full pulses, which ``passed_pulses`` counts.
   * - 23
     - Low.
     - Blocked.

The offsets run from CLK's rising 50 % crossing to GATE's: 0.1 ns (just after the rising edge), 5, 10 and 15 ns (early, middle and late), 19.9 ns and 20.1 ns (just before and just after the falling edge). The moves in a low phase come 10 ns after CLK falls. Stepping GATE across the rising edge on the schematic, at both corners and in all four runs, gave a hold time of at most -0.11 ns (GATE rising, 0.02 ns, ``tt_025C_3v30``, in 10 ps steps) and a setup time of at most 2.1 ns (GATE falling, 3.5 ns, ``tt_025C_3v30``, in 0.1 ns steps). Every move lies outside that window, and the bench stops with an error if its schedule puts one inside. A move within the setup and hold window is judged by the characteriser's setup and hold points, not by this bench.

Counting
~~~~~~~~

Times are taken where a signal crosses 50 % of VDD. A pulse runs from an upward crossing of GCLK through 20 % of VDD to the next downward one. It belongs to the cycle that holds its start, each cycle running from the middle of the low phase before it to the middle of the one after. The reference delays are the CLK-to-GCLK rise and fall delays of the pulse of cycle 1, in the same run. A pulse is full width when all of these hold:

* GCLK crosses 50 % exactly once upward and once downward in the pulse's cycle, and both crossings lie within the pulse.
* The upward crossing comes no later than CLK's rising crossing plus the reference rise delay and a tenth of it (``pushout``).
* The downward crossing comes no earlier than CLK's falling crossing plus the reference fall delay less a tenth of it.

The tenth is taken of the delay's size. For the positive delays of the schematic the bounds are 1.1 and 0.9 times the reference, and a negative delay, which a slow CLK into a light load can give, still leaves the reference pulse full width.

A run gives a glitch count, the pulses anywhere in the run that are not full width, and a passed count, the full-width pulses of cycles 15 to 22. The bench prints ``glitches`` as the greatest glitch count of the four runs and ``passed_pulses`` as the passed count furthest from 8, the lower one where two are equally far. It prints no figure and exits with 1 when ngspice reports an error or fails, when a waveform is missing, garbled or ends early, when CLK does not cross 50 % at the times of its schedule, or when cycle 1 holds no single clean pulse.

Note that a full-width pulse in a cycle that must be blocked is neither a glitch nor a latched pulse, so neither figure counts it. The highest GCLK voltage of the blocked cycles is logged but not judged.

Running the bench
~~~~~~~~~~~~~~~~~

signoff runs the bench for ``ecrow__dlclkp_1`` on its extracted netlist at both corners, as part of the spec check. While you work on the cell, you run it alone, one corner at a time, because ``signoff sim`` otherwise runs both corners at once. Add ``--schematic`` to run it on the schematic::

    signoff sim signoff/ecrow.toml icg_gate_sweep --corner tt_025C_3v30

To count a saved waveform again and print each pulse with its reasons, you run::

    PYTHONPATH=src .venv/bin/python -m ecrow.icg_bench --check WAVEFORM --vdd 3.3

The unit tests judge synthetic waveforms just past each limit, a saved run of the schematic (``tt_025C_3v30``, 3.5 ns, 160 fF, from the run of the results below) kept in ``tests/cases/icg_bench`` with every point within 5 mV of the simulated one, and one run (0.02 ns, 0.5 fF) on a copy of the schematic whose latch is open while CLK is high, which must give glitches.

Results
~~~~~~~

The table holds the runs of ``signoff sim`` on the schematic at both corners, from a private copy of the configuration of commit ``b6a75e5`` with the cell added. Both corners give ``glitches`` 0 and ``passed_pulses`` 8, so both spec rows are met on the schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK slew, load
     - Reference rise delay (ns)
     - Reference fall delay (ns)
     - Glitches
     - Latched pulses full width
     - Highest GCLK of the blocked cycles (mV)
   * - ``tt_025C_3v30``
     - 0.02 ns, 0.5 fF
     - 0.1148
     - 0.1072
     - 0
     - 8
     - 40
   * - ``tt_025C_3v30``
     - 0.02 ns, 160 fF
     - 1.3489
     - 1.1666
     - 0
     - 8
     - 1.5
   * - ``tt_025C_3v30``
     - 3.5 ns, 0.5 fF
     - 0.0331
     - 0.7091
     - 0
     - 8
     - 3.6
   * - ``tt_025C_3v30``
     - 3.5 ns, 160 fF
     - 1.3699
     - 1.8375
     - 0
     - 8
     - 0.5
   * - ``ss_125C_3v00``
     - 0.02 ns, 0.5 fF
     - 0.1712
     - 0.1500
     - 0
     - 8
     - 55
   * - ``ss_125C_3v00``
     - 0.02 ns, 160 fF
     - 1.8722
     - 1.6682
     - 0
     - 8
     - 1.7
   * - ``ss_125C_3v00``
     - 3.5 ns, 0.5 fF
     - 0.2363
     - 0.7217
     - 0
     - 8
     - 3.5
   * - ``ss_125C_3v00``
     - 3.5 ns, 160 fF
     - 2.0437
     - 2.3079
     - 0
     - 8
     - 0.5

No pulse used as much as a fifth of its allowance. The GATE moves within the high phase left the rising crossing where the reference has it, to within 1 ps, and moved the falling crossing earlier by at most 7.8 ps (``tt_025C_3v30``, 3.5 ns, 160 fF, against 184 ps allowed). Note that at 3.5 ns into 0.5 fF at ``tt_025C_3v30`` the reference rise delay is 33 ps, so a rise may come only 3.3 ps late there.

The same runs on the copy of the schematic whose latch is open while CLK is high give ``glitches`` 14 and ``passed_pulses`` 7 at both corners (10 to 14 glitches a run). GATE rising or falling in the high phase then reaches GCLK within that phase, and the first latched cycle rises late because GATE rose only in the low phase before it.

On the drawn cell, signoff runs the bench on the extracted netlist. In the run of ``.ci/run`` on a clean clone of commit ``d69f299`` every run at both corners gave 0 glitches and 8 of 8 latched pulses full width, and with the fault ``icg_latch_phase_inverted`` planted, signoff's faults check reported 14 glitches at ``ss_125C_3v00``. The command logs of the two corners give:

.. list-table::
   :header-rows: 1

   * - Corner
     - CLK slew, load
     - Reference rise delay (ns)
     - Reference fall delay (ns)
     - Highest GCLK of the blocked cycles (mV)
   * - ``tt_025C_3v30``
     - 0.02 ns, 0.5 fF
     - 0.1351
     - 0.1627
     - 36
   * - ``tt_025C_3v30``
     - 0.02 ns, 160 fF
     - 1.3695
     - 1.2307
     - 2.0
   * - ``tt_025C_3v30``
     - 3.5 ns, 0.5 fF
     - 0.1299
     - 0.8461
     - 1.7
   * - ``tt_025C_3v30``
     - 3.5 ns, 160 fF
     - 1.4362
     - 1.9873
     - 0.4
   * - ``ss_125C_3v00``
     - 0.02 ns, 0.5 fF
     - 0.2038
     - 0.2362
     - 47
   * - ``ss_125C_3v00``
     - 0.02 ns, 160 fF
     - 1.9065
     - 1.7692
     - 2.2
   * - ``ss_125C_3v00``
     - 3.5 ns, 0.5 fF
     - 0.3759
     - 0.9147
     - 1.5
   * - ``ss_125C_3v00``
     - 3.5 ns, 160 fF
     - 2.1540
     - 2.5227
     - 0.3


Antenna data
------------

The LEF writer gives every input pin an ANTENNAGATEAREA, the gate area on the pin's net, and every output pin an ANTENNADIFFAREA, the diffusion area on its net. The antenna ratios in the technology LEF, an antenna diode cell, and antenna check and repair in the block flow are not built yet. Note that signoff's drc check does not run the antenna rules, and its report says so.
