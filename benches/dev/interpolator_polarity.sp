interpolator relock after a half-period code jump
.include header.spice
.include $ROOT/circuits/pi_latch.sp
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
.include $ROOT/circuits/clock_divider.sp

* run with --at band_code=N,ramp_start=V,vth_start=V: the band nearest 3 GHz and the loops' settled levels
.param per=333.333p edge=15p
.param level={vdd*(0.5 + 0.188*(63 - 31.5)/63)}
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

* reset released at 0.5 ns, idle as scheduled
Vrst rst_src 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
Vidle idle_src 0 pwl(0 {vdd} 1000p {1*vdd} 1020p {0*vdd})
Rrst rst_src rst 200
Ridle idle_src idle 200
* injection not blocked: the band search is not run here
Vinj_block inj_block 0 0
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}

* code schedule: quadrant bits Gray-coded, taps reversed in even quadrants
Vtap0 tap0_src 0 pwl(0 {1*vdd} 5000p {1*vdd} 5020p {1*vdd})
Rtap0 tap0_src tap0 200
Vtap1 tap1_src 0 pwl(0 {1*vdd} 5000p {1*vdd} 5020p {1*vdd})
Rtap1 tap1_src tap1 200
Vtap2 tap2_src 0 pwl(0 {1*vdd} 5000p {1*vdd} 5020p {1*vdd})
Rtap2 tap2_src tap2 200
Vtap3 tap3_src 0 pwl(0 {1*vdd} 5000p {1*vdd} 5020p {1*vdd})
Rtap3 tap3_src tap3 200
Vtap4 tap4_src 0 pwl(0 {1*vdd} 5000p {1*vdd} 5020p {1*vdd})
Rtap4 tap4_src tap4 200
Vtap5 tap5_src 0 pwl(0 {1*vdd} 5000p {1*vdd} 5020p {1*vdd})
Rtap5 tap5_src tap5 200
Vquad0 quad0_src 0 pwl(0 {0*vdd} 5000p {0*vdd} 5020p {1*vdd})
Rquad0 quad0_src quad0 200
Vquad1 quad1_src 0 pwl(0 {0*vdd} 5000p {0*vdd} 5020p {1*vdd})
Rquad1 quad1_src quad1 200

Xinterp clk_i clk_q clk_ib clk_qb tap0 tap1 tap2 tap3 tap4 tap5 quad0 quad1 band0 band1 idle inj_block rst ph0 ph90 ph180 ph270 fault vdd 0 interpolator
Xdivider ph0 rst clk_div2 vdd 0 clock_divider
* serialiser stand-in
Cl0 ph0 0 {3f*cap_scale}
Cl90 ph90 0 {3f*cap_scale}
Cl180 ph180 0 {3f*cap_scale}
Cl270 ph270 0 {3f*cap_scale}
Cdiv clk_div2 0 {5f*cap_scale}
Cfault fault 0 {1f*cap_scale}

.options method=gear klu reltol=1e-4

* start near the operating point; the bias and threshold loops are slow to slew, and a
* capacitor to vdd would otherwise take the supply step at time zero
.ic v(vdd)={vdd}
.ic v(clk_ib)={vdd} v(clk_qb)={vdd} v(ib_src)={vdd} v(qb_src)={vdd} v(rst)={vdd} v(idle)={vdd}
.ic v(xinterp.xcore.ramp_bias)={ramp_start} v(xinterp.xcore.ring_bias)=0.41 v(xinterp.xcore.xbias.va)={vdd/2} v(xinterp.xcore.xbias.vref)={vdd/2}
.ic v(xinterp.xcore.vth_ctl_p)={vth_start} v(xinterp.xcore.vth_ctl_n)={vth_start} v(xinterp.xcore.xthreshold.control)={vth_start} v(xinterp.xcore.xthreshold.mid)={vdd/2}
.ic v(xinterp.xcore.ramp0)={vdd/2} v(xinterp.xcore.ramp1)={vdd/2} v(xinterp.xcore.ramp2)={vdd/2} v(xinterp.xcore.ramp3)={vdd/2}
.ic v(xinterp.xcore.xramp_i.cm)={vdd/2} v(xinterp.xcore.xramp_q.cm)={vdd/2} v(xinterp.xcore.xramp_i.cm_c)={vdd/2} v(xinterp.xcore.xramp_q.cm_c)={vdd/2} v(xinterp.dac)={level}
.ic v(xinterp.xcore.x0)={level} v(xinterp.xcore.x1)={level} v(xinterp.xcore.x2)={level} v(xinterp.xcore.x3)={level}
* the ring starts stopped, ph0 low and ph180 high
.ic v(xinterp.xcore.xring.a1)=0 v(xinterp.xcore.xring.b1)={vdd} v(xinterp.xcore.xring.hold)={vdd} v(xinterp.xcore.xring.holdb)=0 v(xinterp.xcore.run)=0 v(xinterp.xcore.xquadrant.run_b)={vdd}

.control
set wr_singlescale
save v(clk_i) v(ph0) v(ph90) v(ph180) v(ph270) v(clk_div2) v(fault) v(xinterp.xcore.inj0) v(xinterp.xcore.inj1) v(xinterp.xcore.inj2) v(xinterp.xcore.inj3) v(xinterp.xcore.raw0) v(xinterp.xcore.run) v(xinterp.xcore.xring.hold) v(xinterp.xcore.ramp_stop) v(xinterp.xcore.polarity) v(xinterp.xcore.xquadrant.sel0) v(xinterp.xcore.pulse0) v(xinterp.xcore.pulse1) v(xinterp.xcore.pulse2) v(xinterp.xcore.pulse3) v(xinterp.xcore.xquadrant.wrong) v(xinterp.xcore.xquadrant.armed) v(xinterp.xcore.xquadrant.idle_s) v(xinterp.xcore.xquadrant.div_a) v(xinterp.dac) v(xinterp.xcore.ramp0) v(vdd)
tran 1p 12500p 0 2p uic
wrdata interpolator_polarity.dat v(clk_i) v(ph0) v(ph90) v(ph180) v(ph270) v(clk_div2) v(fault) v(xinterp.xcore.inj0) v(xinterp.xcore.inj1) v(xinterp.xcore.inj2) v(xinterp.xcore.inj3) v(xinterp.xcore.raw0) v(xinterp.xcore.run) v(xinterp.xcore.xring.hold) v(xinterp.xcore.ramp_stop) v(xinterp.xcore.polarity) v(xinterp.xcore.xquadrant.sel0) v(xinterp.xcore.pulse0) v(xinterp.xcore.pulse1) v(xinterp.xcore.pulse2) v(xinterp.xcore.pulse3) v(xinterp.xcore.xquadrant.wrong) v(xinterp.xcore.xquadrant.armed) v(xinterp.xcore.xquadrant.idle_s) v(xinterp.xcore.xquadrant.div_a) v(xinterp.dac) v(xinterp.xcore.ramp0) v(vdd)
let vh = v(vdd)[1]/2
meas tran fault_max max v(fault)
meas tran hold_max max v(xinterp.xcore.xring.hold) from=5n to=12.5n
meas tran inj_late when v(xinterp.xcore.inj0)=$&vh rise=1 td=11.5n
meas tran ph0_late when v(ph0)=$&vh rise=1 td=inj_late
let ph0_after_inj0 = ph0_late - inj_late
print fault_max hold_max ph0_after_inj0
rusage
echo DONE
.endc
.end
