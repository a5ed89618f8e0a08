pi_ring free-running frequency at each band, ring_bias from pi_bias
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ring.sp

* input clock through 100 ohm for the switched-capacitor bias
* run with --at ramp_start=V, the ramp bias loop's settled level
.param per=333.333p edge=15p
Vdd vdd 0 {vdd}
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {per/2-edge} {per})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {per/2-edge} {per})
Ri i_src clk_i 100
Rib ib_src clk_ib 100
Xbias clk_i clk_ib 0 ramp_bias ring_bias vdd 0 pi_bias
Cramp_bias ramp_bias 0 {1f*cap_scale}

* one ring a band, no injection, released
Vhi hi 0 {vdd}
Xring0 0 0 0 0 0 hi 0 ring_bias 0 0 hi p0_0 p0_90 p0_180 p0_270 p0_315 vdd 0 pi_ring
Xring1 0 0 0 0 0 hi 0 ring_bias hi 0 hi p1_0 p1_90 p1_180 p1_270 p1_315 vdd 0 pi_ring
Xring2 0 0 0 0 0 hi 0 ring_bias 0 hi hi p2_0 p2_90 p2_180 p2_270 p2_315 vdd 0 pi_ring
Xring3 0 0 0 0 0 hi 0 ring_bias hi hi hi p3_0 p3_90 p3_180 p3_270 p3_315 vdd 0 pi_ring
Cl0 p0_0 0 {3f*cap_scale}
Cl1 p1_0 0 {3f*cap_scale}
Cl2 p2_0 0 {3f*cap_scale}
Cl3 p3_0 0 {3f*cap_scale}

.options method=gear klu
.ic v(vdd)={vdd} v(clk_ib)={vdd} v(ib_src)={vdd} v(ramp_bias)={ramp_start} v(ring_bias)=0.41 v(xbias.va)={vdd/2} v(xbias.vref)={vdd/2}
* kick each ring out of its metastable point
.ic v(xring0.a1)=0 v(xring0.b1)={vdd} v(xring0.hold)=0 v(xring0.holdb)={vdd}
.ic v(xring1.a1)=0 v(xring1.b1)={vdd} v(xring1.hold)=0 v(xring1.holdb)={vdd}
.ic v(xring2.a1)=0 v(xring2.b1)={vdd} v(xring2.hold)=0 v(xring2.holdb)={vdd}
.ic v(xring3.a1)=0 v(xring3.b1)={vdd} v(xring3.hold)=0 v(xring3.holdb)={vdd}

.control
tran 1p 8n 0 2p uic
let vh = v(vdd)[1]/2
meas tran per0 trig v(p0_0) val=$&vh td=5n rise=1 targ v(p0_0) val=$&vh td=5n rise=7
meas tran per1 trig v(p1_0) val=$&vh td=5n rise=1 targ v(p1_0) val=$&vh td=5n rise=7
meas tran per2 trig v(p2_0) val=$&vh td=5n rise=1 targ v(p2_0) val=$&vh td=5n rise=7
meas tran per3 trig v(p3_0) val=$&vh td=5n rise=1 targ v(p3_0) val=$&vh td=5n rise=7
meas tran ring_bias_mean avg v(ring_bias) from=5n to=8n
let band0_ghz = 6/per0/1e9
let band1_ghz = 6/per1/1e9
let band2_ghz = 6/per2/1e9
let band3_ghz = 6/per3/1e9
print band0_ghz band1_ghz band2_ghz band3_ghz ring_bias_mean
rusage totcputime
echo DONE
.endc
.end
