* salix {{purpose}} {{cell}} {{corner}}
{{preamble}}
.option noinit
.param vdd={{vdd}}
{{parameters}}

vvpwr VPWR 0 {vdd}
vvgnd VGND 0 0
vvpb VPB 0 {vdd}
vvnb VNB 0 0

{{inputs}}

xcell {{ports}} {{cell}}

{{outputs}}
