* ecrow__dlxtp_1 delay, capacitance and leakage bench, tt, 3.3 V, 25 C

* Read the models and the netlist under test
* benches/run writes models.spice and links dut.spice in the run folder, because .lib takes no $PDK_ROOT.
.include models.spice
.include dut.spice

.temp 25

* Power the cell
VPWR VPWR 0 3.3
VGND VGND 0 0

* Drive GATE and D with straight ramps
* Every ramp takes 0.12 ns from rail to rail and crosses 50 % 0.06 ns after it starts.
* The latch opens from the operating point with GATE high and D low, so Q starts low.
VGATE GATE 0 PWL(0 3.3 1n 3.3 1.12n 0 4n 0 4.12n 3.3 6n 3.3 6.12n 0 9n 0 9.12n 3.3
+ 15n 3.3 15.12n 0 17n 0 17.12n 3.3)
VD D 0 PWL(0 0 2n 0 2.12n 3.3 7n 3.3 7.12n 0 11n 0 11.12n 3.3 13n 3.3 13.12n 0)

* Load Q
XDUT D GATE Q VGND VPWR ecrow__dlxtp_1
CLOAD Q VGND 10f

* Run at a fixed step
.tran 2p 19n 0 2p

* Measure GATE to Q with D set long before
.meas tran gate_q_rise TRIG v(GATE) VAL=1.65 TD=3.9n RISE=1 TARG v(Q) VAL=1.65 TD=3.9n RISE=1
.meas tran gate_q_fall TRIG v(GATE) VAL=1.65 TD=8.9n RISE=1 TARG v(Q) VAL=1.65 TD=8.9n FALL=1

* Measure D to Q with GATE high
.meas tran d_q_rise TRIG v(D) VAL=1.65 TD=10.9n RISE=1 TARG v(Q) VAL=1.65 TD=10.9n RISE=1
.meas tran d_q_fall TRIG v(D) VAL=1.65 TD=12.9n FALL=1 TARG v(Q) VAL=1.65 TD=12.9n FALL=1

* Check that Q holds while GATE is low
.meas tran q_held_low FIND v(Q) AT=3.9n
.meas tran q_held_high FIND v(Q) AT=8.9n

* Integrate the input charge over each edge
* A source delivers charge as negative current, so each cap is the falling charge less the rising one.
* GATE is measured on its last two edges, where D and Q stay low.
.meas tran charge_d_rise_low INTEG i(VD) FROM=2n TO=3.5n
.meas tran charge_d_fall_low INTEG i(VD) FROM=7n TO=8.5n
.meas tran charge_d_rise_high INTEG i(VD) FROM=11n TO=12.5n
.meas tran charge_d_fall_high INTEG i(VD) FROM=13n TO=14.5n
.meas tran charge_gate_fall INTEG i(VGATE) FROM=15n TO=16.5n
.meas tran charge_gate_rise INTEG i(VGATE) FROM=17n TO=18.5n
.meas tran d_cap_gate_low PARAM='(charge_d_fall_low - charge_d_rise_low) / 2 / 3.3'
.meas tran d_cap_gate_high PARAM='(charge_d_fall_high - charge_d_rise_high) / 2 / 3.3'
.meas tran gate_cap PARAM='(charge_gate_fall - charge_gate_rise) / 2 / 3.3'

* Read the leakage at the operating point
.meas tran leak_current FIND i(VPWR) AT=0
.meas tran leakage PARAM='-leak_current * 3.3'

.end
