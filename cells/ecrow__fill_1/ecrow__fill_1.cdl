* ecrow__fill_1 schematic
.SUBCKT ecrow__fill_1 VGND VPWR
.ENDS
