* ecrow__inv_1 delay bench, tt, 3.3 V, 25 C

* Read the models and the netlist under test
* benches/run writes models.spice and links dut.spice in the run folder, because .lib takes no $PDK_ROOT.
.include models.spice
.include dut.spice

.temp 25

* Power the cell
VPWR VPWR 0 3.3
VGND VGND 0 0

* Drive A with straight ramps
* A ramp of 0.12 ns from rail to rail has the 0.072 ns slew from 20 to 80 %.
VA A 0 PWL(0 0 1n 0 1.12n 3.3 3n 3.3 3.12n 0)

* Load Y
XDUT A Y VGND VPWR ecrow__inv_1
CLOAD Y VGND 10f

* Run at a fixed step
* The largest step is held to the 2 ps print step, the delay step of the rule table.
.tran 2p 5n 0 2p

* Measure the delays at 50 %
.meas tran fall_delay TRIG v(A) VAL=1.65 RISE=1 TARG v(Y) VAL=1.65 FALL=1
.meas tran rise_delay TRIG v(A) VAL=1.65 FALL=1 TARG v(Y) VAL=1.65 RISE=1

* Measure the slews from 20 to 80 %
.meas tran input_slew TRIG v(A) VAL=0.66 RISE=1 TARG v(A) VAL=2.64 RISE=1
.meas tran fall_slew TRIG v(Y) VAL=2.64 FALL=1 TARG v(Y) VAL=0.66 FALL=1
.meas tran rise_slew TRIG v(Y) VAL=0.66 RISE=1 TARG v(Y) VAL=2.64 RISE=1

* Read the settled levels before each edge and at the end
.meas tran y_high FIND v(Y) AT=0.99n
.meas tran y_low FIND v(Y) AT=2.99n
.meas tran y_high_end FIND v(Y) AT=4.99n

.end
