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
xlrfsh rf     vss     coil l=380p
xlrf   rf     mix_rf  coil l=75p

* ------------------------------------------------------------------------------
* LO match
* ------------------------------------------------------------------------------
* The two coils with xclo match the split switch's gate (16.8 - j36.9 ohm in
* circuit at 54.2 GHz) and give about 0.45 V of gate swing for 0 dBm, with the
* gate peaking at 1.01 V at tt.
xllo   lo     mix_lo  coil l=260p
xllosh mix_lo vss     coil l=330p

* ------------------------------------------------------------------------------
* IF low-pass
* ------------------------------------------------------------------------------
* With xcif this coil peaks the IF response near 6.4 GHz and lifts the IF
* voltage at the buffer's high-impedance input.
xlif   drain  buf_in  coil l=5.5n

* ------------------------------------------------------------------------------
* Output L match
* ------------------------------------------------------------------------------
xlout  buf_out if_out coil l=2.5n

.ends downconv
