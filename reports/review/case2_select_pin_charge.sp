charge drawn from the pass node and the select pin by an nfet switch, tt 25 C 1.8 V
.lib "sky130.lib.spice" tt
.temp 25
.param vdd=1.8 ramp=100p load=10f

va a 0 {vdd}
vs sel 0 pwl(0 0 {ramp} {vdd})
xn a sel s 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vsense s out 0
cl out 0 {load}

.ic v(out)=0 v(s)=0

.tran 1p 10n
.meas tran vout_10n find v(out) at=10n
.meas tran q_va integ i(va) from=0 to=10n
.meas tran q_vs integ i(vs) from=0 to=10n
.meas tran q_vs_ramp integ i(vs) from=0 to=100p
.meas tran q_load integ i(vsense) from=0 to=10n
.meas tran q_pin param='2f*vdd'
.end
