* salix passgate {{purpose}} bench {{model}} {{corner}}
.include "{{header}}"
.option noinit
.param w=1 vs=0 vd={{vdd}}

vdrain d 0 { {{rail}} {{sign}} vd }
vsource s 0 { {{rail}} {{sign}} vs }
vbody b 0 {{rail}}
vgate g 0 {{rail}}

xm d g s b {{model}} w={w} l={{length}}
