pi_ring lock to 3 GHz pulses with the ring's free-running speed moved by a reference threshold shift
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ring.sp

* run with --at band_code=N,ramp_start=V,shift=V,stop=T: the band, the ramp bias loop's settled
* level, the delvtrand written on the reference diode, which moves every ring on ring_bias as
* mismatch does, and the run's length (9 ns; 15 ns where lock is still settling at 8 ns)
.param per=333.333p edge=15p
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}
.csparam diode_shift={shift}
.csparam stop={stop}

Vdd vdd 0 {vdd}
Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {per/2-edge} {per})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {per/2-edge} {per})
Ri i_src clk_i 100
Rib ib_src clk_ib 100
Xbias clk_i clk_ib 0 ramp_bias ring_bias vdd 0 pi_bias
Cramp_bias ramp_bias 0 {1f*cap_scale}
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
Vhi hi 0 {vdd}

* free-running ring, its speed against the pulses is the offset
Xfree 0 0 0 0 0 hi 0 ring_bias band0 band1 hi f0 f90 f180 f270 f315 vdd 0 pi_ring
Cf0 f0 0 {3f*cap_scale}
Cf90 f90 0 {3f*cap_scale}
Cf180 f180 0 {3f*cap_scale}
Cf270 f270 0 {3f*cap_scale}

* injected ring, released by the third ph0-path pulse as after a reset
Vrun runs 0 pwl(0 0 {1.7*per} 0 {1.7*per+15p} {vdd})
Rrun runs run 1k
Vp0 p0 0 pulse(0 {vdd} {0.2*per} 10p 10p 20p {per})
Vp0b p0b 0 pulse({vdd} 0 {0.2*per} 10p 10p 20p {per})
Vp1 p1 0 pulse(0 {vdd} {0.45*per} 10p 10p 20p {per})
Vp2 p2 0 pulse(0 {vdd} {0.7*per} 10p 10p 20p {per})
Vp3 p3 0 pulse(0 {vdd} {0.95*per} 10p 10p 20p {per})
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
.ic v(xfree.a1)=0 v(xfree.b1)={vdd} v(xfree.hold)=0 v(xfree.holdb)={vdd}

.control
alter @n.xbias.nring_diode[delvtrand]=$&diode_shift
let span_start = stop - 4n
let early = stop - 5n
let mid = stop - 3n
let late = stop - 1n
tran 1p $&stop 0 2p uic
let vh = v(vdd)[1]/2
meas tran free_span trig v(f0) val=$&vh td=$&span_start rise=1 targ v(f0) val=$&vh td=$&span_start rise=7
meas tran inj_span trig v(inj0) val=$&vh td=$&span_start rise=1 targ v(inj0) val=$&vh td=$&span_start rise=7
meas tran ring_span trig v(ph0) val=$&vh td=$&span_start rise=1 targ v(ph0) val=$&vh td=$&span_start rise=7
let period = inj_span/6
let free_ghz = 6/free_span/1e9
let offset_percent = 100*(inj_span/free_span - 1)
let period_error = ring_span/6 - period

* ph0 after inj0 at three instants 2 ns apart, which a locked ring holds
meas tran ti_early when v(inj0)=$&vh rise=1 td=$&early
meas tran to_early when v(ph0)=$&vh rise=1 td=ti_early
meas tran ti_mid when v(inj0)=$&vh rise=1 td=$&mid
meas tran to_mid when v(ph0)=$&vh rise=1 td=ti_mid
meas tran ti_late when v(inj0)=$&vh rise=1 td=$&late
meas tran to_late when v(ph0)=$&vh rise=1 td=ti_late
meas tran tfall when v(ph0)=$&vh fall=1 td=to_late
let delay_early = to_early - ti_early
let delay_mid = to_mid - ti_mid
let delay_late = to_late - ti_late
let delay_drift = delay_late - delay_early
let duty = (tfall - to_late)/period
meas tran ring_bias_mean avg v(ring_bias) from=$&span_start to=$&stop
print diode_shift free_ghz offset_percent period_error delay_early delay_mid delay_late delay_drift duty ring_bias_mean
rusage totcputime
echo DONE
.endc
.end
