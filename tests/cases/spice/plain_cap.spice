* a 10 fF input and an ideal inverter with no coupling
.subckt capcell A VGND VNB VPB VPWR Y
c1 A VGND 10f
e1 Y VGND VPWR A 1
.ends
