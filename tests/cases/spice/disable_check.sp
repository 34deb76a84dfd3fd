* second simulation of the ebufn_4 disable arc, written apart from the table decks
.lib "$models" $section
.include "$netlist"
.temp $temp
vpwr VPWR 0 $vdd
vpb VPB 0 $vdd
vgnd VGND 0 0
vnb VNB 0 0
va A 0 $level_a
vte TE_B 0 pwl(0 0 0.1n 0 ${ramp_end}n $vdd)
xdut A TE_B VGND VNB VPB VPWR Z sky130_fd_sc_hd__ebufn_4
vz Z 0 $half
.control
tran 1p 3n
meas tran i_start find i(vz) at=50p
let limit = 0.1*i_start
meas tran t_out when i(vz)=$$&limit td=0.1n cross=1
let delay = t_out - ${crossing}n
print delay
.endc
.end
