pi_ring free-running frequency at each band
.include header.spice
.include $ROOT/circuits/pi_ring.sp

* ring_bias as pi_bias makes it, scaled with the switched capacitor and the supply
Vdd vdd 0 {vdd}
Ibias vdd ring_bias {20u*cap_scale*vdd/0.7}
Nbias ring_bias ring_bias 0 0 nmos_lvt l=20n nfin=2

Vband0 band0 0 0
Vband1 band1 0 0
Vrun run 0 {vdd}

Xring 0 0 0 0 ring_bias band0 band1 run ph0 ph90 ph180 ph270 vdd 0 pi_ring
Cl0 ph0 0 3f
Cl90 ph90 0 3f
Cl180 ph180 0 3f
Cl270 ph270 0 3f

* kick the ring out of its metastable point
.ic v(xring.a1)=0 v(xring.b1)={vdd} v(xring.hold)=0 v(xring.holdb)={vdd}

.control
set wr_singlescale
foreach code 0 1 2 3
  if $code = 0
    alter vband0 dc = 0
    alter vband1 dc = 0
  end
  if $code = 1
    alter vband0 dc = 0.7
    alter vband1 dc = 0
  end
  if $code = 2
    alter vband0 dc = 0
    alter vband1 dc = 0.7
  end
  if $code = 3
    alter vband0 dc = 0.7
    alter vband1 dc = 0.7
  end
  tran 1p 5n uic
  meas tran tper trig v(ph0) val=0.35 rise=3 targ v(ph0) val=0.35 rise=11
  meas tran t0 when v(ph0)=0.35 rise=8
  meas tran t90 when v(ph90)=0.35 rise=8
  meas tran t180 when v(ph180)=0.35 rise=8
  meas tran thi when v(ph0)=0.35 fall=8
  meas tran idd avg i(vdd) from=3n to=6n
  let freq = 8/tper
  let q90 = (t90 - t0)/tper*8*360
  let duty = (thi - t0)/tper*8
  echo band $code freq_ghz = $&freq
  print freq q90 duty idd
end
echo DONE
.endc
.end
