comparator input capacitance and delay on a 2 mV/ps ramp
.include header.spice
.include $ROOT/circuits/pi_threshold.sp
.include $ROOT/circuits/pi_comparator.sp
.include $ROOT/circuits/pi_pulse.sp

.param slope=2m

Vsupply vdd 0 {vdd}
Vx x 0 pwl(0 {vdd/2-0.15} 100p {vdd/2-0.15} {100p+0.3/slope*1p} {vdd/2+0.15} 400p {vdd/2+0.15} {400p+0.3/slope*1p} {vdd/2-0.15})
Vpolarity polarity 0 0
Xthreshold vth_ctl_p vth_ctl_n vdd 0 pi_threshold
Xcmp x vth_ctl_p vth_ctl_n polarity pwm vdd 0 pi_comparator
Xpulse pwm pulse vdd 0 pi_pulse
Nload_p load pulse vdd vdd pmos_lvt l=20n nfin=8
Nload_n load pulse 0 0 nmos_lvt l=20n nfin=16
Cw_pwm pwm 0 {0.15f*cap_scale*pi_wire_scale}
Cw_pulse pulse 0 {0.15f*cap_scale*pi_wire_scale}
Cw_load load 0 {0.15f*cap_scale*pi_wire_scale}

.options method=gear reltol=1e-4

.control
tran 0.2p 650p 0 1p
let half = v(vdd)[0]/2
* input current over the ramp rate is the capacitance at x, miller part included
let c_x = -i(vx)/2e9*1e15
meas tran t_cross when v(x)=$&half rise=1
let t_before = t_cross - 10p
let t_after = t_cross + 10p
meas tran c_before find c_x at=$&t_before
meas tran c_cross find c_x at=$&t_cross
meas tran c_after find c_x at=$&t_after
meas tran c_peak max c_x from=$&t_cross to=300p
meas tran t_pulse when v(pulse)=$&half rise=1
let delay = (t_pulse - t_cross)*1e12
meas tran control find v(vth_ctl_n) at=600p
print c_before c_cross c_after c_peak delay
rusage
echo DONE
.endc
.end
