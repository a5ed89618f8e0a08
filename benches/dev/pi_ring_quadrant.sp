pi_quadrant and pi_ring with bench pulses, start from reset and a quadrant step
.include header.spice
.include $ROOT/circuits/pi_quadrant.sp
.include $ROOT/circuits/pi_ring.sp

* run with --at band_code=N
.param per=333.333p edge=15p
.param b0={band_code - 2*floor(band_code/2)}
.param b1={floor(band_code/2)}

Vdd vdd 0 {vdd}
Ibias vdd ring_bias {20u*cap_scale*vdd/0.7}
Nbias ring_bias ring_bias 0 0 nmos_lvt l=20n nfin=2
Vband0 band0 0 {b0*vdd}
Vband1 band1 0 {b1*vdd}

Vi i_src 0 pulse(0 {vdd} 50p {edge} {edge} {per/2-edge} {per})
Vib ib_src 0 pulse({vdd} 0 50p {edge} {edge} {per/2-edge} {per})
Ri i_src clk_i 100
Rib ib_src clk_ib 100

* comparator pulses a quarter period apart, k on I, Q, Ib, Qb
Vp0 p0 0 pulse(0 {vdd} 120p 10p 10p 20p {per})
Vp1 p1 0 pulse(0 {vdd} {120p+per/4} 10p 10p 20p {per})
Vp2 p2 0 pulse(0 {vdd} {120p+per/2} 10p 10p 20p {per})
Vp3 p3 0 pulse(0 {vdd} {120p+3*per/4} 10p 10p 20p {per})
Rp0 p0 pulse0 100
Rp1 p1 pulse1 100
Rp2 p2 pulse2 100
Rp3 p3 pulse3 100

* reset and idle at first, quadrant 0 then 1 at 7 ns
Vrst rst_src 0 pwl(0 {vdd} 1n {vdd} 1.02n 0)
Vidle idle_src 0 pwl(0 {vdd} 2n {vdd} 2.02n 0)
Vquad0 quad0_src 0 pwl(0 0 7n 0 7.02n {vdd})
Vquad1 quad1_src 0 0
Rrst rst_src rst 200
Ridle idle_src idle 200
Rquad0 quad0_src quad0 200
Rquad1 quad1_src quad1 200

Xquadrant pulse0 pulse1 pulse2 pulse3 quad0 quad1 clk_i clk_ib idle rst ph0 ph90 ph180 ph270 inj0 inj1 inj2 inj3 polarity run vdd 0 pi_quadrant
Xring inj0 inj1 inj2 inj3 ring_bias band0 band1 run ph0 ph90 ph180 ph270 vdd 0 pi_ring
Cl0 ph0 0 {3f*cap_scale}
Cl90 ph90 0 {3f*cap_scale}
Cl180 ph180 0 {3f*cap_scale}
Cl270 ph270 0 {3f*cap_scale}

.ic v(xring.a1)={vdd} v(xring.b1)=0

.control
set wr_singlescale
tran 1p 10n 0 1p uic
let vh = v(vdd)[1]/2
wrdata quadrant.dat v(ph0) v(run) v(inj0) v(inj1) v(polarity) v(xquadrant.q0) v(xquadrant.sel0) v(xquadrant.late14)
meas tran run_rise when v(run)=$&vh rise=1
meas tran first_ph0 when v(ph0)=$&vh rise=1 td=2n
meas tran r0 when v(ph0)=$&vh rise=1 td=6.5n
meas tran r1 when v(ph0)=$&vh rise=1 td=9.5n
let phase_q0 = (r0 - 50p) - floor((r0 - 50p)/333.333p)*333.333p
let phase_q1 = (r1 - 50p) - floor((r1 - 50p)/333.333p)*333.333p
let quadrant_step = phase_q1 - phase_q0
print run_rise first_ph0 phase_q0 phase_q1 quadrant_step
meas tran idd avg i(vdd) from=5n to=6.5n
rusage
echo DONE
.endc
.end
