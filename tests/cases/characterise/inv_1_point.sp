* ecrow__inv_1 at one grid point, tt, 3.3 V, 25 C

* Read the models and the netlist under test
.include models.spice
.include dut.spice

.temp 25

* Power the cells
VPWR VPWR 0 3.3
VGND VGND 0 0
VPWR2 VPWR2 0 3.3

* Delay and energy at slew 0.3 ns, load 9.4 fF
* A 0.5 ns ramp from rail to rail has the 0.3 ns slew from 20 to 80 %.
VA A 0 PWL(0 0 1n 0 1.5n 3.3 11n 3.3 11.5n 0)
XDUT A Y VGND VPWR ecrow__inv_1
CLOAD Y 0 9.4f

* Input charge at slew 0.12 ns, load 0.5 fF, from its own supply
VB B 0 PWL(0 0 1n 0 1.2n 3.3 11n 3.3 11.2n 0)
XPIN B Z VGND VPWR2 ecrow__inv_1
CPIN Z 0 0.5f

.tran 2p 21n 0 2p

* Measure both delays at 50 %
.meas tran fall_delay TRIG v(A) VAL=1.65 RISE=1 TARG v(Y) VAL=1.65 FALL=1
.meas tran rise_delay TRIG v(A) VAL=1.65 FALL=1 TARG v(Y) VAL=1.65 RISE=1

* Integrate the supply over each output edge
.meas tran fall_charge INTEG i(VPWR) FROM=1n TO=11n
.meas tran rise_charge INTEG i(VPWR) FROM=11n TO=21n

* Integrate the input current over each input edge
.meas tran input_rise_charge INTEG i(VB) FROM=1n TO=11n
.meas tran input_fall_charge INTEG i(VB) FROM=11n TO=21n

.end
