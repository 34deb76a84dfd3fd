* 2 fF to ground and 1 fF to an output that an ideal inverter drives through 1 ohm
.subckt millercell A VGND VNB VPB VPWR Y
c1 A VGND 2f
c2 A Y 1f
e1 yint VGND VPWR A 1
r1 yint Y 1
.ends
