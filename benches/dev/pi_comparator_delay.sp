comparator delay for a rising and a falling input at equal slope
* two comparators on one threshold loop: polarity 0 fires on the rising input through the pass gate,
* polarity 1 on the falling input through the inverter; the second crossing of each is measured, after
* the threshold loop has settled from half the supply
.include header.spice
.include $ROOT/circuits/pi_threshold.sp
.include $ROOT/circuits/pi_comparator.sp
.include $ROOT/circuits/pi_pulse.sp

.param slope=2m

Vsupply vdd 0 {vdd}
Vx x 0 pwl(0 {vdd/2-0.15} 600p {vdd/2-0.15} {600p+0.3/slope*1p} {vdd/2+0.15} 900p {vdd/2+0.15} {900p+0.3/slope*1p} {vdd/2-0.15}
+ 1200p {vdd/2-0.15} {1200p+0.3/slope*1p} {vdd/2+0.15} 1500p {vdd/2+0.15} {1500p+0.3/slope*1p} {vdd/2-0.15})
Vrise pol_rise 0 0
Vfall pol_fall 0 {vdd}
Xthreshold vth_ctl_p vth_ctl_n vdd 0 pi_threshold
Xcmp_rise x vth_ctl_p vth_ctl_n pol_rise pwm_rise vdd 0 pi_comparator
Xcmp_fall x vth_ctl_p vth_ctl_n pol_fall pwm_fall vdd 0 pi_comparator
Xpulse_rise pwm_rise pulse_rise vdd 0 pi_pulse
Xpulse_fall pwm_fall pulse_fall vdd 0 pi_pulse
Cw_pwm_rise pwm_rise 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pwm_fall pwm_fall 0 {0.15f*cap_scale*pi_wire_scale}
.ic v(xthreshold.mid)={vdd/2}

.options method=gear klu

.control
tran 0.2p 1900p 0 1p
let half = v(vdd)[0]/2
meas tran t_in_rise when v(x)=$&half rise=2
meas tran t_in_fall when v(x)=$&half fall=2
meas tran t_out_rise when v(pulse_rise)=$&half rise=2
meas tran t_out_fall when v(pulse_fall)=$&half rise=2
let delay_rise = (t_out_rise - t_in_rise)*1e12
let delay_fall = (t_out_fall - t_in_fall)*1e12
let fall_minus_rise = delay_fall - delay_rise
print delay_rise delay_fall fall_minus_rise
rusage
echo DONE
.endc
.end
