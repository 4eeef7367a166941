* ==============================================================================
* rx.sp: behavioural receiver with the transistor levels' pins
* ==============================================================================
* Each subcircuit keeps the pins of the transistor level of the same name, so
* the project's bench decks run on the model unchanged. The parameters come
* from params.sp, written by the fit.

.model lna_va   bagnar_lna   rin={lna_rin} rout={lna_rout} cout={lna_cout} lout={lna_lout}
+                            gain={lna_gain} f1={lna_f1} q1={lna_q1} f2={lna_f2} q2={lna_q2}
+                            vsat={lna_vsat} sharp={lna_sharp} nf={lna_nf}
.model mixer_va bagnar_mixer rrf={mix_rrf} crf={mix_crf} lrf={mix_lrf} rlo={mix_rlo} rif={mix_rif}
+                            kc={mix_kc} vsat={mix_vsat} sharp={mix_sharp}
.model ifbuf_va bagnar_ifbuf rin={buf_rin} rout={buf_rout} gain={buf_gain}
+                            f0={buf_f0} q={buf_q} vsat={buf_vsat} sharp={buf_sharp}

* ------------------------------------------------------------------------------
* Bias
* ------------------------------------------------------------------------------
* The model has no bias lines. These resistors only keep the nodes defined.
.subckt bias vdd vss vbl1 vbl2 vbu vbuf iref_mix
rl1  vbl1     vss 1meg
rl2  vbl2     vss 1meg
ru   vbu      vss 1meg
rb   vbuf     vss 1meg
rm   iref_mix vss 1meg
.ends bias

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
.subckt lna vdd vss rf_in rf_out vbl1 vbl2 vbu
nlna rf_in rf_out vss lna_va
.ends lna

.subckt downconv vdd vss rf lo if_out iref_mix vbuf
nmix rf lo buf_in vss mixer_va
nbuf buf_in if_out vss ifbuf_va
.ends downconv

.subckt rx vdd vss rf_in lo_in if_out
xbias vdd vss vbl1 vbl2 vbu vbuf iref_mix bias
xlna  vdd vss rf_in lna_out vbl1 vbl2 vbu lna
xdown vdd vss lna_out lo_in if_out iref_mix vbuf downconv
.ends rx
