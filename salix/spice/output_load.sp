c_{{pin}} {{pin}} 0 {cl_{{pin}}}
r_{{pin}} {{pin}} n_{{pin}} {r_{{pin}}}
v_{{pin}} n_{{pin}} 0 pwl(0 {vp_{{pin}}} {tpre} {vp_{{pin}}} {tpre+pre} {v0_{{pin}}} {tstart} {v0_{{pin}}} {tstart+ramp} {v1_{{pin}}})
