dac levels, offset and output resistance over the 64 codes
.include header.spice
.include $ROOT/circuits/pi_dac.sp
.include $ROOT/circuits/pi_coupler.sp

* supply and codes through 100 ohm
Vdac vdd_dac 0 {vdd}
Vcode0 code0_src 0 0
Vcode1 code1_src 0 0
Vcode2 code2_src 0 0
Vcode3 code3_src 0 0
Vcode4 code4_src 0 0
Vcode5 code5_src 0 0
Rcode0 code0_src code0 100
Rcode1 code1_src code1 100
Rcode2 code2_src code2 100
Rcode3 code3_src code3 100
Rcode4 code4_src code4 100
Rcode5 code5_src code5 100

Xdac code0 code1 code2 code3 code4 code5 dac vdd_dac 0 pi_dac
Cw_dac dac 0 {0.15f*cap_scale*pi_wire_scale}

* couplers with their ramp ends held at the ramp mean
Vramp ramp 0 {vdd/2}
Xcouple0 ramp dac x0 vdd_dac 0 pi_coupler
Xcouple1 ramp dac x1 vdd_dac 0 pi_coupler
Xcouple2 ramp dac x2 vdd_dac 0 pi_coupler
Xcouple3 ramp dac x3 vdd_dac 0 pi_coupler
Cw_x0 x0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x1 x1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x2 x2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x3 x3 0 {0.15f*cap_scale*pi_wire_scale}

* test current for the output impedance
Iprobe 0 dac dc 0 ac 1

.options klu
.control
set num_threads=1
op
set results = $curplot
let supply = v(vdd_dac)
let step = 0.188*supply/63
let level = vector(64)
let offset = vector(64)
let current = vector(64)
let code = 0
while code < 64
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply*(floor(code/16) - 2*floor(code/32))
  let bit5 = supply*(floor(code/32) - 2*floor(code/64))
  alter vcode0 = $&bit0
  alter vcode1 = $&bit1
  alter vcode2 = $&bit2
  alter vcode3 = $&bit3
  alter vcode4 = $&bit4
  alter vcode5 = $&bit5
  op
  let xval = v(x0)
  let ival = -i(vdac)
  set xtext = "$&xval"
  set itext = "$&ival"
  set point = $curplot
  setplot $results
  destroy $point
  let level[code] = $xtext
  let offset[code] = $xtext - (supply/2 + (code - 31.5)*step)
  let current[code] = $itext
  let code = code + 1
end
let dnl = (level[1,63] - level[0,62])/step - 1
let offset_mv = offset*1000
let current_ua = current*1e6
print level offset_mv current_ua > levels.txt
let dnl_min = vecmin(dnl)
let dnl_max = vecmax(dnl)
let offset_min = vecmin(offset_mv)
let offset_max = vecmax(offset_mv)
let span_ratio = (level[63] - level[0])/(63*step)
let current_min = vecmin(current_ua)
let current_max = vecmax(current_ua)
let step_mv = step*1000
echo "step_mv = $&step_mv"
echo "dnl_min = $&dnl_min"
echo "dnl_max = $&dnl_max"
echo "offset_min_mv = $&offset_min"
echo "offset_max_mv = $&offset_max"
echo "span_ratio = $&span_ratio"
echo "supply_current_min_ua = $&current_min"
echo "supply_current_max_ua = $&current_max"

* output impedance with the couplers attached
compose probes values 0 32 63
let index = 0
while index < 3
  let code = probes[index]
  let bit0 = supply*(code - 2*floor(code/2))
  let bit1 = supply*(floor(code/2) - 2*floor(code/4))
  let bit2 = supply*(floor(code/4) - 2*floor(code/8))
  let bit3 = supply*(floor(code/8) - 2*floor(code/16))
  let bit4 = supply*(floor(code/16) - 2*floor(code/32))
  let bit5 = supply*(floor(code/32) - 2*floor(code/64))
  alter vcode0 = $&bit0
  alter vcode1 = $&bit1
  alter vcode2 = $&bit2
  alter vcode3 = $&bit3
  alter vcode4 = $&bit4
  alter vcode5 = $&bit5
  set code_text = "$&code"
  ac lin 1 1e6 1e6
  let low = mag(v(dac))
  set low_text = "$&low"
  destroy $curplot
  setplot $results
  ac lin 1 350e6 350e6
  let high = mag(v(dac))
  echo "code $code_text: output_ohm_1mhz = $low_text output_ohm_350mhz = $&high"
  destroy $curplot
  setplot $results
  let index = index + 1
end
echo DONE
.endc
.end
