dac one-code steps settling at the comparator inputs, couplers with a 1.6 kohm resistor
.include header.spice
.include $ROOT/circuits/pi_dac.sp

.param first=31 second=32 change=0.2n edge=20p skew=0
.param bit0a={vdd*(first-2*floor(first/2))} bit0b={vdd*(second-2*floor(second/2))}
.param bit1a={vdd*(floor(first/2)-2*floor(first/4))} bit1b={vdd*(floor(second/2)-2*floor(second/4))}
.param bit2a={vdd*(floor(first/4)-2*floor(first/8))} bit2b={vdd*(floor(second/4)-2*floor(second/8))}
.param bit3a={vdd*(floor(first/8)-2*floor(first/16))} bit3b={vdd*(floor(second/8)-2*floor(second/16))}
.param bit4a={vdd*(floor(first/16)-2*floor(first/32))} bit4b={vdd*(floor(second/16)-2*floor(second/32))}
.param bit5a={vdd*(floor(first/32)-2*floor(first/64))} bit5b={vdd*(floor(second/32)-2*floor(second/64))}

* supply and codes through 100 ohm
Vdac vdd_dac 0 {vdd}
Vcode0 code0_src 0 pwl(0 {bit0a} {change} {bit0a} {change+edge} {bit0b})
Vcode1 code1_src 0 pwl(0 {bit1a} {change} {bit1a} {change+edge} {bit1b})
Vcode2 code2_src 0 pwl(0 {bit2a} {change} {bit2a} {change+edge} {bit2b})
Vcode3 code3_src 0 pwl(0 {bit3a} {change} {bit3a} {change+edge} {bit3b})
Vcode4 code4_src 0 pwl(0 {bit4a} {change} {bit4a} {change+edge} {bit4b})
Vcode5 code5_src 0 pwl(0 {bit5a} {change+skew} {bit5a} {change+skew+edge} {bit5b})
Rcode0 code0_src code0 100
Rcode1 code1_src code1 100
Rcode2 code2_src code2 100
Rcode3 code3_src code3 100
Rcode4 code4_src code4 100
Rcode5 code5_src code5 100

Xdac code0 code1 code2 code3 code4 code5 dac vdd_dac 0 pi_dac
Cw_dac dac 0 {0.15f*cap_scale*pi_wire_scale}

* couplers as in pi_coupler but with the lower resistor, ramp ends held at the ramp mean
.subckt coupler_low_r ramp dac x vdd vss
Cseries ramp x {210f*cap_scale}
Rdc dac x {1.6k*res_scale}
Cw_x x vss {0.15f*cap_scale*pi_wire_scale}
.ends coupler_low_r
Vramp ramp 0 {vdd/2}
Xcouple0 ramp dac x0 vdd_dac 0 coupler_low_r
Xcouple1 ramp dac x1 vdd_dac 0 coupler_low_r
Xcouple2 ramp dac x2 vdd_dac 0 coupler_low_r
Xcouple3 ramp dac x3 vdd_dac 0 coupler_low_r
Cw_x0 x0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x1 x1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x2 x2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x3 x3 0 {0.15f*cap_scale*pi_wire_scale}

.options klu method=gear
.control
set num_threads=1
compose starts values 31 32 0 63 15 48
compose ends values 32 31 1 62 16 47
let window = 3.3333e-9
let worst = 0
let index = 0
while index < length(starts)
  let start_code = starts[index]
  let end_code = ends[index]

  * settled level of the new code
  alterparam first = $&end_code
  alterparam second = $&end_code
  reset
  op
  let final = v(x0)
  let step = 0.188*v(vdd_dac)/63
  set final_text = "$&final"
  set step_text = "$&step"
  destroy $curplot

  * step from the old code
  alterparam first = $&start_code
  reset
  tran 1p 6n 0 2p
  let error = abs(v(x0) - $final_text)/$step_text
  meas tran last_out when error=0.005 cross=last
  meas tran residual find error at=3.5333e-9
  let settle = last_out - 0.2e-9
  wrdata step$&index v(x0) v(dac) v(xdac.select) error
  echo "step $&start_code to $&end_code: settle_ns = $&settle residual_at_10_cycles = $&residual"
  if settle > worst
    let worst = settle
  end
  destroy $curplot
  let index = index + 1
end

* middle code with the top bit late, as from a register with skew
alterparam first = 32
alterparam second = 32
reset
op
let final = v(x0)
let step = 0.188*v(vdd_dac)/63
set final_text = "$&final"
set step_text = "$&step"
destroy $curplot
alterparam first = 31
alterparam skew = 20e-12
reset
tran 1p 6n 0 2p
let error = abs(v(x0) - $final_text)/$step_text
meas tran last_out when error=0.005 cross=last
meas tran residual find error at=3.5333e-9
let settle = last_out - 0.2e-9
echo "step 31 to 32, code5 20 ps late: settle_ns = $&settle residual_at_10_cycles = $&residual"
if settle > worst
  let worst = settle
end
echo "settle_worst_ns = $&worst"
echo DONE
.endc
.end
