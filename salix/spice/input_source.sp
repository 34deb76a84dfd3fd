v_{{pin}} {{pin}} 0 pwl(0 {v0_{{pin}}} {tstart} {v0_{{pin}}} {tstart+ramp} {v1_{{pin}}})
