* salix passgate {{purpose}} {{model}} {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}
.option noinit
.param vdd={{vdd}}
.param w=1 vd={{vdd}} vs=0

{{supplies}}

xm d g s b {{model}} w={w} l={{length}}
