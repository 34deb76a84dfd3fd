v_{{pin}} {{pin}} 0 pwl(0 {vp_{{pin}}} {tpre} {vp_{{pin}}} {tpre+pre} {v0_{{pin}}} {tstart} {v0_{{pin}}} {tstart+ramp} {v1_{{pin}}})
