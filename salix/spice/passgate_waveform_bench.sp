* salix passgate waveform bench {{model}} {{corner}}
.include "{{header}}"
.option noinit
.param w=1 cload=10f tau=0.1n
.save v(g) v(c) @{{instance}}[id]

vdrain a 0 {{vdd}}
vgate g 0 pwl(0 0 {{wait}} 0 {{{wait}}+tau} {{vdd}})
xm a g c 0 {{model}} w={w} l={{length}} as={w*{{diffusion}}} ad={w*{{diffusion}}} ps={2*w+2*{{diffusion}}} pd={2*w+2*{{diffusion}}}
cl c 0 {cload}
.ic v(c)=0
