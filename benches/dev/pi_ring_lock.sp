pi_ring lock to quadrature pulses over the lock range
.include header.spice
.include $ROOT/circuits/pi_ring.sp

* run with --at band_code=N, the band whose free-running speed is nearest 3 GHz at the corner
.param fin=3g
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}

Vdd vdd 0 {vdd}
Ibias vdd ring_bias {20u*cap_scale*vdd/0.7}
Nbias ring_bias ring_bias 0 0 nmos_lvt l=20n nfin=2
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}
* released by the third ph0-path pulse, as after a reset
Vrun runs 0 pwl(0 0 {1.7/fin} 0 {1.7/fin+15p} {vdd})
Rrun runs run 1k

* 30 ps pulses a quarter period apart
Vp0 p0 0 pulse(0 {vdd} {0.2/fin} 10p 10p 20p {1/fin})
Vp1 p1 0 pulse(0 {vdd} {0.45/fin} 10p 10p 20p {1/fin})
Vp2 p2 0 pulse(0 {vdd} {0.7/fin} 10p 10p 20p {1/fin})
Vp3 p3 0 pulse(0 {vdd} {0.95/fin} 10p 10p 20p {1/fin})
Rp0 p0 inj0 100
Rp1 p1 inj1 100
Rp2 p2 inj2 100
Rp3 p3 inj3 100

Xring inj0 inj1 inj2 inj3 ring_bias band0 band1 run ph0 ph90 ph180 ph270 vdd 0 pi_ring
Cl0 ph0 0 3f
Cl90 ph90 0 3f
Cl180 ph180 0 3f
Cl270 ph270 0 3f

.ic v(xring.a1)={vdd} v(xring.b1)=0 v(xring.hold)={vdd} v(xring.holdb)=0

.control
foreach f 2.4e9 3.0e9 3.6e9
  alterparam fin = $f
  reset
  tran 1p 8n uic
  let per = 1/$f
  meas tran tp trig v(ph0) val=0.35 td=5n rise=1 targ v(ph0) val=0.35 td=5n rise=7
  meas tran ti1 when v(inj0)=0.35 rise=1 td=6n
  meas tran to1 when v(ph0)=0.35 rise=1 td=ti1
  meas tran ti2 when v(inj0)=0.35 rise=1 td=7.3n
  meas tran to2 when v(ph0)=0.35 rise=1 td=ti2
  meas tran t90 when v(ph90)=0.35 rise=1 td=ti2
  meas tran t180 when v(ph180)=0.35 rise=1 td=ti2
  meas tran tfall when v(ph0)=0.35 fall=1 td=to2
  let period_error = tp/6 - per
  let delay1 = to1 - ti1
  let delay2 = to2 - ti2
  let quad_error = t90 - to2 - per/4
  let duty = (tfall - to2)/per
  echo fin = $f
  print period_error delay1 delay2 quad_error duty
end
echo DONE
.endc
.end
