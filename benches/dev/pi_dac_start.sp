dac start with uic, only dac, x and the ramp ends set
.include header.spice
.include $ROOT/circuits/pi_dac.sp
.include $ROOT/circuits/pi_coupler.sp

.param code=32

* supply and codes through 100 ohm
Vdac vdd_dac 0 {vdd}
Vcode0 code0_src 0 {vdd*(floor(code/1)-2*floor(code/2))}
Vcode1 code1_src 0 {vdd*(floor(code/2)-2*floor(code/4))}
Vcode2 code2_src 0 {vdd*(floor(code/4)-2*floor(code/8))}
Vcode3 code3_src 0 {vdd*(floor(code/8)-2*floor(code/16))}
Vcode4 code4_src 0 {vdd*(floor(code/16)-2*floor(code/32))}
Vcode5 code5_src 0 {vdd*(floor(code/32)-2*floor(code/64))}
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

* only the nodes that the interpolator decks set
.ic v(ramp)={vdd/2} v(dac)={vdd/2+(code-31.5)*0.188*vdd/63} v(x0)={vdd/2+(code-31.5)*0.188*vdd/63} v(x1)={vdd/2+(code-31.5)*0.188*vdd/63} v(x2)={vdd/2+(code-31.5)*0.188*vdd/63} v(x3)={vdd/2+(code-31.5)*0.188*vdd/63}
.options klu method=gear
.control
set num_threads=1
op
let final = v(x0)
set final_text = "$&final"
let step = 0.188*v(vdd_dac)/63
set step_text = "$&step"
destroy $curplot
tran 1p 8n 0 2p uic
let error = abs(v(x0) - $final_text)/$step_text
meas tran last_out when error=0.005 cross=last
meas tran peak max error
echo "start_peak_steps = $&peak"
echo "start_settle_ns = $&last_out"
echo DONE
.endc
.end
