* salix three-state bench {{purpose}} {{cell}} {{corner}}
.include "{{header}}"
.include "{{netlist}}"
.option noinit
{{parameters}}

vpwr VPWR 0 {{vdd}}
vgnd VGND 0 0
vpb VPB 0 {{vdd}}
vnb VNB 0 0

{{inputs}}

xcell {{ports}} {{cell}}

{{outputs}}
