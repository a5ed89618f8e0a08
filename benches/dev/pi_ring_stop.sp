pi_ring stop and restart at 3 GHz
.include header.spice
.include $ROOT/circuits/pi_ring.sp

* run with --at band_code=N as for pi_ring_lock.sp
.param fin=3g
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}

Vdd vdd 0 {vdd}
Ibias vdd ring_bias {20u*cap_scale*vdd/0.7}
Nbias ring_bias ring_bias 0 0 nmos_lvt l=20n nfin=2
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}

Vp0 p0 0 pulse(0 {vdd} {0.2/fin} 10p 10p 20p {1/fin})
Vp1 p1 0 pulse(0 {vdd} {0.45/fin} 10p 10p 20p {1/fin})
Vp2 p2 0 pulse(0 {vdd} {0.7/fin} 10p 10p 20p {1/fin})
Vp3 p3 0 pulse(0 {vdd} {0.95/fin} 10p 10p 20p {1/fin})
Rp0 p0 inj0 100
Rp1 p1 inj1 100
Rp2 p2 inj2 100
Rp3 p3 inj3 100

* start stopped, release, stop again at 6 ns, release at 9 ns; run moves between ph0-path pulses
Vrun runs 0 pwl(0 0 {1.7/fin} 0 {1.7/fin+15p} {vdd} {18.7/fin} {vdd} {18.7/fin+15p} 0 {27.7/fin} 0 {27.7/fin+15p} {vdd})
Rrun runs run 1k

Xring inj0 inj1 inj2 inj3 ring_bias band0 band1 run ph0 ph90 ph180 ph270 vdd 0 pi_ring
Cl0 ph0 0 3f
Cl90 ph90 0 3f
Cl180 ph180 0 3f
Cl270 ph270 0 3f

* power up in a ring state that is neither stopped nor locked
.ic v(xring.a1)={vdd} v(xring.b1)=0 v(xring.hold)={vdd} v(xring.holdb)=0

.control
tran 1p 12n uic
let per = 1/3g
meas tran ti1 when v(inj0)=0.35 rise=1 td=5.2n
meas tran to1 when v(ph0)=0.35 rise=1 td=ti1
meas tran ph0_stopped avg v(ph0) from=7n to=9n
meas tran ph180_stopped avg v(ph180) from=7n to=9n
meas tran ph0_stopped_max max v(ph0) from=6.5n to=9n
meas tran ph180_stopped_min min v(ph180) from=6.5n to=9n
meas tran tr when v(inj0)=0.35 rise=1 td=9.25n
meas tran tf when v(ph0)=0.35 rise=1 td=tr
meas tran ti2 when v(inj0)=0.35 rise=1 td=11.2n
meas tran to2 when v(ph0)=0.35 rise=1 td=ti2
let delay_before = to1 - ti1
let delay_first = tf - tr
let delay_after = to2 - ti2
print delay_before delay_first delay_after ph0_stopped ph180_stopped ph0_stopped_max ph180_stopped_min
echo DONE
.endc
.end
