* salix {{purpose}} {{cell}} {{corner}}
{{preamble}}
.option noinit
.param vdd={{vdd}} ramp=100p tstart=50p
{{parameters}}

vvpwr VPWR 0 {vdd}
vvgnd VGND 0 0
vvpb VPB 0 {vdd}
vvnb VNB 0 0

{{inputs}}

xcell {{ports}} {{cell}}

{{outputs}}
