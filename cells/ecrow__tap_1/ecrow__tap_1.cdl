* ecrow__tap_1 schematic
.SUBCKT ecrow__tap_1 VGND VPWR
.ENDS
