* a made-up three-state buffer. Z follows A through 10 kOhm up or 6 kOhm down, scaled by 1 - EN_B/VPWR, and carries
* 2 fF of its own. 1 Pohm gives a disabled Z its operating point.
.subckt tribuf A EN_B VGND VNB VPB VPWR Z
b1 VGND Z i = (v(A, Z) > 0 ? 1e-4 : 1 / 6e3) * (1 - v(EN_B, VGND) / v(VPWR, VGND)) * v(A, Z)
c1 Z VGND 2f
r1 Z VGND 1e15
.ends
