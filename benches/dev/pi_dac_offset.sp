dac buffer input offset under threshold mismatch
.include header.spice
.include $ROOT/circuits/pi_dac.sp
.include $ROOT/circuits/pi_coupler.sp

.param code=32
.param bit0={vdd*(code-2*floor(code/2))} bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*(floor(code/4)-2*floor(code/8))} bit3={vdd*(floor(code/8)-2*floor(code/16))}
.param bit4={vdd*(floor(code/16)-2*floor(code/32))} bit5={vdd*(floor(code/32)-2*floor(code/64))}

Vdac vdd_dac 0 {vdd}
Vcode0 code0 0 {bit0}
Vcode1 code1 0 {bit1}
Vcode2 code2 0 {bit2}
Vcode3 code3 0 {bit3}
Vcode4 code4 0 {bit4}
Vcode5 code5 0 {bit5}

Xdac code0 code1 code2 code3 code4 code5 dac vdd_dac 0 pi_dac
Cw_dac dac 0 {0.15f*cap_scale*pi_wire_scale}

* couplers with their ramp ends held at the ramp mean
Vramp ramp 0 {vdd/2}
Xcouple0 ramp dac x0 vdd_dac 0 pi_coupler
Xcouple1 ramp dac x1 vdd_dac 0 pi_coupler
Xcouple2 ramp dac x2 vdd_dac 0 pi_coupler
Xcouple3 ramp dac x3 vdd_dac 0 pi_coupler

.options klu
.control
set num_threads=1
set devices = ( nbias ntail nin_fb0 nin_fb1 nin_sel0 nin_sel1 nload_diode0 nload_diode1 nload_diode2 nload_diode3 nload0 nload1 nload2 nload3 nout nsink )

* offset of the buffer alone, against the selected tap
op
let base = v(dac) - v(xdac.select)
set base_text = "$&base"
destroy $curplot

* one device at a time, shifted by its own sigma of 15 mV/sqrt(nfin*nf)
* The draws, in sigmas of each device, are fixed values for the check of the sum below.
compose draws values 1.2 (-0.4) 1.0 (-0.7) (-1.1) 0.9 0.5 (-0.3) 0.8 (-1.4) 0.6 0.2 (-0.9) 1.3 (-0.5) 0.7
let total = 0
let predicted = 0
let index = 0
foreach device $devices
  set fin_count = "@n.xdac.{$device}[nfin]"
  set finger_count = "@n.xdac.{$device}[nf]"
  let fins = $fin_count * $finger_count
  let sigma = 0.015/sqrt(fins)
  alter n.xdac.$device delvtrand = $&sigma
  op
  let shift = v(dac) - v(xdac.select) - $base_text
  let shift_mv = shift*1000
  let sigma_mv = sigma*1000
  echo "$device fins $&fins sigma_vt_mv $&sigma_mv offset_mv $&shift_mv"
  let total = total + shift_mv*shift_mv
  let predicted = predicted + shift_mv*draws[index]
  destroy $curplot
  alter n.xdac.$device delvtrand = 0
  let index = index + 1
end
let draw_count = length(draws)
if index ne draw_count
  echo "Error: $&index devices for $&draw_count draws"
end
let offset_sigma_mv = sqrt(total)
let base_mv = $base_text*1000
echo "systematic_offset_mv = $&base_mv"
echo "offset_sigma_mv = $&offset_sigma_mv"

* every device shifted at once, against the sum of the single shifts
let index = 0
foreach device $devices
  set fin_count = "@n.xdac.{$device}[nfin]"
  set finger_count = "@n.xdac.{$device}[nf]"
  let shift = draws[index]*0.015/sqrt($fin_count * $finger_count)
  alter n.xdac.$device delvtrand = $&shift
  let index = index + 1
end
op
let drawn_mv = (v(dac) - v(xdac.select))*1000 - base_mv
echo "drawn_offset_mv = $&drawn_mv"
echo "predicted_offset_mv = $&predicted"
echo DONE
.endc
.end
