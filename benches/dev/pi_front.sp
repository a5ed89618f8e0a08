interpolator front end, dac levels from a bench source
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ramp.sp
.include $ROOT/circuits/pi_coupler.sp
.include $ROOT/circuits/pi_threshold.sp
.include $ROOT/circuits/pi_comparator.sp
.include $ROOT/circuits/pi_pulse.sp

.param period=333.333p edge=15p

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

* dac taps 0, 63 in turn, through about the new dac's output resistance
Vdac_level dac_src 0 pwl(0 {vdd/2+(0-31.5)*0.188*vdd/63} 29974.137p {vdd/2+(0-31.5)*0.188*vdd/63} 29994.137p {vdd/2+(63-31.5)*0.188*vdd/63})
Rdac dac_src dac 100

* polarity 1 for the last cycles of every level
Vpolarity polarity_src 0 pwl(0 0 29057.471p {vdd*0} 29072.471p {vdd*1} 29974.137p {vdd*1} 29989.137p {vdd*0} 49057.451p {vdd*0} 49072.451p {vdd*1} 49974.117p {vdd*1} 49989.117p {vdd*0})
Rpolarity polarity_src polarity 100
Vidle idle 0 0

Xbias clk_i clk_ib idle ramp_bias ring_bias vdd_bias 0 pi_bias
* one ring mirror device, its drain held at half the supply to read the ring current
Vring ring_drain 0 {vdd/2}
Nring_mirror ring_drain ring_bias 0 0 nmos_lvt l=20n nfin=2
Xramp_i clk_i clk_ib clk_q clk_qb ramp_bias idle ramp0 ramp2 vdd_ramp 0 pi_ramp
Xramp_q clk_q clk_qb clk_ib clk_i ramp_bias idle ramp1 ramp3 vdd_ramp 0 pi_ramp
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

* four nand2 inputs of the rotation as the pulse load
Nload0_p load0 pulse0 vdd_pulse vdd_pulse pmos_lvt l=20n nfin=8
Nload0_n load0 pulse0 0 0 nmos_lvt l=20n nfin=16
Nload1_p load1 pulse1 vdd_pulse vdd_pulse pmos_lvt l=20n nfin=8
Nload1_n load1 pulse1 0 0 nmos_lvt l=20n nfin=16
Nload2_p load2 pulse2 vdd_pulse vdd_pulse pmos_lvt l=20n nfin=8
Nload2_n load2 pulse2 0 0 nmos_lvt l=20n nfin=16
Nload3_p load3 pulse3 vdd_pulse vdd_pulse pmos_lvt l=20n nfin=8
Nload3_n load3 pulse3 0 0 nmos_lvt l=20n nfin=16
Cw_ramp_bias ramp_bias 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ring_bias ring_bias 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp0 ramp0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp1 ramp1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp2 ramp2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp3 ramp3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x0 x0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x1 x1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x2 x2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x3 x3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_vth_ctl_p vth_ctl_p 0 {0.15f*cap_scale*pi_wire_scale}
Cw_vth_ctl_n vth_ctl_n 0 {0.15f*cap_scale*pi_wire_scale}
Cw_polarity polarity 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pwm0 pwm0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pwm1 pwm1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pwm2 pwm2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pwm3 pwm3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pulse0 pulse0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pulse1 pulse1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pulse2 pulse2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pulse3 pulse3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_load0 load0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_load1 load1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_load2 load2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_load3 load3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_dac dac 0 {0.15f*cap_scale*pi_wire_scale}

.options method=gear reltol=1e-4

* no dc operating point for the whole set, so the loops start near their levels and settle at tap 0
.param s_ramp_bias={vdd-0.30} s_ring_bias={0.4} s_vth_ctl_p={0.34} s_vth_ctl_n={0.34} s_dac={vdd/2-31.5*0.188*vdd/63} s_ramp0={0.33} s_ramp1={0.33} s_ramp2={0.33} s_ramp3={0.33} s_x0={vdd/2-31.5*0.188*vdd/63} s_x1={vdd/2-31.5*0.188*vdd/63} s_x2={vdd/2-31.5*0.188*vdd/63} s_x3={vdd/2-31.5*0.188*vdd/63} s_xbias_vref={vdd/2} s_xbias_va={vdd/2} s_xbias_sw_a={0} s_xbias_sw_b={vdd/2} s_xbias_feed_mid={vdd-0.05} s_xbias_feed_sw={vdd/2} s_xbias_tail_gate={0.3} s_xbias_tail={0.1} s_xbias_load={vdd-0.33} s_xbias_ring_mid={vdd-0.05} s_xbias_ring_sw={vdd/2} s_xramp_i_cm={0.33} s_xramp_i_src={vdd-0.2} s_xramp_i_src_mid={vdd-0.1} s_xramp_i_snk={0.15} s_xramp_i_snk_mid={0.07} s_xramp_i_idle_b={vdd} s_xramp_i_gate_pa={vdd/2} s_xramp_i_gate_pb={vdd/2} s_xramp_i_gate_na={vdd/2} s_xramp_i_gate_nb={vdd/2} s_xramp_i_gpa_mid={vdd/2} s_xramp_i_gpb_mid={vdd/2} s_xramp_i_gna_mid={vdd/2} s_xramp_i_gnb_mid={vdd/2} s_xramp_q_cm={0.33} s_xramp_q_src={vdd-0.2} s_xramp_q_src_mid={vdd-0.1} s_xramp_q_snk={0.15} s_xramp_q_snk_mid={0.07} s_xramp_q_idle_b={vdd} s_xramp_q_gate_pa={vdd/2} s_xramp_q_gate_pb={vdd/2} s_xramp_q_gate_na={vdd/2} s_xramp_q_gate_nb={vdd/2} s_xramp_q_gpa_mid={vdd/2} s_xramp_q_gpb_mid={vdd/2} s_xramp_q_gna_mid={vdd/2} s_xramp_q_gnb_mid={vdd/2} s_clk_i={0} s_clk_q={0} s_clk_ib={vdd} s_clk_qb={vdd} s_polarity={vdd/2} s_pwm0={vdd/2} s_pwm1={vdd/2} s_pwm2={vdd/2} s_pwm3={vdd/2} s_pulse0={vdd/2} s_pulse1={vdd/2} s_pulse2={vdd/2} s_pulse3={vdd/2} s_load0={vdd/2} s_load1={vdd/2} s_load2={vdd/2} s_load3={vdd/2} s_xcmp0_first={vdd/2} s_xcmp0_sharp={vdd/2} s_xcmp0_split={vdd/2} s_xcmp0_inverted={vdd/2} s_xcmp0_passed={vdd/2} s_xcmp0_rise_p={vdd/2} s_xcmp0_rise_n={vdd/2} s_xcmp0_fall_p={vdd/2} s_xcmp0_fall_n={vdd/2} s_xcmp1_first={vdd/2} s_xcmp1_sharp={vdd/2} s_xcmp1_split={vdd/2} s_xcmp1_inverted={vdd/2} s_xcmp1_passed={vdd/2} s_xcmp1_rise_p={vdd/2} s_xcmp1_rise_n={vdd/2} s_xcmp1_fall_p={vdd/2} s_xcmp1_fall_n={vdd/2} s_xcmp2_first={vdd/2} s_xcmp2_sharp={vdd/2} s_xcmp2_split={vdd/2} s_xcmp2_inverted={vdd/2} s_xcmp2_passed={vdd/2} s_xcmp2_rise_p={vdd/2} s_xcmp2_rise_n={vdd/2} s_xcmp2_fall_p={vdd/2} s_xcmp2_fall_n={vdd/2} s_xcmp3_first={vdd/2} s_xcmp3_sharp={vdd/2} s_xcmp3_split={vdd/2} s_xcmp3_inverted={vdd/2} s_xcmp3_passed={vdd/2} s_xcmp3_rise_p={vdd/2} s_xcmp3_rise_n={vdd/2} s_xcmp3_fall_p={vdd/2} s_xcmp3_fall_n={vdd/2} s_xpulse0_d1={vdd/2} s_xpulse0_d2={vdd/2} s_xpulse0_d3={vdd/2} s_xpulse0_d4={vdd/2} s_xpulse0_late_b={vdd/2} s_xpulse0_gate_b={vdd/2} s_xpulse0_gate_mid={vdd/2} s_xpulse1_d1={vdd/2} s_xpulse1_d2={vdd/2} s_xpulse1_d3={vdd/2} s_xpulse1_d4={vdd/2} s_xpulse1_late_b={vdd/2} s_xpulse1_gate_b={vdd/2} s_xpulse1_gate_mid={vdd/2} s_xpulse2_d1={vdd/2} s_xpulse2_d2={vdd/2} s_xpulse2_d3={vdd/2} s_xpulse2_d4={vdd/2} s_xpulse2_late_b={vdd/2} s_xpulse2_gate_b={vdd/2} s_xpulse2_gate_mid={vdd/2} s_xpulse3_d1={vdd/2} s_xpulse3_d2={vdd/2} s_xpulse3_d3={vdd/2} s_xpulse3_d4={vdd/2} s_xpulse3_late_b={vdd/2} s_xpulse3_gate_b={vdd/2} s_xpulse3_gate_mid={vdd/2} s_xthreshold_mid={vdd/2} s_xthreshold_trip={vdd/2} s_xthreshold_rep_head={vdd-0.05} s_xthreshold_rep_foot={0.05} s_xthreshold_replica={vdd/2} s_xthreshold_tail_gate={0.3} s_xthreshold_tail={0.1} s_xthreshold_load={vdd-0.33} s_xthreshold_control={0.34} s_xcmp0_polarity_b={vdd} s_xcmp0_head={vdd-0.1} s_xcmp0_foot={0.1} s_xcmp1_polarity_b={vdd} s_xcmp1_head={vdd-0.1} s_xcmp1_foot={0.1} s_xcmp2_polarity_b={vdd} s_xcmp2_head={vdd-0.1} s_xcmp2_foot={0.1} s_xcmp3_polarity_b={vdd} s_xcmp3_head={vdd-0.1} s_xcmp3_foot={0.1}
.ic v(vdd_bias)={vdd} v(vdd_ramp)={vdd} v(vdd_dac)={vdd} v(vdd_thr)={vdd} v(vdd_cmp)={vdd} v(vdd_pulse)={vdd}
.ic v(ib_src)={vdd} v(qb_src)={vdd} v(dac_src)={vdd/2-31.5*0.188*vdd/63}
.ic v(ramp_bias)={s_ramp_bias} v(ring_bias)={s_ring_bias} v(vth_ctl_p)={s_vth_ctl_p} v(vth_ctl_n)={s_vth_ctl_n} v(dac)={s_dac} v(ramp0)={s_ramp0}
.ic v(ramp1)={s_ramp1} v(ramp2)={s_ramp2} v(ramp3)={s_ramp3} v(x0)={s_x0} v(x1)={s_x1} v(x2)={s_x2}
.ic v(x3)={s_x3} v(xbias.vref)={s_xbias_vref} v(xbias.va)={s_xbias_va} v(xbias.sw_a)={s_xbias_sw_a} v(xbias.sw_b)={s_xbias_sw_b} v(xbias.feed_mid)={s_xbias_feed_mid}
.ic v(xbias.feed_sw)={s_xbias_feed_sw} v(xbias.tail_gate)={s_xbias_tail_gate} v(xbias.tail)={s_xbias_tail} v(xbias.load)={s_xbias_load} v(xbias.ring_mid)={s_xbias_ring_mid} v(xbias.ring_sw)={s_xbias_ring_sw}
.ic v(xramp_i.cm)={s_xramp_i_cm} v(xramp_i.cm_c)={s_xramp_i_cm} v(xramp_i.src)={s_xramp_i_src} v(xramp_i.src_mid)={s_xramp_i_src_mid} v(xramp_i.snk)={s_xramp_i_snk} v(xramp_i.snk_mid)={s_xramp_i_snk_mid} v(xramp_i.idle_b)={s_xramp_i_idle_b}
.ic v(xramp_i.gate_pa)={s_xramp_i_gate_pa} v(xramp_i.gate_pb)={s_xramp_i_gate_pb} v(xramp_i.gate_na)={s_xramp_i_gate_na} v(xramp_i.gate_nb)={s_xramp_i_gate_nb} v(xramp_i.gpa_mid)={s_xramp_i_gpa_mid} v(xramp_i.gpb_mid)={s_xramp_i_gpb_mid}
.ic v(xramp_i.gna_mid)={s_xramp_i_gna_mid} v(xramp_i.gnb_mid)={s_xramp_i_gnb_mid} v(xramp_q.cm)={s_xramp_q_cm} v(xramp_q.cm_c)={s_xramp_q_cm} v(xramp_q.src)={s_xramp_q_src} v(xramp_q.src_mid)={s_xramp_q_src_mid} v(xramp_q.snk)={s_xramp_q_snk}
.ic v(xramp_q.snk_mid)={s_xramp_q_snk_mid} v(xramp_q.idle_b)={s_xramp_q_idle_b} v(xramp_q.gate_pa)={s_xramp_q_gate_pa} v(xramp_q.gate_pb)={s_xramp_q_gate_pb} v(xramp_q.gate_na)={s_xramp_q_gate_na} v(xramp_q.gate_nb)={s_xramp_q_gate_nb}
.ic v(xramp_q.gpa_mid)={s_xramp_q_gpa_mid} v(xramp_q.gpb_mid)={s_xramp_q_gpb_mid} v(xramp_q.gna_mid)={s_xramp_q_gna_mid} v(xramp_q.gnb_mid)={s_xramp_q_gnb_mid} v(clk_i)={s_clk_i} v(clk_q)={s_clk_q}
.ic v(clk_ib)={s_clk_ib} v(clk_qb)={s_clk_qb} v(polarity)={s_polarity} v(pwm0)={s_pwm0} v(pwm1)={s_pwm1} v(pwm2)={s_pwm2}
.ic v(pwm3)={s_pwm3} v(pulse0)={s_pulse0} v(pulse1)={s_pulse1} v(pulse2)={s_pulse2} v(pulse3)={s_pulse3} v(load0)={s_load0}
.ic v(load1)={s_load1} v(load2)={s_load2} v(load3)={s_load3} v(xcmp0.first)={s_xcmp0_first} v(xcmp0.sharp)={s_xcmp0_sharp} v(xcmp0.split)={s_xcmp0_split}
.ic v(xcmp0.inverted)={s_xcmp0_inverted} v(xcmp0.passed)={s_xcmp0_passed} v(xcmp0.rise_p)={s_xcmp0_rise_p} v(xcmp0.rise_n)={s_xcmp0_rise_n} v(xcmp0.fall_p)={s_xcmp0_fall_p} v(xcmp0.fall_n)={s_xcmp0_fall_n}
.ic v(xcmp1.first)={s_xcmp1_first} v(xcmp1.sharp)={s_xcmp1_sharp} v(xcmp1.split)={s_xcmp1_split} v(xcmp1.inverted)={s_xcmp1_inverted} v(xcmp1.passed)={s_xcmp1_passed} v(xcmp1.rise_p)={s_xcmp1_rise_p}
.ic v(xcmp1.rise_n)={s_xcmp1_rise_n} v(xcmp1.fall_p)={s_xcmp1_fall_p} v(xcmp1.fall_n)={s_xcmp1_fall_n} v(xcmp2.first)={s_xcmp2_first} v(xcmp2.sharp)={s_xcmp2_sharp} v(xcmp2.split)={s_xcmp2_split}
.ic v(xcmp2.inverted)={s_xcmp2_inverted} v(xcmp2.passed)={s_xcmp2_passed} v(xcmp2.rise_p)={s_xcmp2_rise_p} v(xcmp2.rise_n)={s_xcmp2_rise_n} v(xcmp2.fall_p)={s_xcmp2_fall_p} v(xcmp2.fall_n)={s_xcmp2_fall_n}
.ic v(xcmp3.first)={s_xcmp3_first} v(xcmp3.sharp)={s_xcmp3_sharp} v(xcmp3.split)={s_xcmp3_split} v(xcmp3.inverted)={s_xcmp3_inverted} v(xcmp3.passed)={s_xcmp3_passed} v(xcmp3.rise_p)={s_xcmp3_rise_p}
.ic v(xcmp3.rise_n)={s_xcmp3_rise_n} v(xcmp3.fall_p)={s_xcmp3_fall_p} v(xcmp3.fall_n)={s_xcmp3_fall_n} v(xpulse0.d1)={s_xpulse0_d1} v(xpulse0.d2)={s_xpulse0_d2} v(xpulse0.d3)={s_xpulse0_d3}
.ic v(xpulse0.d4)={s_xpulse0_d4} v(xpulse0.late_b)={s_xpulse0_late_b} v(xpulse0.gate_b)={s_xpulse0_gate_b} v(xpulse0.gate_mid)={s_xpulse0_gate_mid} v(xpulse1.d1)={s_xpulse1_d1} v(xpulse1.d2)={s_xpulse1_d2}
.ic v(xpulse1.d3)={s_xpulse1_d3} v(xpulse1.d4)={s_xpulse1_d4} v(xpulse1.late_b)={s_xpulse1_late_b} v(xpulse1.gate_b)={s_xpulse1_gate_b} v(xpulse1.gate_mid)={s_xpulse1_gate_mid} v(xpulse2.d1)={s_xpulse2_d1}
.ic v(xpulse2.d2)={s_xpulse2_d2} v(xpulse2.d3)={s_xpulse2_d3} v(xpulse2.d4)={s_xpulse2_d4} v(xpulse2.late_b)={s_xpulse2_late_b} v(xpulse2.gate_b)={s_xpulse2_gate_b} v(xpulse2.gate_mid)={s_xpulse2_gate_mid}
.ic v(xpulse3.d1)={s_xpulse3_d1} v(xpulse3.d2)={s_xpulse3_d2} v(xpulse3.d3)={s_xpulse3_d3} v(xpulse3.d4)={s_xpulse3_d4} v(xpulse3.late_b)={s_xpulse3_late_b} v(xpulse3.gate_b)={s_xpulse3_gate_b}
.ic v(xpulse3.gate_mid)={s_xpulse3_gate_mid} v(xthreshold.mid)={s_xthreshold_mid} v(xthreshold.trip)={s_xthreshold_trip} v(xthreshold.rep_head)={s_xthreshold_rep_head} v(xthreshold.rep_foot)={s_xthreshold_rep_foot} v(xthreshold.replica)={s_xthreshold_replica}
.ic v(xthreshold.tail_gate)={s_xthreshold_tail_gate} v(xthreshold.tail)={s_xthreshold_tail} v(xthreshold.load)={s_xthreshold_load} v(xthreshold.control)={s_xthreshold_control} v(xcmp0.polarity_b)={s_xcmp0_polarity_b} v(xcmp0.head)={s_xcmp0_head}
.ic v(xcmp0.foot)={s_xcmp0_foot} v(xcmp1.polarity_b)={s_xcmp1_polarity_b} v(xcmp1.head)={s_xcmp1_head} v(xcmp1.foot)={s_xcmp1_foot} v(xcmp2.polarity_b)={s_xcmp2_polarity_b} v(xcmp2.head)={s_xcmp2_head}
.ic v(xcmp2.foot)={s_xcmp2_foot} v(xcmp3.polarity_b)={s_xcmp3_polarity_b} v(xcmp3.head)={s_xcmp3_head} v(xcmp3.foot)={s_xcmp3_foot}

.control
set wr_singlescale
set wr_vecnames
tran 0.5p 50077.450p 0 2p uic
let period = 333.333p
let supply = v(vdd_bias)
let half = supply[0]/2
let x_lo = half - 0.005
let x_hi = half + 0.005
* tap 0 polarity 0, cycle 85
meas tran t_pulse0_0_0 when v(pulse0)=$&half rise=1 from=28357.472p to=28690.805p
let phase0_0_0 = (t_pulse0_0_0 - 28390.805p)*1e12
let t_back0_0_0 = t_pulse0_0_0 - period/2
meas tran t_x0_0_0 when v(x0)=$&half rise=1 from=$&t_back0_0_0 to=$&t_pulse0_0_0
meas tran t_xlo0_0_0 when v(x0)=$&x_lo rise=1 from=$&t_back0_0_0 to=$&t_pulse0_0_0
meas tran t_xhi0_0_0 when v(x0)=$&x_hi rise=1 from=$&t_back0_0_0 to=$&t_pulse0_0_0
let delay0_0_0 = (t_pulse0_0_0 - t_x0_0_0)*1e12
let slope0_0_0 = 0.01/abs(t_xhi0_0_0 - t_xlo0_0_0)*1e-12
let t_stop0_0_0 = t_pulse0_0_0 + period/2
meas tran t_end0_0_0 when v(pulse0)=$&half fall=1 from=$&t_pulse0_0_0 to=$&t_stop0_0_0
let width0_0_0 = (t_end0_0_0 - t_pulse0_0_0)*1e12
meas tran t_pulse1_0_0 when v(pulse1)=$&half rise=1 from=28440.805p to=28774.138p
let phase1_0_0 = (t_pulse1_0_0 - 28390.805p)*1e12
let t_back1_0_0 = t_pulse1_0_0 - period/2
meas tran t_x1_0_0 when v(x1)=$&half rise=1 from=$&t_back1_0_0 to=$&t_pulse1_0_0
meas tran t_xlo1_0_0 when v(x1)=$&x_lo rise=1 from=$&t_back1_0_0 to=$&t_pulse1_0_0
meas tran t_xhi1_0_0 when v(x1)=$&x_hi rise=1 from=$&t_back1_0_0 to=$&t_pulse1_0_0
let delay1_0_0 = (t_pulse1_0_0 - t_x1_0_0)*1e12
let slope1_0_0 = 0.01/abs(t_xhi1_0_0 - t_xlo1_0_0)*1e-12
let t_stop1_0_0 = t_pulse1_0_0 + period/2
meas tran t_end1_0_0 when v(pulse1)=$&half fall=1 from=$&t_pulse1_0_0 to=$&t_stop1_0_0
let width1_0_0 = (t_end1_0_0 - t_pulse1_0_0)*1e12
meas tran t_pulse2_0_0 when v(pulse2)=$&half rise=1 from=28524.138p to=28857.471p
let phase2_0_0 = (t_pulse2_0_0 - 28390.805p)*1e12
let t_back2_0_0 = t_pulse2_0_0 - period/2
meas tran t_x2_0_0 when v(x2)=$&half rise=1 from=$&t_back2_0_0 to=$&t_pulse2_0_0
meas tran t_xlo2_0_0 when v(x2)=$&x_lo rise=1 from=$&t_back2_0_0 to=$&t_pulse2_0_0
meas tran t_xhi2_0_0 when v(x2)=$&x_hi rise=1 from=$&t_back2_0_0 to=$&t_pulse2_0_0
let delay2_0_0 = (t_pulse2_0_0 - t_x2_0_0)*1e12
let slope2_0_0 = 0.01/abs(t_xhi2_0_0 - t_xlo2_0_0)*1e-12
let t_stop2_0_0 = t_pulse2_0_0 + period/2
meas tran t_end2_0_0 when v(pulse2)=$&half fall=1 from=$&t_pulse2_0_0 to=$&t_stop2_0_0
let width2_0_0 = (t_end2_0_0 - t_pulse2_0_0)*1e12
meas tran t_pulse3_0_0 when v(pulse3)=$&half rise=1 from=28274.139p to=28607.472p
let phase3_0_0 = (t_pulse3_0_0 - 28390.805p)*1e12
let t_back3_0_0 = t_pulse3_0_0 - period/2
meas tran t_x3_0_0 when v(x3)=$&half rise=1 from=$&t_back3_0_0 to=$&t_pulse3_0_0
meas tran t_xlo3_0_0 when v(x3)=$&x_lo rise=1 from=$&t_back3_0_0 to=$&t_pulse3_0_0
meas tran t_xhi3_0_0 when v(x3)=$&x_hi rise=1 from=$&t_back3_0_0 to=$&t_pulse3_0_0
let delay3_0_0 = (t_pulse3_0_0 - t_x3_0_0)*1e12
let slope3_0_0 = 0.01/abs(t_xhi3_0_0 - t_xlo3_0_0)*1e-12
let t_stop3_0_0 = t_pulse3_0_0 + period/2
meas tran t_end3_0_0 when v(pulse3)=$&half fall=1 from=$&t_pulse3_0_0 to=$&t_stop3_0_0
let width3_0_0 = (t_end3_0_0 - t_pulse3_0_0)*1e12
* tap 0 polarity 1, cycle 88
meas tran t_pulse0_1_0 when v(pulse0)=$&half rise=1 from=29524.137p to=29857.470p
let phase0_1_0 = (t_pulse0_1_0 - 29390.804p)*1e12
let t_back0_1_0 = t_pulse0_1_0 - period/2
meas tran t_x0_1_0 when v(x0)=$&half fall=1 from=$&t_back0_1_0 to=$&t_pulse0_1_0
meas tran t_xlo0_1_0 when v(x0)=$&x_lo fall=1 from=$&t_back0_1_0 to=$&t_pulse0_1_0
meas tran t_xhi0_1_0 when v(x0)=$&x_hi fall=1 from=$&t_back0_1_0 to=$&t_pulse0_1_0
let delay0_1_0 = (t_pulse0_1_0 - t_x0_1_0)*1e12
let slope0_1_0 = 0.01/abs(t_xhi0_1_0 - t_xlo0_1_0)*1e-12
let t_stop0_1_0 = t_pulse0_1_0 + period/2
meas tran t_end0_1_0 when v(pulse0)=$&half fall=1 from=$&t_pulse0_1_0 to=$&t_stop0_1_0
let width0_1_0 = (t_end0_1_0 - t_pulse0_1_0)*1e12
meas tran t_pulse1_1_0 when v(pulse1)=$&half rise=1 from=29274.138p to=29607.470p
let phase1_1_0 = (t_pulse1_1_0 - 29390.804p)*1e12
let t_back1_1_0 = t_pulse1_1_0 - period/2
meas tran t_x1_1_0 when v(x1)=$&half fall=1 from=$&t_back1_1_0 to=$&t_pulse1_1_0
meas tran t_xlo1_1_0 when v(x1)=$&x_lo fall=1 from=$&t_back1_1_0 to=$&t_pulse1_1_0
meas tran t_xhi1_1_0 when v(x1)=$&x_hi fall=1 from=$&t_back1_1_0 to=$&t_pulse1_1_0
let delay1_1_0 = (t_pulse1_1_0 - t_x1_1_0)*1e12
let slope1_1_0 = 0.01/abs(t_xhi1_1_0 - t_xlo1_1_0)*1e-12
let t_stop1_1_0 = t_pulse1_1_0 + period/2
meas tran t_end1_1_0 when v(pulse1)=$&half fall=1 from=$&t_pulse1_1_0 to=$&t_stop1_1_0
let width1_1_0 = (t_end1_1_0 - t_pulse1_1_0)*1e12
meas tran t_pulse2_1_0 when v(pulse2)=$&half rise=1 from=29357.471p to=29690.804p
let phase2_1_0 = (t_pulse2_1_0 - 29390.804p)*1e12
let t_back2_1_0 = t_pulse2_1_0 - period/2
meas tran t_x2_1_0 when v(x2)=$&half fall=1 from=$&t_back2_1_0 to=$&t_pulse2_1_0
meas tran t_xlo2_1_0 when v(x2)=$&x_lo fall=1 from=$&t_back2_1_0 to=$&t_pulse2_1_0
meas tran t_xhi2_1_0 when v(x2)=$&x_hi fall=1 from=$&t_back2_1_0 to=$&t_pulse2_1_0
let delay2_1_0 = (t_pulse2_1_0 - t_x2_1_0)*1e12
let slope2_1_0 = 0.01/abs(t_xhi2_1_0 - t_xlo2_1_0)*1e-12
let t_stop2_1_0 = t_pulse2_1_0 + period/2
meas tran t_end2_1_0 when v(pulse2)=$&half fall=1 from=$&t_pulse2_1_0 to=$&t_stop2_1_0
let width2_1_0 = (t_end2_1_0 - t_pulse2_1_0)*1e12
meas tran t_pulse3_1_0 when v(pulse3)=$&half rise=1 from=29440.804p to=29774.137p
let phase3_1_0 = (t_pulse3_1_0 - 29390.804p)*1e12
let t_back3_1_0 = t_pulse3_1_0 - period/2
meas tran t_x3_1_0 when v(x3)=$&half fall=1 from=$&t_back3_1_0 to=$&t_pulse3_1_0
meas tran t_xlo3_1_0 when v(x3)=$&x_lo fall=1 from=$&t_back3_1_0 to=$&t_pulse3_1_0
meas tran t_xhi3_1_0 when v(x3)=$&x_hi fall=1 from=$&t_back3_1_0 to=$&t_pulse3_1_0
let delay3_1_0 = (t_pulse3_1_0 - t_x3_1_0)*1e12
let slope3_1_0 = 0.01/abs(t_xhi3_1_0 - t_xlo3_1_0)*1e-12
let t_stop3_1_0 = t_pulse3_1_0 + period/2
meas tran t_end3_1_0 when v(pulse3)=$&half fall=1 from=$&t_pulse3_1_0 to=$&t_stop3_1_0
let width3_1_0 = (t_end3_1_0 - t_pulse3_1_0)*1e12
meas tran t_early0 when v(pulse0)=$&half rise=1 from=28024.139p to=28357.472p
let drift0 = (t_pulse0_0_0 - t_early0 - period)*1e12
meas tran dac_at0 avg v(dac) from=28057.472p to=28390.805p
let dac_step0 = (dac_at0 - dac_at0)*63/(0.188*supply[0])
* tap 63 polarity 0, cycle 145
meas tran t_pulse0_0_63 when v(pulse0)=$&half rise=1 from=48357.452p to=48690.785p
let phase0_0_63 = (t_pulse0_0_63 - 48390.785p)*1e12
let t_back0_0_63 = t_pulse0_0_63 - period/2
meas tran t_x0_0_63 when v(x0)=$&half rise=1 from=$&t_back0_0_63 to=$&t_pulse0_0_63
meas tran t_xlo0_0_63 when v(x0)=$&x_lo rise=1 from=$&t_back0_0_63 to=$&t_pulse0_0_63
meas tran t_xhi0_0_63 when v(x0)=$&x_hi rise=1 from=$&t_back0_0_63 to=$&t_pulse0_0_63
let delay0_0_63 = (t_pulse0_0_63 - t_x0_0_63)*1e12
let slope0_0_63 = 0.01/abs(t_xhi0_0_63 - t_xlo0_0_63)*1e-12
let t_stop0_0_63 = t_pulse0_0_63 + period/2
meas tran t_end0_0_63 when v(pulse0)=$&half fall=1 from=$&t_pulse0_0_63 to=$&t_stop0_0_63
let width0_0_63 = (t_end0_0_63 - t_pulse0_0_63)*1e12
meas tran t_pulse1_0_63 when v(pulse1)=$&half rise=1 from=48440.785p to=48774.118p
let phase1_0_63 = (t_pulse1_0_63 - 48390.785p)*1e12
let t_back1_0_63 = t_pulse1_0_63 - period/2
meas tran t_x1_0_63 when v(x1)=$&half rise=1 from=$&t_back1_0_63 to=$&t_pulse1_0_63
meas tran t_xlo1_0_63 when v(x1)=$&x_lo rise=1 from=$&t_back1_0_63 to=$&t_pulse1_0_63
meas tran t_xhi1_0_63 when v(x1)=$&x_hi rise=1 from=$&t_back1_0_63 to=$&t_pulse1_0_63
let delay1_0_63 = (t_pulse1_0_63 - t_x1_0_63)*1e12
let slope1_0_63 = 0.01/abs(t_xhi1_0_63 - t_xlo1_0_63)*1e-12
let t_stop1_0_63 = t_pulse1_0_63 + period/2
meas tran t_end1_0_63 when v(pulse1)=$&half fall=1 from=$&t_pulse1_0_63 to=$&t_stop1_0_63
let width1_0_63 = (t_end1_0_63 - t_pulse1_0_63)*1e12
meas tran t_pulse2_0_63 when v(pulse2)=$&half rise=1 from=48524.118p to=48857.451p
let phase2_0_63 = (t_pulse2_0_63 - 48390.785p)*1e12
let t_back2_0_63 = t_pulse2_0_63 - period/2
meas tran t_x2_0_63 when v(x2)=$&half rise=1 from=$&t_back2_0_63 to=$&t_pulse2_0_63
meas tran t_xlo2_0_63 when v(x2)=$&x_lo rise=1 from=$&t_back2_0_63 to=$&t_pulse2_0_63
meas tran t_xhi2_0_63 when v(x2)=$&x_hi rise=1 from=$&t_back2_0_63 to=$&t_pulse2_0_63
let delay2_0_63 = (t_pulse2_0_63 - t_x2_0_63)*1e12
let slope2_0_63 = 0.01/abs(t_xhi2_0_63 - t_xlo2_0_63)*1e-12
let t_stop2_0_63 = t_pulse2_0_63 + period/2
meas tran t_end2_0_63 when v(pulse2)=$&half fall=1 from=$&t_pulse2_0_63 to=$&t_stop2_0_63
let width2_0_63 = (t_end2_0_63 - t_pulse2_0_63)*1e12
meas tran t_pulse3_0_63 when v(pulse3)=$&half rise=1 from=48274.118p to=48607.451p
let phase3_0_63 = (t_pulse3_0_63 - 48390.785p)*1e12
let t_back3_0_63 = t_pulse3_0_63 - period/2
meas tran t_x3_0_63 when v(x3)=$&half rise=1 from=$&t_back3_0_63 to=$&t_pulse3_0_63
meas tran t_xlo3_0_63 when v(x3)=$&x_lo rise=1 from=$&t_back3_0_63 to=$&t_pulse3_0_63
meas tran t_xhi3_0_63 when v(x3)=$&x_hi rise=1 from=$&t_back3_0_63 to=$&t_pulse3_0_63
let delay3_0_63 = (t_pulse3_0_63 - t_x3_0_63)*1e12
let slope3_0_63 = 0.01/abs(t_xhi3_0_63 - t_xlo3_0_63)*1e-12
let t_stop3_0_63 = t_pulse3_0_63 + period/2
meas tran t_end3_0_63 when v(pulse3)=$&half fall=1 from=$&t_pulse3_0_63 to=$&t_stop3_0_63
let width3_0_63 = (t_end3_0_63 - t_pulse3_0_63)*1e12
* tap 63 polarity 1, cycle 148
meas tran t_pulse0_1_63 when v(pulse0)=$&half rise=1 from=49524.117p to=49857.450p
let phase0_1_63 = (t_pulse0_1_63 - 49390.784p)*1e12
let t_back0_1_63 = t_pulse0_1_63 - period/2
meas tran t_x0_1_63 when v(x0)=$&half fall=1 from=$&t_back0_1_63 to=$&t_pulse0_1_63
meas tran t_xlo0_1_63 when v(x0)=$&x_lo fall=1 from=$&t_back0_1_63 to=$&t_pulse0_1_63
meas tran t_xhi0_1_63 when v(x0)=$&x_hi fall=1 from=$&t_back0_1_63 to=$&t_pulse0_1_63
let delay0_1_63 = (t_pulse0_1_63 - t_x0_1_63)*1e12
let slope0_1_63 = 0.01/abs(t_xhi0_1_63 - t_xlo0_1_63)*1e-12
let t_stop0_1_63 = t_pulse0_1_63 + period/2
meas tran t_end0_1_63 when v(pulse0)=$&half fall=1 from=$&t_pulse0_1_63 to=$&t_stop0_1_63
let width0_1_63 = (t_end0_1_63 - t_pulse0_1_63)*1e12
meas tran t_pulse1_1_63 when v(pulse1)=$&half rise=1 from=49274.118p to=49607.450p
let phase1_1_63 = (t_pulse1_1_63 - 49390.784p)*1e12
let t_back1_1_63 = t_pulse1_1_63 - period/2
meas tran t_x1_1_63 when v(x1)=$&half fall=1 from=$&t_back1_1_63 to=$&t_pulse1_1_63
meas tran t_xlo1_1_63 when v(x1)=$&x_lo fall=1 from=$&t_back1_1_63 to=$&t_pulse1_1_63
meas tran t_xhi1_1_63 when v(x1)=$&x_hi fall=1 from=$&t_back1_1_63 to=$&t_pulse1_1_63
let delay1_1_63 = (t_pulse1_1_63 - t_x1_1_63)*1e12
let slope1_1_63 = 0.01/abs(t_xhi1_1_63 - t_xlo1_1_63)*1e-12
let t_stop1_1_63 = t_pulse1_1_63 + period/2
meas tran t_end1_1_63 when v(pulse1)=$&half fall=1 from=$&t_pulse1_1_63 to=$&t_stop1_1_63
let width1_1_63 = (t_end1_1_63 - t_pulse1_1_63)*1e12
meas tran t_pulse2_1_63 when v(pulse2)=$&half rise=1 from=49357.451p to=49690.784p
let phase2_1_63 = (t_pulse2_1_63 - 49390.784p)*1e12
let t_back2_1_63 = t_pulse2_1_63 - period/2
meas tran t_x2_1_63 when v(x2)=$&half fall=1 from=$&t_back2_1_63 to=$&t_pulse2_1_63
meas tran t_xlo2_1_63 when v(x2)=$&x_lo fall=1 from=$&t_back2_1_63 to=$&t_pulse2_1_63
meas tran t_xhi2_1_63 when v(x2)=$&x_hi fall=1 from=$&t_back2_1_63 to=$&t_pulse2_1_63
let delay2_1_63 = (t_pulse2_1_63 - t_x2_1_63)*1e12
let slope2_1_63 = 0.01/abs(t_xhi2_1_63 - t_xlo2_1_63)*1e-12
let t_stop2_1_63 = t_pulse2_1_63 + period/2
meas tran t_end2_1_63 when v(pulse2)=$&half fall=1 from=$&t_pulse2_1_63 to=$&t_stop2_1_63
let width2_1_63 = (t_end2_1_63 - t_pulse2_1_63)*1e12
meas tran t_pulse3_1_63 when v(pulse3)=$&half rise=1 from=49440.784p to=49774.117p
let phase3_1_63 = (t_pulse3_1_63 - 49390.784p)*1e12
let t_back3_1_63 = t_pulse3_1_63 - period/2
meas tran t_x3_1_63 when v(x3)=$&half fall=1 from=$&t_back3_1_63 to=$&t_pulse3_1_63
meas tran t_xlo3_1_63 when v(x3)=$&x_lo fall=1 from=$&t_back3_1_63 to=$&t_pulse3_1_63
meas tran t_xhi3_1_63 when v(x3)=$&x_hi fall=1 from=$&t_back3_1_63 to=$&t_pulse3_1_63
let delay3_1_63 = (t_pulse3_1_63 - t_x3_1_63)*1e12
let slope3_1_63 = 0.01/abs(t_xhi3_1_63 - t_xlo3_1_63)*1e-12
let t_stop3_1_63 = t_pulse3_1_63 + period/2
meas tran t_end3_1_63 when v(pulse3)=$&half fall=1 from=$&t_pulse3_1_63 to=$&t_stop3_1_63
let width3_1_63 = (t_end3_1_63 - t_pulse3_1_63)*1e12
meas tran t_early63 when v(pulse0)=$&half rise=1 from=48024.119p to=48357.452p
let drift63 = (t_pulse0_0_63 - t_early63 - period)*1e12
meas tran dac_at63 avg v(dac) from=48057.452p to=48390.785p
let dac_step63 = (dac_at63 - dac_at0)*63/(0.188*supply[0])

* boundary steps in lsb, quadrant q takes comparator -q mod 4
let lsb = period/256*1e12
let per = period*1e12
let d_step01 = phase3_1_0 - phase0_0_0
let step01 = (d_step01 - per*floor(d_step01/per + 0.5))/lsb
let d_step12 = phase2_0_63 - phase3_1_63
let step12 = (d_step12 - per*floor(d_step12/per + 0.5))/lsb
let d_step23 = phase1_1_0 - phase2_0_0
let step23 = (d_step23 - per*floor(d_step23/per + 0.5))/lsb
let d_step30 = phase0_0_63 - phase1_1_63
let step30 = (d_step30 - per*floor(d_step30/per + 0.5))/lsb
let span0 = phase0_0_0 - phase0_0_63
let span1 = phase3_1_63 - phase3_1_0
let span2 = phase2_0_0 - phase2_0_63
let span3 = phase1_1_63 - phase1_1_0
let span_mean = (span0 + span1 + span2 + span3)/4
print step01 step12 step23 step30
print span0 span1 span2 span3 span_mean

* rise against fall delay at equal slope, tap t rising with tap 63 - t falling
let rise_fall0 = (delay0_1_63 + delay1_1_63 + delay2_1_63 + delay3_1_63 - delay0_0_0 - delay1_0_0 - delay2_0_0 - delay3_0_0)/4
let rise_fall63 = (delay0_1_0 + delay1_1_0 + delay2_1_0 + delay3_1_0 - delay0_0_63 - delay1_0_63 - delay2_0_63 - delay3_0_63)/4
print rise_fall0 rise_fall63
print delay0_0_0 delay0_0_63 delay0_1_0 delay0_1_63
print slope0_0_0 slope0_0_63 slope0_1_0 slope0_1_63
print width0_0_0 width0_0_63 width0_1_0 width0_1_63 width1_0_0 width1_0_63 width1_1_0 width1_1_63 width2_0_0 width2_0_63 width2_1_0 width2_1_63 width3_0_0 width3_0_63 width3_1_0 width3_1_63
print drift0 drift63
print dac_step63

* ramp shape, source headroom and supply current over the last settling cycles
meas tran ramp_max max v(ramp0) from=26724.140p to=27057.473p
meas tran ramp_min min v(ramp0) from=26724.140p to=27057.473p
meas tran ramp_mean avg v(ramp0) from=26724.140p to=27057.473p
let ramp_pp = ramp_max - ramp_min
let span_v = 0.188*supply[0]/2
let r_mid_a = ramp_mean + 0*span_v - 0.01
let r_mid_b = ramp_mean + 0*span_v + 0.01
meas tran up_mid_a when v(ramp0)=$&r_mid_a rise=1 from=26724.140p to=27057.473p
meas tran up_mid_b when v(ramp0)=$&r_mid_b rise=1 from=$&up_mid_a to=27224.139p
meas tran dn_mid_b when v(ramp0)=$&r_mid_b fall=1 from=26724.140p to=27057.473p
meas tran dn_mid_a when v(ramp0)=$&r_mid_a fall=1 from=$&dn_mid_b to=27224.139p
let rise_mid = 0.02/(up_mid_b - up_mid_a)*1e-12
let fall_mid = 0.02/(dn_mid_a - dn_mid_b)*1e-12
let r_top_a = ramp_mean + 1*span_v - 0.01
let r_top_b = ramp_mean + 1*span_v + 0.01
meas tran up_top_a when v(ramp0)=$&r_top_a rise=1 from=26724.140p to=27057.473p
meas tran up_top_b when v(ramp0)=$&r_top_b rise=1 from=$&up_top_a to=27224.139p
meas tran dn_top_b when v(ramp0)=$&r_top_b fall=1 from=26724.140p to=27057.473p
meas tran dn_top_a when v(ramp0)=$&r_top_a fall=1 from=$&dn_top_b to=27224.139p
let rise_top = 0.02/(up_top_b - up_top_a)*1e-12
let fall_top = 0.02/(dn_top_a - dn_top_b)*1e-12
let r_bot_a = ramp_mean + -1*span_v - 0.01
let r_bot_b = ramp_mean + -1*span_v + 0.01
meas tran up_bot_a when v(ramp0)=$&r_bot_a rise=1 from=26724.140p to=27057.473p
meas tran up_bot_b when v(ramp0)=$&r_bot_b rise=1 from=$&up_bot_a to=27224.139p
meas tran dn_bot_b when v(ramp0)=$&r_bot_b fall=1 from=26724.140p to=27057.473p
meas tran dn_bot_a when v(ramp0)=$&r_bot_a fall=1 from=$&dn_bot_b to=27224.139p
let rise_bot = 0.02/(up_bot_b - up_bot_a)*1e-12
let fall_bot = 0.02/(dn_bot_a - dn_bot_b)*1e-12
let slope_match_mid = (rise_mid/fall_mid - 1)*100
let slope_match_ends = (rise_top/fall_bot - 1)*100
let slope_match_ends_b = (rise_bot/fall_top - 1)*100
print ramp_pp ramp_max ramp_min ramp_mean rise_mid fall_mid rise_top fall_top rise_bot fall_bot
print slope_match_mid slope_match_ends slope_match_ends_b
meas tran src_max max v(xramp_i.src) from=26724.140p to=27057.473p
let source_headroom = supply[0] - src_max
meas tran snk_min min v(xramp_i.snk) from=26724.140p to=27057.473p
print source_headroom snk_min
meas tran i_bias avg i(Vbias) from=27057.473p to=29057.471p
meas tran i_ramp avg i(Vramp) from=27057.473p to=29057.471p
meas tran i_dac avg i(Vdac) from=27057.473p to=29057.471p
meas tran i_thr avg i(Vthr) from=27057.473p to=29057.471p
meas tran i_cmp avg i(Vcmp) from=27057.473p to=29057.471p
meas tran i_pulse avg i(Vpulse) from=27057.473p to=29057.471p
let i_total = -(i_bias + i_ramp + i_thr + i_cmp + i_pulse)*1e6
let i_ramp_ua = -i_ramp*1e6
meas tran i_ring avg i(Vring) from=27057.473p to=29057.471p
let ring_ua = -i_ring*1e6
print i_total i_ramp_ua ring_ua

* slow loop nodes
meas tran ramp_bias_early avg v(ramp_bias) from=390.833p to=724.166p
meas tran ramp_bias_late avg v(ramp_bias) from=29390.804p to=29724.137p
meas tran ramp_bias_end avg v(ramp_bias) from=49724.117p to=50057.450p
meas tran ring_bias_early avg v(ring_bias) from=390.833p to=724.166p
meas tran ring_bias_late avg v(ring_bias) from=29390.804p to=29724.137p
meas tran ring_bias_end avg v(ring_bias) from=49724.117p to=50057.450p
meas tran vth_ctl_p_early avg v(vth_ctl_p) from=390.833p to=724.166p
meas tran vth_ctl_p_late avg v(vth_ctl_p) from=29390.804p to=29724.137p
meas tran vth_ctl_p_end avg v(vth_ctl_p) from=49724.117p to=50057.450p
meas tran vth_ctl_n_early avg v(vth_ctl_n) from=390.833p to=724.166p
meas tran vth_ctl_n_late avg v(vth_ctl_n) from=29390.804p to=29724.137p
meas tran vth_ctl_n_end avg v(vth_ctl_n) from=49724.117p to=50057.450p
meas tran xbias_va_early avg v(xbias.va) from=390.833p to=724.166p
meas tran xbias_va_late avg v(xbias.va) from=29390.804p to=29724.137p
meas tran xbias_va_end avg v(xbias.va) from=49724.117p to=50057.450p
meas tran xthreshold_control_early avg v(xthreshold.control) from=390.833p to=724.166p
meas tran xthreshold_control_late avg v(xthreshold.control) from=29390.804p to=29724.137p
meas tran xthreshold_control_end avg v(xthreshold.control) from=49724.117p to=50057.450p
meas tran xramp_i_cm_early avg v(xramp_i.cm) from=390.833p to=724.166p
meas tran xramp_i_cm_late avg v(xramp_i.cm) from=29390.804p to=29724.137p
meas tran xramp_i_cm_end avg v(xramp_i.cm) from=49724.117p to=50057.450p
wrdata front_wave.dat v(ramp0) v(ramp1) v(x0) v(x1) v(dac) v(ramp_bias) v(vth_ctl_n) v(pulse0) v(pulse3) v(pwm0) v(polarity) v(xramp_i.src) v(xramp_i.cm)
rusage
echo DONE
.endc
.end
