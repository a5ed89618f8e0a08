dqs receiver at 6 GHz
.include header.spice
.include $ROOT/circuits/dqs_receiver.sp
.include $ROOT/circuits/sampler.sp

.param vref_level={0.273*vdd}
.param sine=1
.param trapezoid=0

Vsupply vdd 0 {vdd}
Vload vload 0 {vdd}

* dqs_t and dqs_c through 48 ohm into the 48 ohm termination, 220 mV pp differential at 0.19 V
* a sine and a trapezoid with 25 ps edges in series, one of them set to zero
Vsinet sinet 0 SIN({0.38*sine} {0.11*sine} 6g 0 0 0)
Vsinec sinec 0 SIN({0.38*sine} {0.11*sine} 6g 0 0 180)
Vtrapt dqst_source sinet PULSE({0.27*trapezoid} {0.49*trapezoid} 70p 25p 25p 58.333p 166.667p)
Vtrapc dqsc_source sinec PULSE({0.49*trapezoid} {0.27*trapezoid} 70p 25p 25p 58.333p 166.667p)
Rdqst dqst_source dqs_t 48
Rdqsc dqsc_source dqs_c 48
Rtermt dqs_t 0 48
Rtermc dqs_c 0 48

Xreceiver dqs_t dqs_c clk_rise clk_fall vdd 0 dqs_receiver

* a sampler clock input on each output, samplers on their own supply
Vlevel level 0 {vref_level}
Xsamplerrise level level clk_rise qr qbr vload 0 sampler
Xsamplerfall level level clk_fall qf qbf vload 0 sampler

.control
let half = 0.5*@vsupply[dc]
foreach shape sine trapezoid
  alterparam sine = 0
  alterparam trapezoid = 0
  alterparam $shape = 1
  reset
  echo input $shape
  tran 0.25p 2.2n
  let diff = v(dqs_t) - v(dqs_c)

  * input crossings from 1.45 ns on, then the output edges that follow them
  meas tran input_rise when diff=0 rise=1 td=1.45n
  meas tran input_fall when diff=0 fall=1 td=$&input_rise
  meas tran input_next when diff=0 rise=1 td=$&input_fall
  meas tran clk_rise_up when v(clk_rise)=$&half rise=1 td=$&input_rise
  meas tran clk_rise_down when v(clk_rise)=$&half fall=1 td=$&input_fall
  meas tran clk_rise_next when v(clk_rise)=$&half rise=1 td=$&input_next
  meas tran clk_fall_up when v(clk_fall)=$&half rise=1 td=$&input_fall
  meas tran clk_fall_down when v(clk_fall)=$&half fall=1 td=$&input_next
  meas tran idd avg i(vsupply) from=1.5n to=2.0n

  let rise_to_rise = clk_rise_up - input_rise
  let fall_to_fall = clk_rise_down - input_fall
  let fall_to_rise = clk_fall_up - input_fall
  let rise_to_fall = clk_fall_down - input_next
  let period = input_next - input_rise
  let rise_high = clk_rise_down - clk_rise_up
  let fall_high = clk_fall_down - clk_fall_up
  let delay_rise_ps = rise_to_rise*1e12
  let delay_fall_ps = fall_to_rise*1e12
  let skew_ps = (fall_to_rise - rise_to_rise)*1e12
  let clk_rise_edge_difference_ps = (rise_to_rise - fall_to_fall)*1e12
  let clk_fall_edge_difference_ps = (fall_to_rise - rise_to_fall)*1e12
  let clk_rise_duty = rise_high/period
  let clk_fall_duty = fall_high/period
  let idd_ua = -idd*1e6
  echo delay_rise_ps = $&delay_rise_ps
  echo delay_fall_ps = $&delay_fall_ps
  echo skew_ps = $&skew_ps
  echo clk_rise_edge_difference_ps = $&clk_rise_edge_difference_ps
  echo clk_fall_edge_difference_ps = $&clk_fall_edge_difference_ps
  echo clk_rise_duty = $&clk_rise_duty
  echo clk_fall_duty = $&clk_fall_duty
  echo idd_ua = $&idd_ua
end
echo DONE
.endc
.end
