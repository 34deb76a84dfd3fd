* salix passgate fig1 {{model}} {{corner}}
.lib "{{models}}" {{section}}
.temp {{temp}}
.option noinit
.param vdd={{vdd}}
.param w=1 cload=10f tau=0.1n
.save v(b) v(c) @{{instance}}[id]

va a 0 {vdd}
vb b 0 pwl(0 0 {{wait}} 0 {{{wait}}+tau} {vdd})
vbody body 0 0
xm a b c body {{model}} w={w} l={{length}} as={w*{{diffusion}}} ad={w*{{diffusion}}} ps={2*w+2*{{diffusion}}} pd={2*w+2*{{diffusion}}}
cl c 0 {cload}
.ic v(c)=0
