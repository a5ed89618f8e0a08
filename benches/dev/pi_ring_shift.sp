pi_ring free-running speed with a threshold shift on one group of the devices that set its current
.include header.spice
.include $ROOT/circuits/pi_latch.sp
.include $ROOT/circuits/pi_bias.sp
.include $ROOT/circuits/pi_ring.sp

* run with --at band_code=N,ramp_start=V,group=G,shift=V,stop=T: the band, the ramp bias loop's
* settled level, the device group below, the delvtrand written on each of its devices and the run's
* length, long enough for the bias loop to settle again after a shift inside pi_bias
.param per=333.333p edge=15p
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}
.csparam group={group}
.csparam shift={shift}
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

Xring 0 0 0 0 0 hi 0 ring_bias band0 band1 hi ph0 ph90 ph180 ph270 ph315 vdd 0 pi_ring
Cl0 ph0 0 {3f*cap_scale}
Cl90 ph90 0 {3f*cap_scale}
Cl180 ph180 0 {3f*cap_scale}
Cl270 ph270 0 {3f*cap_scale}

.options method=gear klu
.ic v(vdd)={vdd} v(clk_ib)={vdd} v(ib_src)={vdd} v(ramp_bias)={ramp_start} v(ring_bias)=0.41 v(xbias.va)={vdd/2} v(xbias.vref)={vdd/2}
.ic v(xring.a1)=0 v(xring.b1)={vdd} v(xring.hold)=0 v(xring.holdb)={vdd}

.control
* groups: 1 reference diode, 2 ring reference source, 3 feed source, 4 and 5 the error amplifier's
* input and mirror load, 6 to 8 the band legs, 9 to 11 the ring's mirror, 12 and 13 the starving
* devices of the main inverters, 14 the cross pair's starving devices, 15 the main inverters' own
* devices, 16 the always-on leg switch, 0 none
if group < 0 | group > 16
  echo Error: no device group $&group
  quit 1
end
if group = 1
  alter @n.xbias.nring_diode[delvtrand]=$&shift
end
if group = 2
  alter @n.xbias.nring_top[delvtrand]=$&shift
end
if group = 3
  alter @n.xbias.nfeed_top[delvtrand]=$&shift
end
if group = 4
  alter @n.xbias.npair_a[delvtrand]=$&shift
end
if group = 5
  alter @n.xbias.nload_diode[delvtrand]=$&shift
end
if group = 6
  alter @n.xring.nleg0[delvtrand]=$&shift
end
if group = 7
  alter @n.xring.nleg1[delvtrand]=$&shift
end
if group = 8
  alter @n.xring.nleg2[delvtrand]=$&shift
end
if group = 9
  alter @n.xring.npd[delvtrand]=$&shift
end
if group = 10
  alter @n.xring.npm[delvtrand]=$&shift
end
if group = 11
  alter @n.xring.nnd[delvtrand]=$&shift
end
if group = 12
  alter @n.xring.n.xs1.xmain_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs1.xmain_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_b.nsp[delvtrand]=$&shift
end
if group = 13
  alter @n.xring.n.xs1.xmain_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs1.xmain_b.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_b.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_b.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_b.nsn[delvtrand]=$&shift
end
if group = 14
  alter @n.xring.n.xs1.xcross_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs1.xcross_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs1.xcross_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs1.xcross_b.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs2.xcross_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs2.xcross_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs2.xcross_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs2.xcross_b.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs3.xcross_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs3.xcross_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs3.xcross_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs3.xcross_b.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs4.xcross_a.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs4.xcross_a.nsn[delvtrand]=$&shift
  alter @n.xring.n.xs4.xcross_b.nsp[delvtrand]=$&shift
  alter @n.xring.n.xs4.xcross_b.nsn[delvtrand]=$&shift
end
if group = 15
  alter @n.xring.n.xs1.xmain_a.nip[delvtrand]=$&shift
  alter @n.xring.n.xs1.xmain_a.nin[delvtrand]=$&shift
  alter @n.xring.n.xs1.xmain_b.nip[delvtrand]=$&shift
  alter @n.xring.n.xs1.xmain_b.nin[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_a.nip[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_a.nin[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_b.nip[delvtrand]=$&shift
  alter @n.xring.n.xs2.xmain_b.nin[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_a.nip[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_a.nin[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_b.nip[delvtrand]=$&shift
  alter @n.xring.n.xs3.xmain_b.nin[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_a.nip[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_a.nin[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_b.nip[delvtrand]=$&shift
  alter @n.xring.n.xs4.xmain_b.nin[delvtrand]=$&shift
end
if group = 16
  alter @n.xring.nsw0[delvtrand]=$&shift
end
let start = stop - 3n
tran 1p $&stop 0 2p uic
let vh = v(vdd)[1]/2
meas tran span trig v(ph0) val=$&vh td=$&start rise=1 targ v(ph0) val=$&vh td=$&start rise=7
meas tran ring_bias_mean avg v(ring_bias) from=$&start to=$&stop
meas tran ramp_bias_mean avg v(ramp_bias) from=$&start to=$&stop
meas tran va_mean avg v(xbias.va) from=$&start to=$&stop
let free_ghz = 6/span/1e9
print group shift free_ghz ring_bias_mean ramp_bias_mean va_mean
rusage totcputime
echo DONE
.endc
.end
