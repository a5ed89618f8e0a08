interpolator front end through idle
.include header.spice
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ramp.sp
.include $ROOT/circuits/pi_dac.sp
.include $ROOT/circuits/pi_coupler.sp
.include $ROOT/circuits/pi_threshold.sp
.include $ROOT/circuits/pi_comparator.sp
.include $ROOT/circuits/pi_pulse.sp

.param period=333.333p edge=15p
.param code=32 polarity=0
.param level={vdd/2+(code-31.5)*0.195*vdd/63}
.param ramp_mean={vdd/2}
.param start0={vdd/2} start1={vdd/2} start2={vdd/2} start3={vdd/2}
.param bias_start={vdd-0.35} va_start={vdd/2} control_start=0.341
.param bias_load_start={vdd-0.33} bias_tail_start=0.1 bias_tail_gate_start=0.3 feed_mid_start={vdd-0.05} feed_sw_start={vdd/2} sw_a_start=0 sw_b_start={vdd/2} thr_load_start={vdd-0.33} thr_tail_start=0.1 thr_tail_gate_start=0.3 rep_head_start={vdd-0.05} rep_foot_start=0.05 replica_start={vdd/2}
.param src_start={vdd-0.25} src_mid_start={vdd-0.1} snk_start=0.15 snk_mid_start=0.05
.param ripple0=0 ripple1=0 ripple2=0 ripple3=0


* supplies, one for each block
Vbias vdd_bias 0 {vdd}
Vramp vdd_ramp 0 {vdd}
Vdac vdd_dac 0 {vdd}
Vthr vdd_thr 0 {vdd}
Vcmp vdd_cmp 0 {vdd}
Vpulse vdd_pulse 0 {vdd}

* quadrature clocks through 100 ohm
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {period/2-edge} {period})
Vq q_src 0 pulse(0 {vdd} {50p+period/4} {edge} {edge} {period/2-edge} {period})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {period/2-edge} {period})
Vqb qb_src 0 pulse({vdd} 0 {50p+period/4} {edge} {edge} {period/2-edge} {period})
Ri i_src clk_i 100
Rq q_src clk_q 100
Rib ib_src clk_ib 100
Rqb qb_src clk_qb 100

* static controls
Vcode0 code0 0 {vdd*(code-2*floor(code/2))}
Vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5 code5 0 {vdd*(floor(code/32)-2*floor(code/64))}
Vpolarity polarity 0 {vdd*polarity}
* idle from 4 ns to 7 ns
Vidle idle 0 pwl(0 0 4n 0 4.02n {vdd} 7n {vdd} 7.02n 0)

Xbias clk_i clk_ib idle ramp_bias ring_bias vdd_bias 0 pi_bias
* one ring mirror device, its drain held at half the supply to read the ring current
Vring ring_drain 0 {vdd/2}
Nring_mirror ring_drain ring_bias 0 0 nmos_lvt l=20n nfin=2
Xramp_i clk_i clk_ib ramp_bias idle ramp0 ramp2 vdd_ramp 0 pi_ramp
Xramp_q clk_q clk_qb ramp_bias idle ramp1 ramp3 vdd_ramp 0 pi_ramp
Xdac code0 code1 code2 code3 code4 code5 dac vdd_dac 0 pi_dac
Xcouple0 ramp0 dac x0 vdd_dac 0 pi_coupler
Xcouple1 ramp1 dac x1 vdd_dac 0 pi_coupler
Xcouple2 ramp2 dac x2 vdd_dac 0 pi_coupler
Xcouple3 ramp3 dac x3 vdd_dac 0 pi_coupler
Xthreshold vth_ctl_p vth_ctl_n vdd_thr 0 pi_threshold
Xcmp0 x0 vth_ctl_p vth_ctl_n polarity pwm0 vdd_cmp 0 pi_comparator
Xcmp1 x1 vth_ctl_p vth_ctl_n polarity pwm1 vdd_cmp 0 pi_comparator
Xcmp2 x2 vth_ctl_p vth_ctl_n polarity pwm2 vdd_cmp 0 pi_comparator
Xcmp3 x3 vth_ctl_p vth_ctl_n polarity pwm3 vdd_cmp 0 pi_comparator
Xpulse0 pwm0 pulse0 vdd_pulse 0 pi_pulse
Xpulse1 pwm1 pulse1 vdd_pulse 0 pi_pulse
Xpulse2 pwm2 pulse2 vdd_pulse 0 pi_pulse
Xpulse3 pwm3 pulse3 vdd_pulse 0 pi_pulse

* ring injection gate as the pulse load
Cload0 pulse0 0 {1f*cap_scale}
Cload1 pulse1 0 {1f*cap_scale}
Cload2 pulse2 0 {1f*cap_scale}
Cload3 pulse3 0 {1f*cap_scale}

.options method=gear reltol=1e-4

* the whole front end finds no dc operating point, so start from these
* the series capacitors settle over 21 ns, so each ramp and x node starts at its
* steady value for the phase of the clocks at time zero, taken from a first run
.ic v(vdd_bias)={vdd} v(vdd_ramp)={vdd} v(vdd_dac)={vdd} v(vdd_thr)={vdd} v(vdd_cmp)={vdd} v(vdd_pulse)={vdd}
.ic v(clk_ib)={vdd} v(clk_qb)={vdd} v(ib_src)={vdd} v(qb_src)={vdd}
.ic v(ramp_bias)={bias_start} v(xbias.va)={va_start} v(xbias.vref)={vdd/2}
.ic v(xbias.load)={bias_load_start}
.ic v(xbias.tail)={bias_tail_start}
.ic v(xbias.tail_gate)={bias_tail_gate_start}
.ic v(xbias.feed_mid)={feed_mid_start}
.ic v(xbias.feed_sw)={feed_sw_start}
.ic v(xbias.sw_a)={sw_a_start}
.ic v(xbias.sw_b)={sw_b_start}
.ic v(xthreshold.load)={thr_load_start}
.ic v(xthreshold.tail)={thr_tail_start}
.ic v(xthreshold.tail_gate)={thr_tail_gate_start}
.ic v(xthreshold.rep_head)={rep_head_start}
.ic v(xthreshold.rep_foot)={rep_foot_start}
.ic v(xthreshold.replica)={replica_start}
.ic v(vth_ctl_p)={control_start} v(vth_ctl_n)={control_start} v(xthreshold.control)={control_start} v(xthreshold.mid)={vdd/2}
.ic v(ramp0)={start0} v(ramp1)={start1} v(ramp2)={start2} v(ramp3)={start3}
.ic v(xramp_i.cm)={ramp_mean} v(xramp_q.cm)={ramp_mean} v(dac)={level}
.ic v(xramp_i.src)={src_start} v(xramp_q.src)={src_start} v(xramp_i.src_mid)={src_mid_start} v(xramp_q.src_mid)={src_mid_start}
.ic v(xramp_i.snk)={snk_start} v(xramp_q.snk)={snk_start} v(xramp_i.snk_mid)={snk_mid_start} v(xramp_q.snk_mid)={snk_mid_start}
.ic v(x0)={level+ripple0} v(x1)={level+ripple1} v(x2)={level+ripple2} v(x3)={level+ripple3}

.control
let period = 333.333p
let first_edge = 50p + 7.5p

* first run, through idle and long after it, with steady values taken
* at a whole number of cycles, the clock phase of time zero
tran 0.5p 16n 0 1p uic
let cycle_end = 48*period
let cycle_start = 47*period
meas tran bias_now find v(ramp_bias) at=$&cycle_end
meas tran va_now avg v(xbias.va) from=$&cycle_start to=$&cycle_end
meas tran control_now find v(xthreshold.control) at=$&cycle_end
alterparam bias_start = $&bias_now
alterparam va_start = $&va_now
alterparam control_start = $&control_now
meas tran bias_load_now find v(xbias.load) at=$&cycle_end
alterparam bias_load_start = $&bias_load_now
meas tran bias_tail_now find v(xbias.tail) at=$&cycle_end
alterparam bias_tail_start = $&bias_tail_now
meas tran bias_tail_gate_now find v(xbias.tail_gate) at=$&cycle_end
alterparam bias_tail_gate_start = $&bias_tail_gate_now
meas tran feed_mid_now find v(xbias.feed_mid) at=$&cycle_end
alterparam feed_mid_start = $&feed_mid_now
meas tran feed_sw_now find v(xbias.feed_sw) at=$&cycle_end
alterparam feed_sw_start = $&feed_sw_now
meas tran sw_a_now find v(xbias.sw_a) at=$&cycle_end
alterparam sw_a_start = $&sw_a_now
meas tran sw_b_now find v(xbias.sw_b) at=$&cycle_end
alterparam sw_b_start = $&sw_b_now
meas tran thr_load_now find v(xthreshold.load) at=$&cycle_end
alterparam thr_load_start = $&thr_load_now
meas tran thr_tail_now find v(xthreshold.tail) at=$&cycle_end
alterparam thr_tail_start = $&thr_tail_now
meas tran thr_tail_gate_now find v(xthreshold.tail_gate) at=$&cycle_end
alterparam thr_tail_gate_start = $&thr_tail_gate_now
meas tran rep_head_now find v(xthreshold.rep_head) at=$&cycle_end
alterparam rep_head_start = $&rep_head_now
meas tran rep_foot_now find v(xthreshold.rep_foot) at=$&cycle_end
alterparam rep_foot_start = $&rep_foot_now
meas tran replica_now find v(xthreshold.replica) at=$&cycle_end
alterparam replica_start = $&replica_now
meas tran src_now find v(xramp_i.src) at=$&cycle_end
meas tran src_mid_now find v(xramp_i.src_mid) at=$&cycle_end
meas tran snk_now find v(xramp_i.snk) at=$&cycle_end
meas tran snk_mid_now find v(xramp_i.snk_mid) at=$&cycle_end
alterparam src_start = $&src_now
alterparam src_mid_start = $&src_mid_now
alterparam snk_start = $&snk_now
alterparam snk_mid_start = $&snk_mid_now
meas tran cm_i avg v(xramp_i.cm) from=$&cycle_start to=$&cycle_end
meas tran cm_q avg v(xramp_q.cm) from=$&cycle_start to=$&cycle_end
let start_mean = (cm_i + cm_q)/2
alterparam ramp_mean = $&start_mean
meas tran start0 find v(ramp0) at=$&cycle_end
meas tran x_now0 find v(x0) at=$&cycle_end
meas tran x_avg0 avg v(x0) from=$&cycle_start to=$&cycle_end
let ripple0 = x_now0 - x_avg0
alterparam start0 = $&start0
alterparam ripple0 = $&ripple0
meas tran start1 find v(ramp1) at=$&cycle_end
meas tran x_now1 find v(x1) at=$&cycle_end
meas tran x_avg1 avg v(x1) from=$&cycle_start to=$&cycle_end
let ripple1 = x_now1 - x_avg1
alterparam start1 = $&start1
alterparam ripple1 = $&ripple1
meas tran start2 find v(ramp2) at=$&cycle_end
meas tran x_now2 find v(x2) at=$&cycle_end
meas tran x_avg2 avg v(x2) from=$&cycle_start to=$&cycle_end
let ripple2 = x_now2 - x_avg2
alterparam start2 = $&start2
alterparam ripple2 = $&ripple2
meas tran start3 find v(ramp3) at=$&cycle_end
meas tran x_now3 find v(x3) at=$&cycle_end
meas tran x_avg3 avg v(x3) from=$&cycle_start to=$&cycle_end
let ripple3 = x_now3 - x_avg3
alterparam start3 = $&start3
alterparam ripple3 = $&ripple3

reset
tran 0.5p 16n 0 1p uic
let supply = v(vdd_bias)
let half = supply[0]/2

* last cycle before idle, and the end of the run
let t_before = first_edge + 11*period - 20p
let t_before_end = t_before + period
let t_after = first_edge + 46*period - 20p
let t_after_end = t_after + period
meas tran before0 when v(pulse0)=$&half rise=1 from=$&t_before to=$&t_before_end
meas tran after0 when v(pulse0)=$&half rise=1 from=$&t_after to=$&t_after_end
let phase_change = (after0 - before0 - 35*period)*1e12

* held levels in the second half of idle
meas tran held_ramp0 avg v(ramp0) from=5.5n to=6.9n
meas tran held_ramp2 avg v(ramp2) from=5.5n to=6.9n
meas tran held_cm avg v(xramp_i.cm) from=5.5n to=6.9n
meas tran held_x0 avg v(x0) from=5.5n to=6.9n
meas tran held_dac avg v(dac) from=5.5n to=6.9n
meas tran ripple_ramp0 pp v(ramp0) from=5.5n to=6.9n
meas tran pulse_idle max v(pulse0) from=4.5n to=6.9n
meas tran supply_ramp_idle avg i(Vramp) from=5.5n to=6.9n
meas tran supply_ramp_run avg i(Vramp) from=2n to=3.9999n
let held_split = (held_ramp0 - held_ramp2)*1e3
let x_offset = (held_x0 - held_dac)*1e3
print phase_change held_split x_offset
echo DONE
.endc
.end
