Switch devices
==============

The pass-transistor model of the reference paper ("Output Waveform Evaluation of Basic Pass Transistor
Structure", section 3.1) takes two inputs from the device: the alpha-power law I = k_s (V_GS - V_TN)^alpha in the
bias regions that the switch passes through, and a threshold that moves with the output voltage, V_TN =
d1 Vout + d2 (eq. 2). ``salix passgate fit`` measures both in ngspice for the devices that the switches of the
six cells are made of, and fits a general current law for the edges and drives that the paper does not treat.

Devices and bias
----------------

The switches of mux4_2 and xnor3_1 are transmission gates of the devices below. Each is fitted at the widths of
those switches, at 1 um, at the paper's 1.8 um and at 3 um, the widest switch that the model serves, all at
L 0.15 um. pfet_01v8 is not fitted, because no switch of the kit uses it. Source and drain are contacted
diffusions 0.26 um long (as = ad = 0.26 W, ps = pd = 2 W + 0.52 um), as at the end of a kit switch.

=============================  ========  ================================
Device                         Kind      W (um)
=============================  ========  ================================
sky130_fd_pr__nfet_01v8        nMOS      0.42, 0.60, 0.64, 1, 1.8, 3
sky130_fd_pr__pfet_01v8_hvt    pMOS      0.54, 0.64, 0.84, 1, 1.8, 3
=============================  ========  ================================

The nMOS is swept in the pass bias of the paper's Fig. 1: drain at VDD, source at the output node, body at
ground, and the gate from 0 to VDD in 10 mV steps, as a DC sweep. The pMOS is swept in the mirror of that bias
(drain at ground, source at VDD less the output, body at VDD, gate from VDD down), and every voltage below is
given as an nMOS sees it. The pass-bias sweeps put the output at 0 V to 1.2 V in steps of 50 mV, past the final
level of both devices. The general fit adds drain-source voltages of 50 mV to 1.5 V at outputs of 0, 0.3 and
0.6 V. The output node's capacitances are read at the operating point of the pass bias, on a grid of 0.1 V in
gate and output voltage, at the least and the greatest width: ``css`` and ``csg`` of the device's intrinsic source
charge, ``capbs`` of the source junction and ``cgso`` of the gate-source overlap. Each device at one corner has
one deck and one ngspice process, so the model library is loaded once, and the runs go through the runner and
its cache like every other deck (``salix/spice/passgate_sweep.sp``).

Threshold
---------

V_TN is a constant-current threshold: the gate-source voltage at which the switch in the pass bias carries
I_0 W/L, with

    I_0 = 0.1 uA.

It is read between the two gate points around that current, by interpolation in the logarithm of the current.
The device's operating-point ``vth`` is not used, because the subthreshold current of sky130 keeps charging the
output well past the level that it predicts. In the run of ``reports/study/passgate_vth.md``, ``vth`` of a
1 um nfet_01v8 is 0.777 V at a source of 0 V and 0.890 V at 0.9 V, which would stop the output at 0.909 V, while
ngspice charges 10 fF to 1.052 V 1 ns after the gate ramp, 1.142 V after 10 ns and 1.288 V after 1 us.

V_TO is V_TN at zero output. The line of eq. 2 is the first-order expansion about Vout = (VDD - V_TO)/2, taken
as the least-squares line through the swept thresholds within 0.1 V of that point. The final level is the output
at which the switch, with its gate at VDD, carries I_0 W/L, read between the two swept outputs around it. It is
the same criterion as the threshold, so the model and ngspice mean the same level by it.

Fits
----

The per-region fits follow the method of the paper's Table 1. A region is one output voltage of the pass bias,
and so one drain-source voltage, and a window of V_GS - V_TN, with V_TN from the line:

==========  =========================  =======================================================
Region      V_DS (V)                   V_GS - V_TN (V)
==========  =========================  =======================================================
high        1.8, 1.5 and 1.2           the upper half of what the pass bias reaches there
low         1.8, 1.5 and 1.2           0.05 to 0.3, where the paper takes eq. 5
==========  =========================  =======================================================

Each region is fitted as a straight line in log current against log overdrive, on every other gate point of its
window, and the errors are taken on the points between, which the fit did not use. An error is the fitted
current over ngspice's less one, and each region reports its rms and its worst error.

The general fit covers the linear region and the drain voltage as well, for gates that pass a falling edge and
switches whose source ramps while the gate is steady. With u the overdrive above the line's threshold, less
sigma (VDD - Vout - V_DS), beta (Vout - Vout0) and tau (Vout - Vout0)^2, and smoothed near zero as
n phi ln(1 + exp(u / (n phi))), where phi = kT/q,

    ln I_sat = c0 + c1 ln u + c2 (ln u)^2 + ln(1 + lambda V_DS),

and below the saturation voltage kappa u^m the current is I_sat (2 - x) x with x = V_DS / (kappa u^m). The
sigma term is the shift of the threshold from the pass bias, where the line was measured, to a lower drain
voltage, and the beta and tau terms what the line leaves out of the threshold's course about Vout0. The fit takes every
sweep point at least 50 mV above the line's threshold and below the final level, fits on every other point in
log current with scipy's bounded least squares, and reports its errors on the rest. The pass fit is the same law
fitted on the pass-bias sweeps alone, where a gate-driven switch always is, and it serves the waveform model of
that structure. A fit that does not converge is an error that names the device, width and region.

Results
-------

``salix passgate fit --corner tt_025C_1v80`` writes ``build/passgate/CORNER/fits.json`` and the report
``reports/passgate_fits_CORNER.md``, which gives every width's line, region fits and general fit. At
tt_025C_1v80 the report's run gave, at W 1 um:

=============================  ========  ======  ========  ==========  ===================  ================
Device                         V_TO (V)  d1      d2 (V)    Final (V)   Region rms (%)       General rms (%)
=============================  ========  ======  ========  ==========  ===================  ================
sky130_fd_pr__nfet_01v8        0.5995    0.1449  0.6142    1.0371      0.8 to 8.8           4.8
sky130_fd_pr__pfet_01v8_hvt    0.7695    0.1886  0.7789    0.8604      0.6 to 8.4           3.7
=============================  ========  ======  ========  ==========  ===================  ================

The high regions hold within about 1% rms. The low regions reach 7% to 10% rms, with their worst errors next to
the threshold, where the current turns from the alpha-power law into subthreshold conduction.
The 490 sweeps of both devices took 32 s on two cores (``taskset -c 2,3``, an empty build folder, 20 December
2026).

Waveform model
--------------

``salix/passgate/model.py`` gives, for sky130_fd_pr__nfet_01v8 in the structure of the paper's Fig. 1 (node A at
VDD, the gate ramping from 0 to VDD over tau, C_L on node C, which starts at 0 V), the output voltage and the
switch's current at any time, the delay from the gate's 50% of VDD to the output's, the charge that passes the
switch in any window, and the final level. A width between the fitted ones takes the fits of the two around it:
the laws per unit width and the line, interpolated in 1/W, because narrow-width effects go as 1/W; the node's
charges in W, because junction and overlap grow linearly with W. Every variant's final level is the line's
V_out(inf) = (VDD - d2)/(1 + d1). Where it lies below 50% of VDD the delay does not exist, and the model gives
none.

``paper``
    implements section 3 as published: no current up to 1.3 t_n, region 1 with the linear current of eq. 4 and
    gamma from eq. 5, the plateau from t_p of eq. 7, and region 3 with the exponential tail whose beta comes from
    the charge balance of eqs. 11 and 12, or the fast case of section 3.2 when t_p falls after tau. The paper
    matches eq. 5 at tau/4. At 1.8 V that point lies before conduction starts, because 1.3 t_n = 1.3 V_TO tau /
    VDD = 0.43 tau at V_TO = 0.6 V, so eq. 5 has no real solution there. The matching point is moved to
    t_1 = 1.3 t_n + (tau - 1.3 t_n)/4, a quarter of the way from the start of conduction to the end of the ramp.
    k_s and alpha of eq. 5 are those of the low region at V_DS 1.8 V.

``exact``
    replaces region 3 by the exact solution of eq. 3 with the gate at VDD, C_L dV_out/dt = k_s (1 + d1)^alpha
    (V_out(inf) - V_out)^alpha, with k_s and alpha of the low region at V_DS 1.2 V, where the output spends its
    tail.

``numerical``
    integrates the node's charge balance, (C_L + C_own) dV_out/dt = I(V_G, V_out) + C_c dV_G/dt, with the pass
    fit's current, the line's threshold, the node's own capacitance C_own = css + capbs + cgso and its coupling to
    the gate C_c = cgso - csg, both read from the charge grid. Every point of a batch is integrated at once by a
    fourth-order Runge-Kutta scheme with a step of its own: 50 steps over the ramp, then steps that grow by 10%,
    held to half the node's time constant, until the switch's current has fallen to I_0 W/L. A point that has
    finished leaves the arithmetic. Against 400 steps and a growth of 1%, this moved no delay of 1,000 points by
    more than 0.56%.

The closed forms count the node's own capacitance at half the final level in C_L. Their charge is the load's
whole charge, C ΔV, while the numerical variant's is the integral of the switch's current, which also holds the
charge that the gate couples into node C.

Validation
----------

``salix passgate validate --corner tt_025C_1v80`` simulates Fig. 1 in ngspice (``salix/spice/passgate_fig1.sp``)
at 48 points that no fit used, drawn once in log space with a fixed seed (``salix/passgate/points.py``, committed as
``tests/cases/passgate/unseen_points.toml``): W 0.42 to 3 um, none a fitted width, C_L 3 to 200 fF and tau 0.01
to 1.5 ns. Each run measures the delay, the final level (V(C) when the channel current has fallen to I_0 W/L, the
criterion of V_TN), and the channel charge from the start of the ramp to the time when V(C) reaches half of its
final level and to the final-level time.

A delay error is judged against 5% of ngspice's delay or 2 ps, whichever is larger, a charge error against 5% or
0.05 fF times VDD, and the final level at 5%. A delay is compared only where both the model and ngspice cross 50%
of VDD, and a point where only one of them does fails. The points fall into classes by load per width (below
12 fF/um, 12 to 50 fF/um, above) and by whether the input is fast or slow against the load (t_p of eq. 7 after or
before tau). Points whose ngspice final level lies within 5% of 50% of VDD form a class of their own, judged on
final level and charge; there are none at tt_025C_1v80, where the final levels lie between 1.02 V and 1.06 V.

The gate holds the worst point of every class, not the median, on the numerical variant, which salix-check uses.
A class whose worst delay or charge misses is left out of the model's domain (``build/passgate/CORNER/domain.json``)
and must stand in ``signoff/pending`` as ``salix:passgate_class_NAME`` with its measured error, and the command
fails otherwise. A final level that misses fails the command at any point, because the final level of the nMOS
gate-driven structure is never left out. ``make test`` runs the command in CI.

In the run of the committed report (``reports/passgate_validation_tt_025C_1v80.md``) every class of the numerical
variant passed: worst delay share 0.53, worst charge share 0.25 and worst final level -0.63%, with the median
delay error of each class within 0.5%. The closed forms miss in every class. ``paper`` is 17% to 56% fast in its
class medians, because its exponential tail starts from the plateau current, which the low-region law of eq. 5
overstates, and ends at 87% of the final level, where the real current falls as a power of the remaining swing.
``exact`` comes within 9% in its medians and misses by up to 2.2 shares. Beside the paper's Table 2:

.. list-table::
   :header-rows: 1

   * - Configuration
     - Varied
     - Paper's error (%)
     - ``paper`` here (%)
   * - C_L 30 fF, W 1.8 um
     - tau 0.8, 0.5, 0.2, 0.05 ns
     - 3.0, 4.9, 5.3, 17.6
     - -9.2, -18.6, -40.9, -53.2
   * - C_L 50 fF, tau 0.5 ns
     - W 3.6, 0.9, 0.72 um
     - 6.6, 1.0, 3.3
     - -12.1, -50.2, -54.1
   * - tau 0.5 ns, W 1.8 um
     - C_L 500, 100, 50, 30 fF
     - 5.2, 4.1, 6.1, 4.9
     - -49.7, -46.6, -30.5, -18.6

W 3.6 um lies past the fitted widths, and W 0.36 um was not run, because the kit's combined library holds no
nfet_01v8 below W 0.42 um at L 0.15 um. The numerical variant is within 1.2% at every configuration of the table.

A batch of 1,000 points took 0.88 s in one process, 0.88 ms a point, against 0.33 s a transient of the same
structure in ngspice once its models are loaded, a ratio of 368 in the run of ``reports/study/passgate_speed.md``.
Timed as whole processes over five runs each on one pinned core (20 December 2026), a deck of 11 transients took
13.05 s and one of a single transient 9.77 s (medians), 0.33 s a transient, and the model took 1.93 s for 1,000
points and 1.62 s for 10, so each further point costs 0.32 ms, about a thousandth of a transient. The aim of
1,000 times faster is met by the cost of a further point, not by the whole batch, which carries a fixed cost of
about 0.5 s for its steps.

Sign-off
--------

``signoff/passgate.toml`` judges the model with three benches of ``salix/passgate/bench.py``, which read
``build/passgate/CORNER/fits.json`` and build their decks from templates of their own
(``salix/spice/passgate_threshold.sp``, ``salix/spice/passgate_waveform_bench.sp``) and signoff's model header,
apart from the fit's and the validation's decks.

``threshold``
    finds V_TN with ngspice's own ``meas dc ... when`` on a 1 mV gate step, at outputs of 0.025 V and then every
    0.1 V below each width's final level, none of which the line used, and prints ``worst_error_pct``, the worst
    difference between the swept V_TN and the line in percent of the swept value. It also prints
    ``vto_error_pct``, the fit's V_TO of the nMOS at W 1 um against the bench's V_TN at zero output.

``fit``
    sweeps each region's bias on gate points halfway between the fit's, and the general and pass fits at outputs
    and drain voltages that the fit never swept, and prints each region's and each law's rms error in percent,
    worst over the widths.

``waveform``
    simulates Fig. 1 at 20 unseen points of a draw of its own, writes each run's waveform and reads the delay,
    the final level and the channel charge from it, and prints the numerical variant's worst ``delay_share``,
    ``charge_share`` (both shares of the validation's allowances) and ``final_level_pct``. Points of a class that
    ``domain.json`` leaves out of the domain are left out of the delay and charge, never out of the final level.

The specification (``signoff/passgate.limits.toml``) holds the threshold line and V_TO at 5% or less, the
waveform's delay and charge shares at 1 or less, and its final level (row ``nmos_final_level``) at 5% or less.
The fits' rms errors stand in stretch rows, which record them and gate nothing. The planted fault
``tests/faults/d1_zero.patch`` forces d1 to zero in the line, which moves the final level at W 1 um from 1.036 V
to 1.186 V. signoff's ``[[fault]] d1_zero`` refits in a copy and expects ``nmos_final_level`` to fail.

In the run of 20 December 2026 the line's worst error was 2.92% (nfet_01v8 at W 0.42 um and 0.025 V, where the
tangent about Vout0 is furthest from the curve), V_TO agreed within 0.004%, and the waveform bench gave a delay
share of 0.47, a charge share of 0.15 and a final level within 0.63%. Under the d1 fault the final level missed by
15.0% and the fault was caught. V_TO is compared with a threshold found by the same criterion, so that row tests
the sweep and not the line: at zero output the line gives d2, 2.5% above V_TO at W 1 um. The limits file is not
locked yet, because the second half of step 7 adds rows to it.
