dqs receiver driving a byte's sampler clocks at 6 GHz
.include header.spice
.include $ROOT/circuits/dqs_receiver.sp
.include $ROOT/circuits/sampler.sp
.include $ROOT/circuits/channel_line.sp
.include $ROOT/circuits/pad.sp

* one arm of the byte's clock spine, 40 um segments at 2 ohm/um and 0.2 fF/um
.subckt spine_arm start s1 s2 s3 s4 vss
Rs1 start s1 {80*res_scale}
Rs2 s1 s2 {80*res_scale}
Rs3 s2 s3 {80*res_scale}
Rs4 s3 s4 {80*res_scale}
Cs0 start vss {4f*cap_scale}
Cs1 s1 vss {8f*cap_scale}
Cs2 s2 vss {8f*cap_scale}
Cs3 s3 vss {8f*cap_scale}
Cs4 s4 vss {4f*cap_scale}
.ends spine_arm

Vsupply vdd 0 {vdd}
Vload vload 0 {vdd}
Vlevel level 0 {0.273*vdd}

* dqs_t and dqs_c from a 40 ohm driver through the lines into the far pads and 48 ohm terminations
Vdqst dqst_source 0 PULSE(0 {vdd} 100p 20p 20p 63.333p 166.667p)
Vdqsc dqsc_source 0 PULSE({vdd} 0 100p 20p 20p 63.333p 166.667p)
Rdqst dqst_source dqs_t_near 40
Rdqsc dqsc_source dqs_c_near 40
Xlinet dqs_t_near dqs_t 0 channel_line
Xlinec dqs_c_near dqs_c 0 channel_line
Xpadt dqs_t 0 pad
Xpadc dqs_c 0 pad
Rtermt dqs_t 0 48
Rtermc dqs_c 0 48

Xreceiver dqs_t dqs_c rx_clk_rise rx_clk_fall vdd 0 dqs_receiver

* each clock runs both ways along the spine, a sampler at every 40 um, samplers on their own supply
Xspine_ra rx_clk_rise clk_rise_a1 clk_rise_a2 clk_rise_a3 clk_rise_a4 0 spine_arm
Xsampler_ra1 level level clk_rise_a1 q_ra1 qb_ra1 vload 0 sampler
Xsampler_ra2 level level clk_rise_a2 q_ra2 qb_ra2 vload 0 sampler
Xsampler_ra3 level level clk_rise_a3 q_ra3 qb_ra3 vload 0 sampler
Xsampler_ra4 level level clk_rise_a4 q_ra4 qb_ra4 vload 0 sampler
Xspine_rb rx_clk_rise clk_rise_b1 clk_rise_b2 clk_rise_b3 clk_rise_b4 0 spine_arm
Xsampler_rb1 level level clk_rise_b1 q_rb1 qb_rb1 vload 0 sampler
Xsampler_rb2 level level clk_rise_b2 q_rb2 qb_rb2 vload 0 sampler
Xsampler_rb3 level level clk_rise_b3 q_rb3 qb_rb3 vload 0 sampler
Xsampler_rb4 level level clk_rise_b4 q_rb4 qb_rb4 vload 0 sampler
Xspine_fa rx_clk_fall clk_fall_a1 clk_fall_a2 clk_fall_a3 clk_fall_a4 0 spine_arm
Xsampler_fa1 level level clk_fall_a1 q_fa1 qb_fa1 vload 0 sampler
Xsampler_fa2 level level clk_fall_a2 q_fa2 qb_fa2 vload 0 sampler
Xsampler_fa3 level level clk_fall_a3 q_fa3 qb_fa3 vload 0 sampler
Xsampler_fa4 level level clk_fall_a4 q_fa4 qb_fa4 vload 0 sampler
Xspine_fb rx_clk_fall clk_fall_b1 clk_fall_b2 clk_fall_b3 clk_fall_b4 0 spine_arm
Xsampler_fb1 level level clk_fall_b1 q_fb1 qb_fb1 vload 0 sampler
Xsampler_fb2 level level clk_fall_b2 q_fb2 qb_fb2 vload 0 sampler
Xsampler_fb3 level level clk_fall_b3 q_fb3 qb_fb3 vload 0 sampler
Xsampler_fb4 level level clk_fall_b4 q_fb4 qb_fb4 vload 0 sampler

.options method=gear klu
.control
let half = 0.5*@vsupply[dc]
tran 0.5p 2.5n 0 1p uic
let diff = v(dqs_t) - v(dqs_c)

* dqs crossings from 1.5 ns on, then the edges at the far sampler of arm a and at the receiver
meas tran input_rise when diff=0 rise=1 td=1.5n
meas tran input_fall when diff=0 fall=1 td=$&input_rise
meas tran input_next when diff=0 rise=1 td=$&input_fall
meas tran rise_up when v(clk_rise_a4)=$&half rise=1 td=$&input_rise
meas tran rise_down when v(clk_rise_a4)=$&half fall=1 td=$&input_fall
meas tran fall_up when v(clk_fall_a4)=$&half rise=1 td=$&input_fall
meas tran fall_down when v(clk_fall_a4)=$&half fall=1 td=$&input_next
meas tran output_up when v(rx_clk_rise)=$&half rise=1 td=$&input_rise
meas tran idd avg i(vsupply) from=1.5n to=2.0n

let period = input_next - input_rise
let delay_rise_ps = (rise_up - input_rise)*1e12
let delay_fall_ps = (fall_up - input_fall)*1e12
let skew_ps = delay_fall_ps - delay_rise_ps
let spine_ps = (rise_up - output_up)*1e12
let clk_rise_duty = (rise_down - rise_up)/period
let clk_fall_duty = (fall_down - fall_up)/period
let idd_ua = -idd*1e6
echo delay_rise_ps = $&delay_rise_ps
echo delay_fall_ps = $&delay_fall_ps
echo skew_ps = $&skew_ps
echo spine_ps = $&spine_ps
echo clk_rise_duty = $&clk_rise_duty
echo clk_fall_duty = $&clk_fall_duty
echo idd_ua = $&idd_ua
echo DONE
.endc
.end
