* ==============================================================================
* rx.sp: Bagnar receiver front end, top level
* ==============================================================================

.include bias.sp
.include lna.sp
.include downconv.sp

.subckt rx vdd vss rf_in lo_in if_out
xbias vdd vss vbl1 vbl2 vbu vbuf iref_mix bias
xlna  vdd vss rf_in lna_out vbl1 vbl2 vbu lna
xdown vdd vss lna_out lo_in if_out iref_mix vbuf downconv
.ends rx
