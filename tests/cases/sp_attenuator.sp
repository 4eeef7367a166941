S-parameters of a 3 dB pi attenuator
* ==============================================================================
* sp_attenuator.sp: two-port .sp run on a known network
* ==============================================================================
* Shunt 292 ohm and series 17.6 ohm, a 3 dB attenuator rounded off so that S11
* is small but not zero. The test works its S-parameters out from ABCD terms.
v1 in  0   dc 0 ac 1 portnum 1 z0 50
v2 out 0   dc 0 ac 1 portnum 2 z0 50
r1 in  0   292
r2 in  out 17.6
r3 out 0   292

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
sp lin 120 1e9 120e9
wrdata sp_attenuator.txt S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
