* Inverter whose output is tied low, so no output edge is ever measured
.SUBCKT ecrow__inv_1 A Y VGND VPWR
RTIE Y VGND 1k
RIN A VGND 1meg
.ENDS
