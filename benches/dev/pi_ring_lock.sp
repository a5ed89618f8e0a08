pi_ring lock to quadrature pulses over the lock range
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ring.sp

* run with --at band_code=N,ramp_start=V,fin=F: the band nearest 3 GHz, the ramp bias
* loop's settled level and the pulse frequency; the bias runs from 3 GHz clocks throughout
.param per=333.333p edge=15p
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}

Vdd vdd 0 {vdd}
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {per/2-edge} {per})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {per/2-edge} {per})
Ri i_src clk_i 100
Rib ib_src clk_ib 100
Xbias clk_i clk_ib 0 ramp_bias ring_bias vdd 0 pi_bias
Cramp_bias ramp_bias 0 {1f*cap_scale}
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}

* released by the third ph0-path pulse, as after a reset
Vrun runs 0 pwl(0 0 {1.7/fin} 0 {1.7/fin+15p} {vdd})
Rrun runs run 1k

* 30 ps pulses a quarter period apart through 100 ohm
Vp0 p0 0 pulse(0 {vdd} {0.2/fin} 10p 10p 20p {1/fin})
Vp0b p0b 0 pulse({vdd} 0 {0.2/fin} 10p 10p 20p {1/fin})
Vp1 p1 0 pulse(0 {vdd} {0.45/fin} 10p 10p 20p {1/fin})
Vp2 p2 0 pulse(0 {vdd} {0.7/fin} 10p 10p 20p {1/fin})
Vp3 p3 0 pulse(0 {vdd} {0.95/fin} 10p 10p 20p {1/fin})
Rp0 p0 inj0 100
Rp0r p0 raw0 100
Rp0b p0b raw0b 100
Rp1 p1 inj1 100
Rp2 p2 inj2 100
Rp3 p3 inj3 100

Xring inj0 inj1 inj2 inj3 raw0 raw0b 0 ring_bias band0 band1 run ph0 ph90 ph180 ph270 ph315 vdd 0 pi_ring
Cl0 ph0 0 {3f*cap_scale}
Cl90 ph90 0 {3f*cap_scale}
Cl180 ph180 0 {3f*cap_scale}
Cl270 ph270 0 {3f*cap_scale}

.options method=gear klu
.ic v(vdd)={vdd} v(clk_ib)={vdd} v(ib_src)={vdd} v(p0b)={vdd} v(raw0b)={vdd} v(ramp_bias)={ramp_start} v(ring_bias)=0.41 v(xbias.va)={vdd/2} v(xbias.vref)={vdd/2}
.ic v(xring.a1)=0 v(xring.b1)={vdd} v(xring.hold)={vdd} v(xring.holdb)=0

.control
tran 1p 7n 0 2p uic
let vh = v(vdd)[1]/2
meas tran tp trig v(ph0) val=$&vh td=4n rise=1 targ v(ph0) val=$&vh td=4n rise=7
meas tran tin trig v(inj0) val=$&vh td=4n rise=1 targ v(inj0) val=$&vh td=4n rise=7
let period = tin/6
meas tran ti when v(inj0)=$&vh rise=1 td=6n
meas tran to when v(ph0)=$&vh rise=1 td=ti
meas tran t90 when v(ph90)=$&vh rise=1 td=to
meas tran tfall when v(ph0)=$&vh fall=1 td=to
let period_error = tp/6 - period
let delay = to - ti
let quad_error = t90 - to - period/4
let duty = (tfall - to)/period
print period_error delay quad_error duty
rusage
echo DONE
.endc
.end
