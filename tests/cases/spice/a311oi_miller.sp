* second simulation of the a311oi_1 A1 capacitance at A2=1 A3=1 B1=0 C1=0, written apart from the salix decks
.lib "$models" $section
.include "$netlist"
.temp $temp

vpwr VPWR 0 1.8
vpb VPB 0 1.8
vgnd VGND 0 0
vnb VNB 0 0

va2 A2 0 1.8
va3 A3 0 1.8
vb1 B1 0 0
vc1 C1 0 0
* 0.1 ns from 20% to 80%, so 0.1/0.6 ns rail to rail
va1 A1 0 pwl(0 0 0.1n 0 0.2666667n 1.8)

xdut $ports sky130_fd_sc_hd__a311oi_1

cy Y 0 5f
* clamp at the starting level of Y, which falls as A1 rises
${clamp}vy Y 0 1.8

.control
tran 0.5p 0.5n
meas tran t_low when v(a1)=0.36 rise=1
meas tran t_high when v(a1)=1.44 rise=1
meas tran charge integ i(va1) from=$$&t_low to=$$&t_high
let cap = -charge / (1.44 - 0.36)
meas tran y_end find v(y) at=0.5n
print cap
print y_end
.endc
.end
