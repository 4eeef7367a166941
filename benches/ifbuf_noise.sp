* ==============================================================================
* ifbuf_noise.sp: IF buffer noise parameters at 5.8 GHz
* ==============================================================================
.include ../cells/rx.sp

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
* The LNA and the mixer stay on the bias lines as their loads.
vdd   vdd 0 {vdd}
xbias vdd 0 vbl1 vbl2 vbu vbuf iref_mix bias
xlna  vdd 0 lna_in lna_out vbl1 vbl2 vbu lna
rlnai lna_in  0 50
rlnao lna_out 0 50
xmix  0 mix_rf mix_lo mix_if iref_mix mixer
rmixr mix_rf 0 50
rmixl mix_lo 0 50

* ------------------------------------------------------------------------------
* Buffer into 50 ohm
* ------------------------------------------------------------------------------
* xlout copies the output L match of downconv.sp. The load is the next stage's
* and is left out of the buffer's figure.
xbuf  vdd 0 buf_in buf_out vbuf ifbuf
xlout buf_out if_out coil l=2.5n
rload if_out 0 50 noisy=0

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------
* A series R and L give every source impedance and the buffer input's DC return.
vsrc  src 0 dc 0 ac 1
rsrc  src s1 50
lsrc  s1 buf_in 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* Input impedance and voltage gain
ac lin 3 5.7e9 5.9e9
wrdata ifbuf_ac.txt v(buf_in) v(if_out) i(vsrc)
destroy all

* Noise from eight sources at 290 K
* The set brackets the mixer's IF source impedance (near 80 + j230 ohm), so the
* fitted noise parameters are used where they were measured.
set resistances = ( 30 60 120 30 60 120 80 50 )
set inductances = ( 4n 4n 4n 8n 8n 8n 6n 10n )
op
foreach case 1 2 3 4 5 6 7 8
  alter rsrc = $resistances[$case]
  alter lsrc = $inductances[$case]
  alter @rsrc[dtemp] = 16.85 - @rsrc[temp]
  noise v(if_out) vsrc lin 3 5.7e9 5.9e9
  setplot previous
  let source_re = 0 * real(frequency) + @rsrc[resistance]
  let source_im = 2 * pi * real(frequency) * @lsrc[inductance]
  wrdata ifbuf_noise_{$case}.txt inoise_spectrum source_re source_im
  destroy all
end
.endc
.end
