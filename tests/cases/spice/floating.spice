* 2 fF from A to a floating node F, 2 fF from F to ground, and a near-ideal diode that keeps F from going below
* ground; 1 Tohm gives F its operating point of 0 V
.subckt floatcell A VGND VNB VPB VPWR Y
c1 A F 2f
c2 F VGND 2f
d1 VGND F clamp
r1 F VGND 1e12
e1 Y VGND VPWR A 1
.model clamp d(is=1e-15 n=0.05)
.ends
