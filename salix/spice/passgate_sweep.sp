* salix passgate {{purpose}} {{model}} {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}
.option noinit
.param vdd={{vdd}}
.param w=1 vd={{vdd}} vs=0 vgate=0

{{supplies}}

xm d g s b {{model}} w={w} l={{length}} as={w*{{diffusion}}} ad={w*{{diffusion}}} ps={2*w+2*{{diffusion}}} pd={2*w+2*{{diffusion}}}
