pi_ramp pair stopped and restarted by idle, with its couplers
* ramp_start is the ramp bias loop's settled level at tt, and other corners take theirs with --at ramp_start=V
.param ramp_start=0.4384
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_ramp.sp
.include $ROOT/circuits/pi_coupler.sp

* lead is the time from idle's rise to the rise of ret (clk_q). In the interpolator at tt ramp_stop leads
* the I pair's ret by about 11 ps and the Q pair's by about 95 ps
.param per=333.333p edge=15p lead=95p idle_cycles=4
.param ret_at={50p+per/4+9*per} idle_at={ret_at-lead} idle_end={idle_at+idle_cycles*per}

Vdd vdd 0 {vdd}

* quadrature clocks through 50 ohm, I rising at 50 ps + n per
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {per/2-edge} {per})
Vq q_src 0 pulse(0 {vdd} {50p+per/4} {edge} {edge} {per/2-edge} {per})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {per/2-edge} {per})
Vqb qb_src 0 pulse({vdd} 0 {50p+per/4} {edge} {edge} {per/2-edge} {per})
Ri i_src clk_i 50
Rq q_src clk_q 50
Rib ib_src clk_ib 50
Rqb qb_src clk_qb 50

* idle through about the output resistance of ramp_stop's 4-fin inverter, dac at mid-scale
Vidle idle_src 0 pwl(0 0 {idle_at-edge/2} 0 {idle_at+edge/2} {vdd} {idle_end-edge/2} {vdd} {idle_end+edge/2} 0)
Ridle idle_src idle 1k
Vdac dac_src 0 {vdd/2}
Rdac dac_src dac 100
Vbias ramp_bias 0 {ramp_start}

Xramp clk_i clk_ib clk_q clk_qb ramp_bias idle ramp ramp_b vdd 0 pi_ramp
Xcouple_a ramp dac x_a vdd 0 pi_coupler
Xcouple_b ramp_b dac x_b vdd 0 pi_coupler

* light comparator load and wire load on each coupler output
Cin_a x_a 0 {1f*cap_scale}
Cin_b x_b 0 {1f*cap_scale}
Cw_ramp ramp 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_b ramp_b 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x_a x_a 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x_b x_b 0 {0.15f*cap_scale*pi_wire_scale}
Cw_dac dac 0 {0.15f*cap_scale*pi_wire_scale}

.options method=gear klu
.ic v(vdd)={vdd} v(ib_src)={vdd} v(qb_src)={vdd} v(clk_ib)={vdd} v(clk_qb)={vdd} v(dac)={vdd/2} v(dac_src)={vdd/2}
.ic v(ramp)=0.333 v(ramp_b)=0.333 v(xramp.cm)=0.333 v(xramp.cm_c)=0.333 v(x_a)={vdd/2} v(x_b)={vdd/2}

.control
set wr_singlescale
set wr_vecnames
compose leads values -20p 11p 95p 180p
let index = 0
while index < length(leads)
  let lead_now = leads[index]
  alterparam lead = $&lead_now
  reset
  tran 1p 6.5n 0 2p uic
  let period = 333.333e-12
  let ret_rise = 50e-12 + period/4 + 9*period
  let idle_rise = ret_rise - lead_now
  let idle_fall = idle_rise + 4*period

  * running swing over the period before idle, from two periods earlier
  let run_from = idle_rise - 3*period
  let run_to = idle_rise - 2*period
  meas tran swing_max max v(ramp) from=$&run_from to=$&run_to
  meas tran swing_min min v(ramp) from=$&run_from to=$&run_to
  meas tran running_cm avg v(xramp.cm) from=$&run_from to=$&run_to
  let swing_mv = (swing_max - swing_min)*1e3
  let mid_low = running_cm - 0.02
  let mid_high = running_cm + 0.02
  meas tran up_low when v(ramp)=$&mid_low rise=1 from=$&run_from
  meas tran up_high when v(ramp)=$&mid_high rise=1 from=$&up_low
  let slope_mv_ps = 0.04/(up_high - up_low)*1e-9
  meas tran mean_cross when v(ramp)=$&running_cm rise=1 from=$&run_from
  let running_phase_ps = (mean_cross - 50e-12 - period*floor((mean_cross - 50e-12)/period))*1e12

  * ramps and cm while stopped, from two periods after idle rises until it falls
  let still_from = idle_rise + 2*period
  meas tran a_max max v(ramp) from=$&still_from to=$&idle_fall
  meas tran a_min min v(ramp) from=$&still_from to=$&idle_fall
  meas tran b_max max v(ramp_b) from=$&still_from to=$&idle_fall
  meas tran b_min min v(ramp_b) from=$&still_from to=$&idle_fall
  meas tran cm_max max v(xramp.cm) from=$&still_from to=$&idle_fall
  meas tran cm_min min v(xramp.cm) from=$&still_from to=$&idle_fall
  let moved_a_mv = (a_max - a_min)*1e3
  let moved_b_mv = (b_max - b_min)*1e3
  let cm_moved_mv = (cm_max - cm_min)*1e3

  * each ramp against cm a period after idle rises
  let offset_at = idle_rise + period
  meas tran a_level find v(ramp) at=$&offset_at
  meas tran b_level find v(ramp_b) at=$&offset_at
  meas tran cm_level find v(xramp.cm) at=$&offset_at
  let offset_a_mv = (a_level - cm_level)*1e3
  let offset_b_mv = (b_level - cm_level)*1e3

  * restart phase three periods after idle falls against the running phase
  let again_from = idle_fall + 3*period
  meas tran again_cross when v(ramp)=$&running_cm rise=1 from=$&again_from
  let restart_phase_ps = (again_cross - 50e-12 - period*floor((again_cross - 50e-12)/period))*1e12
  let restart_shift_ps = restart_phase_ps - running_phase_ps
  let lead_ps = lead_now*1e12
  print lead_ps swing_mv slope_mv_ps running_phase_ps offset_a_mv offset_b_mv moved_a_mv moved_b_mv cm_moved_mv restart_shift_ps
  wrdata ramp_idle$&index v(ramp) v(ramp_b) v(xramp.cm) v(idle) v(xramp.en) v(xramp.en_b) v(xramp.rel) v(xramp.pend) v(clk_q) v(x_a)
  destroy $curplot
  let index = index + 1
end
rusage totcputime
echo DONE
.endc
.end
