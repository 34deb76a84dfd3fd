switch device scale check, tt 25 C, W=1 L=0.15
.lib "sky130.lib.spice" tt
.temp 25

vdd vdd 0 1.8

xn vdd vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp 0 0 vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
op
print -i(vdd)
let id_n = @m.xn.msky130_fd_pr__nfet_01v8[id]
let id_p = @m.xp.msky130_fd_pr__pfet_01v8_hvt[id]
print id_n id_p
.endc
.end
