interpolator phase at four codes of quadrant 2
.include header.spice
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ramp.sp
.include $ROOT/circuits/pi_dac.sp
.include $ROOT/circuits/pi_coupler.sp
.include $ROOT/circuits/pi_threshold.sp
.include $ROOT/circuits/pi_comparator.sp
.include $ROOT/circuits/pi_pulse.sp
.include $ROOT/circuits/pi_quadrant.sp
.include $ROOT/circuits/pi_ring.sp
.include $ROOT/circuits/interpolator.sp

* run with --at band_code=N, the band nearest 3 GHz at the corner
.param per=333.333p edge=15p
* dac level of the first code, where the couplers start
.param level={vdd*(0.5 + 0.195*(63 - 31.5)/63)}
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}

Vdd vdd 0 {vdd}

* quadrature clocks through 100 ohm, I rising at 50 ps + n per
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {per/2-edge} {per})
Vq q_src 0 pulse(0 {vdd} {50p+per/4} {edge} {edge} {per/2-edge} {per})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {per/2-edge} {per})
Vqb qb_src 0 pulse({vdd} 0 {50p+per/4} {edge} {edge} {per/2-edge} {per})
Ri i_src clk_i 100
Rq q_src clk_q 100
Rib ib_src clk_ib 100
Rqb qb_src clk_qb 100

* reset and idle at first, then reset released at 1 ns and idle at 2 ns
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Vidle idle_src 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Rrst rst_src rst 200
Ridle idle_src idle 200
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}

* code schedule: quadrant and tap, taps reversed in even quadrants
Vtap0 tap0_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {0*vdd} 1.6e+04p {0*vdd} 1.602e+04p {1*vdd} 2.3e+04p {1*vdd} 2.302e+04p {0*vdd})
Rtap0 tap0_src tap0 200
Vtap1 tap1_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {1*vdd} 1.6e+04p {1*vdd} 1.602e+04p {0*vdd} 2.3e+04p {0*vdd} 2.302e+04p {0*vdd})
Rtap1 tap1_src tap1 200
Vtap2 tap2_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {0*vdd} 1.6e+04p {0*vdd} 1.602e+04p {1*vdd} 2.3e+04p {1*vdd} 2.302e+04p {0*vdd})
Rtap2 tap2_src tap2 200
Vtap3 tap3_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {1*vdd} 1.6e+04p {1*vdd} 1.602e+04p {0*vdd} 2.3e+04p {0*vdd} 2.302e+04p {0*vdd})
Rtap3 tap3_src tap3 200
Vtap4 tap4_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {0*vdd} 1.6e+04p {0*vdd} 1.602e+04p {1*vdd} 2.3e+04p {1*vdd} 2.302e+04p {0*vdd})
Rtap4 tap4_src tap4 200
Vtap5 tap5_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {1*vdd} 1.6e+04p {1*vdd} 1.602e+04p {0*vdd} 2.3e+04p {0*vdd} 2.302e+04p {0*vdd})
Rtap5 tap5_src tap5 200
Vquad0 quad0_src 0 pwl(0 {0*vdd} 9000p {0*vdd} 9020p {0*vdd} 1.6e+04p {0*vdd} 1.602e+04p {0*vdd} 2.3e+04p {0*vdd} 2.302e+04p {0*vdd})
Rquad0 quad0_src quad0 200
Vquad1 quad1_src 0 pwl(0 {1*vdd} 9000p {1*vdd} 9020p {1*vdd} 1.6e+04p {1*vdd} 1.602e+04p {1*vdd} 2.3e+04p {1*vdd} 2.302e+04p {1*vdd})
Rquad1 quad1_src quad1 200

Xinterp clk_i clk_q clk_ib clk_qb tap0 tap1 tap2 tap3 tap4 tap5 quad0 quad1 band0 band1 idle rst ph0 ph90 ph180 ph270 vdd 0 interpolator
* serialiser and divider stand-in
Cl0 ph0 0 {3f*cap_scale}
Cl90 ph90 0 {3f*cap_scale}
Cl180 ph180 0 {3f*cap_scale}
Cl270 ph270 0 {3f*cap_scale}

.options method=gear reltol=1e-4

* start near the operating point; the bias and threshold loops are slow to slew, and a
* capacitor to vdd would otherwise take the supply step at time zero
.ic v(vdd)={vdd}
.ic v(clk_ib)={vdd} v(clk_qb)={vdd} v(ib_src)={vdd} v(qb_src)={vdd}
.ic v(xinterp.ramp_bias)=0.33 v(xinterp.ring_bias)=0.4 v(xinterp.xbias.va)={vdd/2} v(xinterp.xbias.vref)={vdd/2}
.ic v(xinterp.vth_ctl_p)=0.3435 v(xinterp.vth_ctl_n)=0.3435 v(xinterp.xthreshold.control)=0.3435 v(xinterp.xthreshold.mid)={vdd/2}
.ic v(xinterp.ramp0)={vdd/2} v(xinterp.ramp1)={vdd/2} v(xinterp.ramp2)={vdd/2} v(xinterp.ramp3)={vdd/2}
.ic v(xinterp.xramp_i.cm)={vdd/2} v(xinterp.xramp_q.cm)={vdd/2} v(xinterp.dac)={level}
.ic v(xinterp.x0)={level} v(xinterp.x1)={level} v(xinterp.x2)={level} v(xinterp.x3)={level}
* the ring starts stopped, ph0 low and ph180 high
.ic v(xinterp.xring.a1)=0 v(xinterp.xring.b1)={vdd} v(xinterp.xring.hold)={vdd} v(xinterp.xring.holdb)=0

.control
set wr_singlescale
tran 1p 30n 0 1p uic
let vh = v(vdd)[1]/2
wrdata interpolator_quadrant2.dat v(ph0) v(ph90) v(ph180) v(ph270) v(xinterp.run) v(xinterp.inj0) v(xinterp.polarity) i(vdd)
meas tran r0_0 when v(ph0)=$&vh rise=1 td=8666.7p
meas tran r0_1 when v(ph0)=$&vh rise=1 td=8333.3p
meas tran r0_2 when v(ph0)=$&vh rise=1 td=7666.7p
meas tran idd0 avg i(vdd) from=7666.7p to=9000p
let phase0 = (r0_0 - 50p) - floor((r0_0 - 50p)/333.333p)*333.333p
let residual0 = r0_0 - r0_1 - 333.333p
let drift0 = r0_0 - r0_2 - 3*333.333p
echo code 128
print phase0 residual0 drift0 idd0
meas tran r1_0 when v(ph0)=$&vh rise=1 td=15667p
meas tran r1_1 when v(ph0)=$&vh rise=1 td=15333p
meas tran r1_2 when v(ph0)=$&vh rise=1 td=14667p
meas tran idd1 avg i(vdd) from=14667p to=16000p
let phase1 = (r1_0 - 50p) - floor((r1_0 - 50p)/333.333p)*333.333p
let residual1 = r1_0 - r1_1 - 333.333p
let drift1 = r1_0 - r1_2 - 3*333.333p
echo code 149
print phase1 residual1 drift1 idd1
meas tran r2_0 when v(ph0)=$&vh rise=1 td=22667p
meas tran r2_1 when v(ph0)=$&vh rise=1 td=22333p
meas tran r2_2 when v(ph0)=$&vh rise=1 td=21667p
meas tran idd2 avg i(vdd) from=21667p to=23000p
let phase2 = (r2_0 - 50p) - floor((r2_0 - 50p)/333.333p)*333.333p
let residual2 = r2_0 - r2_1 - 333.333p
let drift2 = r2_0 - r2_2 - 3*333.333p
echo code 170
print phase2 residual2 drift2 idd2
meas tran r3_0 when v(ph0)=$&vh rise=1 td=29667p
meas tran r3_1 when v(ph0)=$&vh rise=1 td=29333p
meas tran r3_2 when v(ph0)=$&vh rise=1 td=28667p
meas tran idd3 avg i(vdd) from=28667p to=30000p
let phase3 = (r3_0 - 50p) - floor((r3_0 - 50p)/333.333p)*333.333p
let residual3 = r3_0 - r3_1 - 333.333p
let drift3 = r3_0 - r3_2 - 3*333.333p
echo code 191
print phase3 residual3 drift3 idd3
rusage
echo DONE
.endc
.end
