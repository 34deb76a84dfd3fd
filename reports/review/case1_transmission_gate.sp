nmos-only switch against transmission gate charging 10 fF, tt 25 C 1.8 V
.lib "sky130.lib.spice" tt
.temp 25
.param vdd=1.8 ramp=100p load=10f

* nmos only
va_n a_n 0 {vdd}
vg_n g_n 0 pwl(0 0 {ramp} {vdd})
xn_n a_n g_n s_n 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
vsense_n s_n out_n 0
cl_n out_n 0 {load}

* transmission gate
va_t a_t 0 {vdd}
vg_t g_t 0 pwl(0 0 {ramp} {vdd})
vgb_t gb_t 0 pwl(0 {vdd} {ramp} 0)
vbody_t nw_t 0 {vdd}
xn_t a_t g_t s_t 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp_t a_t gb_t s_t nw_t sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
vsense_t s_t out_t 0
cl_t out_t 0 {load}

.ic v(out_n)=0 v(out_t)=0 v(s_n)=0 v(s_t)=0

.tran 1p 10n
.meas tran vout_n_1n find v(out_n) at=1n
.meas tran vout_n_10n find v(out_n) at=10n
.meas tran vout_t_1n find v(out_t) at=1n
.meas tran vout_t_10n find v(out_t) at=10n
.meas tran q_load_n integ i(vsense_n) from=0 to=10n
.meas tran q_load_t integ i(vsense_t) from=0 to=10n
.meas tran q_supply_n integ i(va_n) from=0 to=10n
.meas tran q_supply_t integ i(va_t) from=0 to=10n
.meas tran q_cv_n param='load*vout_n_10n'
.meas tran q_cv_t param='load*vout_t_10n'
.meas tran shortfall param='1-q_load_n/q_load_t'
.end
