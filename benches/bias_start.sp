* ==============================================================================
* bias_start.sp: LNA bias after supply ramps from zero
* ==============================================================================
.include ../cells/rx.sp

.param tramp = 1u

vdd   vdd    0 pwl(0 0 {tramp} {vdd})
rrf   rf_in  0 50
rlo   lo_in  0 50
rif   if_out 0 50
xrx   vdd 0 rf_in lo_in if_out rx

* Gear integration with a tighter reltol avoids a NaN temperature in the IF
* buffer's sink during the 1 us ramp at ff_hot, where the default settings and
* gear alone both stalled at 0.45 us, when the core turns on.
.option method=gear reltol=1e-4

.control
set num_threads=1

* ------------------------------------------------------------------------------
* 1 us ramp
* ------------------------------------------------------------------------------
* Both runs start from zero with uic. The HBT thermal nodes have a 5 ns time
* constant, and long steps while the core turns on let a Newton iterate reach
* a NaN temperature, which ends the run. The short ramp keeps its steps at
* 0.5 ns, because with 2 ns it stalled at the fast, hot, low-supply crossing
* as the IF buffer's sink turned on. The long ramp takes 5 ns steps, because
* 10 ns stalled at ff_cold near 47 us in the same sink, and the bias has
* settled 1.5 us after the short ramp ends.
save @q.xrx.xlna.xs1.xqa.qnpn13g2[ic] @q.xrx.xlna.xs2.xqa.qnpn13g2[ic]
tran 10n 3u 0 0.5n uic
meas tran ilna1_1us avg @q.xrx.xlna.xs1.xqa.qnpn13g2[ic] from=2.5u to=3u
meas tran ilna2_1us avg @q.xrx.xlna.xs2.xqa.qnpn13g2[ic] from=2.5u to=3u
let ilna1_1us_ma = ilna1_1us*1e3
let ilna2_1us_ma = ilna2_1us*1e3
print ilna1_1us_ma ilna2_1us_ma

* ------------------------------------------------------------------------------
* 100 us ramp
* ------------------------------------------------------------------------------
alterparam tramp = 100u
reset
save @q.xrx.xlna.xs1.xqa.qnpn13g2[ic] @q.xrx.xlna.xs2.xqa.qnpn13g2[ic] xrx.xbias.base xrx.xbias.core_e
tran 100n 105u 0 5n uic
meas tran ilna1_100us avg @q.xrx.xlna.xs1.xqa.qnpn13g2[ic] from=104.5u to=105u
meas tran ilna2_100us avg @q.xrx.xlna.xs2.xqa.qnpn13g2[ic] from=104.5u to=105u
let vbe_core = v(xrx.xbias.base) - v(xrx.xbias.core_e)
meas tran vbe_core_v avg vbe_core from=104.5u to=105u
let ilna1_100us_ma = ilna1_100us*1e3
let ilna2_100us_ma = ilna2_100us*1e3
print ilna1_100us_ma ilna2_100us_ma vbe_core_v
.endc
.end
