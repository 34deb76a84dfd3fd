* second simulation of a mux2i_1 A1 fall at A0=0 S=1 after a prior rise of A1, written apart from the salix decks
.lib "$models" $section
.include "$netlist"
.temp $temp

vpwr VPWR 0 $vdd
vpb VPB 0 $vdd
vgnd VGND 0 0
vnb VNB 0 0

va0 A0 0 0
vs S 0 $vdd
* A1 rises from 0 at 50 ps, and falls again once Y has settled low
va1 A1 0 pwl(0 0 50p 0 ${prior_end}n $vdd ${start}n $vdd ${end}n 0)

xdut $ports sky130_fd_sc_hd__mux2i_1

cy Y 0 ${load}f

.control
tran 0.1p ${stop}n
meas tran y_before find v(y) at=${start}n
meas tran t_in when v(a1)=$input_half fall=1
meas tran t_out when v(y)=$half rise=1
meas tran t_low when v(y)=$low rise=1
meas tran t_high when v(y)=$high rise=1
let delay = t_out - t_in
let transition = (t_high - t_low) / $derate
print y_before
print delay
print transition
.endc
.end
