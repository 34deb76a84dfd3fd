* an ideal inverter that drives Y through 10 kOhm, so that the load sets the length of the output edge
.subckt slowcell A VGND VNB VPB VPWR Y
e1 yint VGND VPWR A 1
r1 yint Y 10k
.ends
