.subckt interpolator_core clk_i clk_q clk_ib clk_qb dac quad0 quad1 band0 band1 idle inj_block rst ph0 ph90 ph180 ph270 fault vdd vss

* bias and ramps
Xbias clk_i clk_ib idle ramp_bias ring_bias vdd vss pi_bias
Xramp_i clk_i clk_ib clk_q clk_qb ramp_bias ramp_stop ramp0 ramp2 vdd vss pi_ramp
Xramp_q clk_q clk_qb clk_ib clk_i ramp_bias ramp_stop ramp1 ramp3 vdd vss pi_ramp

* dc-modulated ramps and comparators, k = 0 to 3 on I, Q, Ib, Qb
Xcouple0 ramp0 dac x0 vdd vss pi_coupler
Xcouple1 ramp1 dac x1 vdd vss pi_coupler
Xcouple2 ramp2 dac x2 vdd vss pi_coupler
Xcouple3 ramp3 dac x3 vdd vss pi_coupler
Xthreshold vth_ctl_p vth_ctl_n vdd vss pi_threshold
Xcmp0 x0 vth_ctl_p vth_ctl_n polarity pwm0 vdd vss pi_comparator
Xcmp1 x1 vth_ctl_p vth_ctl_n polarity pwm1 vdd vss pi_comparator
Xcmp2 x2 vth_ctl_p vth_ctl_n polarity pwm2 vdd vss pi_comparator
Xcmp3 x3 vth_ctl_p vth_ctl_n polarity pwm3 vdd vss pi_comparator
Xpulse0 pwm0 pulse0 vdd vss pi_pulse
Xpulse1 pwm1 pulse1 vdd vss pi_pulse
Xpulse2 pwm2 pulse2 vdd vss pi_pulse
Xpulse3 pwm3 pulse3 vdd vss pi_pulse

* rotation and ring
Xquadrant pulse0 pulse1 pulse2 pulse3 quad0 quad1 dac clk_i clk_q clk_ib clk_qb idle inj_block rst ph0 ph90 ph180 ph270 ph315 inj0 inj1 inj2 inj3 raw0 raw0b polarity run ramp_stop fault vdd vss pi_quadrant
Xring inj0 inj1 inj2 inj3 raw0 raw0b rst ring_bias band0 band1 run ph0 ph90 ph180 ph270 ph315 vdd vss pi_ring

* wire load
Cw_ramp_bias ramp_bias vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_bias ring_bias vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp0 ramp0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp1 ramp1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp2 ramp2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp3 ramp3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_x0 x0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_x1 x1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_x2 x2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_x3 x3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_vth_ctl_p vth_ctl_p vss {0.15f*cap_scale*pi_wire_scale}
Cw_vth_ctl_n vth_ctl_n vss {0.15f*cap_scale*pi_wire_scale}
Cw_polarity polarity vss {0.15f*cap_scale*pi_wire_scale}
Cw_pwm0 pwm0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pwm1 pwm1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pwm2 pwm2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pwm3 pwm3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pulse0 pulse0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pulse1 pulse1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pulse2 pulse2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_pulse3 pulse3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_inj0 inj0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_inj1 inj1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_inj2 inj2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_inj3 inj3 vss {0.15f*cap_scale*pi_wire_scale}
.ends interpolator_core

.subckt interpolator clk_i clk_q clk_ib clk_qb tap0 tap1 tap2 tap3 tap4 tap5 quad0 quad1 band0 band1 idle inj_block rst ph0 ph90 ph180 ph270 fault vdd vss
Xdac tap0 tap1 tap2 tap3 tap4 tap5 dac vdd vss pi_dac
Xcore clk_i clk_q clk_ib clk_qb dac quad0 quad1 band0 band1 idle inj_block rst ph0 ph90 ph180 ph270 fault vdd vss interpolator_core
Cw_dac dac vss {0.15f*cap_scale*pi_wire_scale}
.ends interpolator
