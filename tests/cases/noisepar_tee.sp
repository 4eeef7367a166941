noise parameters of a series and shunt resistor at 290 K
* ==============================================================================
* noisepar_tee.sp: a two-port of known noise parameters
* ==============================================================================
* r1 in series and r2 in shunt, both at 290 K, give
* F = 1 + r1/Rs + |Zs + r1|^2 / (Rs r2), so Zopt = sqrt(r1 (r1 + r2)),
* Fmin = 1 + 2 (r1 + Zopt) / r2 and Rn = r1 (r1 + r2) / r2. The input
* impedance is r1 + r2 and the voltage gain r2 / (r1 + r2).
vsrc  src 0   dc 0 ac 1
rsrc  src s1  50
lsrc  s1  in  1n
r1    in  out 10
r2    out 0   1000
rl    out 0   1e9 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
option temp=16.85

ac lin 3 5.7e9 5.9e9
wrdata tee_ac.txt v(in) v(out) i(vsrc)
destroy all

set resistances = ( 50 100 200 50 100 200 )
set inductances = ( 1n 1n 1n 4n 4n 4n )
op
foreach case 1 2 3 4 5 6
  alter rsrc = $resistances[$case]
  alter lsrc = $inductances[$case]
  noise v(out) vsrc lin 3 5.7e9 5.9e9
  setplot previous
  let source_re = 0 * real(frequency) + @rsrc[resistance]
  let source_im = 2 * pi * real(frequency) * @lsrc[inductance]
  wrdata tee_noise_{$case}.txt inoise_spectrum source_re source_im
  destroy all
end
.endc
.end
