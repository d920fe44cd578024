* ecrow__fill_2 schematic
.SUBCKT ecrow__fill_2 VGND VPWR
.ENDS
