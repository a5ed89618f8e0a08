pi_bias feed current against the ramp source's, per unit of 32 source fins
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ramp.sp
.include $ROOT/circuits/pi_coupler.sp

.param period=333.333p edge=15p

Vbias vdd_bias 0 {vdd}
Vramp vdd_ramp 0 {vdd}
Vdac vdd_dac 0 {vdd}

* quadrature clocks through 50 ohm
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {period/2-edge} {period})
Vq q_src 0 pulse(0 {vdd} {50p+period/4} {edge} {edge} {period/2-edge} {period})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {period/2-edge} {period})
Vqb qb_src 0 pulse({vdd} 0 {50p+period/4} {edge} {edge} {period/2-edge} {period})
Ri i_src clk_i 50
Rq q_src clk_q 50
Rib ib_src clk_ib 50
Rqb qb_src clk_qb 50

* running, dac at mid-scale
Vidle idle_src 0 0
Ridle idle_src idle 1k
Vdac_level dac_src 0 {vdd/2}
Rdac dac_src dac 100

* the interpolator's front end without its comparators
Xbias clk_i clk_ib idle ramp_bias ring_bias vdd_bias 0 pi_bias
Xramp_i clk_i clk_ib clk_q clk_qb ramp_bias idle ramp0 ramp2 vdd_ramp 0 pi_ramp
Xramp_q clk_q clk_qb clk_ib clk_i ramp_bias idle ramp1 ramp3 vdd_ramp 0 pi_ramp
Xcouple0 ramp0 dac x0 vdd_dac 0 pi_coupler
Xcouple1 ramp1 dac x1 vdd_dac 0 pi_coupler
Xcouple2 ramp2 dac x2 vdd_dac 0 pi_coupler
Xcouple3 ramp3 dac x3 vdd_dac 0 pi_coupler

* comparator input and wire load
Cin0 x0 0 {1f*cap_scale}
Cin1 x1 0 {1f*cap_scale}
Cin2 x2 0 {1f*cap_scale}
Cin3 x3 0 {1f*cap_scale}
Cw_ramp_bias ramp_bias 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ring_bias ring_bias 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp0 ramp0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp1 ramp1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp2 ramp2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_ramp3 ramp3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x0 x0 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x1 x1 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x2 x2 0 {0.15f*cap_scale*pi_wire_scale}
Cw_x3 x3 0 {0.15f*cap_scale*pi_wire_scale}
Cw_dac dac 0 {0.15f*cap_scale*pi_wire_scale}
Cw_idle idle 0 {0.15f*cap_scale*pi_wire_scale}

* start near the loops' levels, as the pi bench's front-end replica does
.ic v(vdd_bias)={vdd} v(vdd_ramp)={vdd} v(vdd_dac)={vdd} v(ib_src)={vdd} v(qb_src)={vdd} v(clk_ib)={vdd} v(clk_qb)={vdd}
.ic v(dac_src)={vdd/2} v(dac)={vdd/2} v(x0)={vdd/2} v(x1)={vdd/2} v(x2)={vdd/2} v(x3)={vdd/2}
.ic v(ramp0)={vdd/2} v(ramp1)={vdd/2} v(ramp2)={vdd/2} v(ramp3)={vdd/2}
.ic v(ramp_bias)={0.62*vdd} v(ring_bias)={0.57*vdd} v(xbias.va)={vdd/2} v(xbias.vref)={vdd/2}
.ic v(xramp_i.cm)={0.47*vdd} v(xramp_i.cm_c)={0.47*vdd} v(xramp_q.cm)={0.47*vdd} v(xramp_q.cm_c)={0.47*vdd}

* sparse rather than klu, which stops this deck at its first step with an out-of-memory error
.options method=gear
.control
set num_threads=1
save v(ramp_bias) v(xbias.va) v(xbias.vref) v(ramp0) v(ramp2) v(xbias.feed_sw) v(xramp_i.src) v(xbias.ring_sw) v(ring_bias)
save @n.xbias.nfeed_bottom[ids] @n.xbias.nring_bottom[ids] @n.xramp_i.nsrc_bottom[ids] @n.xramp_q.nsrc_bottom[ids]
tran 1p 40n 0 2p uic

* units of 32 source fins, from the devices themselves
let feed_units = @n.xbias.nfeed_top[nfin]*@n.xbias.nfeed_top[nf]/32
let ring_units = @n.xbias.nring_top[nfin]*@n.xbias.nring_top[nf]/32
let ramp_units = @n.xramp_i.nsrc_top[nfin]*@n.xramp_i.nsrc_top[nf]/32

* pmos drain currents are negative
let feed = -@n.xbias.nfeed_bottom[ids]
let ring = -@n.xbias.nring_bottom[ids]
let ramp_i = -@n.xramp_i.nsrc_bottom[ids]
let ramp_q = -@n.xramp_q.nsrc_bottom[ids]

* means over the last 20 cycles, and the 20 before them for the settling check
let last_from = 40e-9 - 20*333.333e-12
let early_from = last_from - 20*333.333e-12
meas tran feed_mean avg feed from=$&last_from to=40n
meas tran ring_mean avg ring from=$&last_from to=40n
meas tran ramp_i_mean avg ramp_i from=$&last_from to=40n
meas tran ramp_q_mean avg ramp_q from=$&last_from to=40n
meas tran feed_early avg feed from=$&early_from to=$&last_from
meas tran ramp_i_early avg ramp_i from=$&early_from to=$&last_from
meas tran ramp_bias_level avg v(ramp_bias) from=$&last_from to=40n
meas tran va_level avg v(xbias.va) from=$&last_from to=40n
meas tran vref_level avg v(xbias.vref) from=$&last_from to=40n
meas tran ramp_mean avg v(ramp0) from=$&last_from to=40n
meas tran feed_sw_level avg v(xbias.feed_sw) from=$&last_from to=40n
meas tran src_level avg v(xramp_i.src) from=$&last_from to=40n
meas tran ring_sw_level avg v(xbias.ring_sw) from=$&last_from to=40n
meas tran ring_bias_level avg v(ring_bias) from=$&last_from to=40n

if feed_mean le 0 or ramp_i_mean le 0 or ramp_q_mean le 0 or ring_mean le 0
  echo "Error: a source current is not positive"
end

let ramp_unit = (ramp_i_mean + ramp_q_mean)/2/ramp_units
let feed_unit = feed_mean/feed_units
let ring_unit = ring_mean/ring_units
let feed_difference = (feed_unit/ramp_unit - 1)*100
let ring_difference = (ring_unit/ramp_unit - 1)*100
let early_difference = (feed_early*ramp_units/(ramp_i_early*feed_units) - 1)*100
let late_difference = (feed_mean*ramp_units/(ramp_i_mean*feed_units) - 1)*100
let drift = abs(late_difference - early_difference)

* the ratio moves far less than either current while ramp_bias settles
if drift gt 0.05
  echo "Error: feed against ramp moved $&drift % between the last two 20-cycle windows"
end

let ramp_unit_ua = ramp_unit*1e6
let feed_unit_ua = feed_unit*1e6
let ring_unit_ua = ring_unit*1e6
let ramp_i_ua = ramp_i_mean*1e6
let ramp_q_ua = ramp_q_mean*1e6
let feed_ua = feed_mean*1e6
let ring_ua = ring_mean*1e6
let va_offset_mv = (va_level - vref_level)*1e3
let feed_switch_mv = (feed_sw_level - va_level)*1e3
let ramp_switch_mv = (src_level - ramp_mean)*1e3
let ring_switch_mv = (ring_sw_level - ring_bias_level)*1e3
echo "ramp_units = $&ramp_units"
echo "feed_units = $&feed_units"
echo "ramp_i_ua = $&ramp_i_ua"
echo "ramp_q_ua = $&ramp_q_ua"
echo "feed_ua = $&feed_ua"
echo "ring_ua = $&ring_ua"
echo "ramp_unit_ua = $&ramp_unit_ua"
echo "feed_unit_ua = $&feed_unit_ua"
echo "ring_unit_ua = $&ring_unit_ua"
echo "feed_difference_percent = $&feed_difference"
echo "ring_difference_percent = $&ring_difference"
echo "ratio_drift_percent = $&drift"
echo "ramp_bias = $&ramp_bias_level"
echo "va_minus_vref_mv = $&va_offset_mv"
echo "ramp_mean = $&ramp_mean"
echo "ramp_switch_mv = $&ramp_switch_mv"
echo "feed_switch_mv = $&feed_switch_mv"
echo "ring_switch_mv = $&ring_switch_mv"
rusage totcputime
echo DONE
.endc
.end
