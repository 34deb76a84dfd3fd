* salix paths {{design}} {{corner}}
.lib "{{models}}" {{section}}
{{includes}}
.temp {{temp}}
.option noinit
.param vdd={{vdd}}
{{parameters}}

vvpwr VPWR 0 {vdd}
vvgnd VGND 0 0
vvpb VPB 0 {vdd}
vvnb VNB 0 0

{{sources}}

{{instances}}

{{loads}}
