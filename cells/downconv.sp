* ==============================================================================
* downconv.sp: resistive mixer and IF buffer with their coils
* ==============================================================================

.include mixer.sp
.include ifbuf.sp

* The coil and line models come from passives.sp, which lna.sp includes ahead
* of this file in rx.sp.

.subckt downconv vdd vss rf lo if_out iref_mix vbuf

xmix   vss   mix_rf mix_lo drain iref_mix        mixer
xbuf   vdd   vss    buf_in buf_out vbuf          ifbuf

* ------------------------------------------------------------------------------
* RF match
* ------------------------------------------------------------------------------
* Shunt coil at the port and xcrf in series form a high-pass that grounds the
* IF leaking towards the LNA.
xlrfsh rf     vss     coil l=300p
xlrf   rf     mix_rf  coil l=50p

* ------------------------------------------------------------------------------
* LO match
* ------------------------------------------------------------------------------
* The two coils with xclo match the split switch's gate (14.1 - j35.9 ohm in
* circuit at 54.2 GHz, S11 below -11.9 dB over the LO band). About 0.45 V of
* gate swing for 0 dBm takes the gate to 1.11 V at tt and to 1.20 V at worst
* (ss_hot, LO 51.2 GHz), inside the thin-oxide rating of 1.32 V (1.2 V plus
* 10 %).
xllo   lo     mix_lo  coil l=260p
xllosh mix_lo vss     coil l=330p

* ------------------------------------------------------------------------------
* IF low-pass
* ------------------------------------------------------------------------------
* With xcif this coil peaks the IF response near 6.1 GHz and lifts the IF
* voltage at the buffer's high-impedance input. The IF response stays within
* about 2 dB from 4.7 to 6.9 GHz at tt.
xlif   drain  buf_in  coil l=7n

* ------------------------------------------------------------------------------
* Output L match
* ------------------------------------------------------------------------------
xlout  buf_out if_out coil l=2.5n

.ends downconv
