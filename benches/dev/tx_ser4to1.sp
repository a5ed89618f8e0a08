tx_ser4to1: 4:1 stage timing with static streams, crossings against the ring phases
.include header.spice
.include $ROOT/circuits/ser4to1.sp

.param period=333.333p edge=15p start=300p

vdd vdd 0 pwl(0 0 100p {vdd})

* ring phases through 100 ohm
vph0 ph0_src 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
vph90 ph90_src 0 pulse(0 {vdd} {start+period/4-edge/2} {edge} {edge} {period/2-edge} {period})
vph180 ph180_src 0 pulse({vdd} 0 {start-edge/2} {edge} {edge} {period/2-edge} {period})
vph270 ph270_src 0 pulse({vdd} 0 {start+period/4-edge/2} {edge} {edge} {period/2-edge} {period})
rph0 ph0_src ph0 100
rph90 ph90_src ph90 100
rph180 ph180_src ph180 100
rph270 ph270_src ph270 100

* streams 1100, 0110, 0011 and 1001 make a rising and a falling crossing at every boundary
vhi hi 0 pwl(0 0 100p {vdd})
xb hi hi 0 0 ph0 ph90 ph180 ph270 0 outb vdd 0 ser4to1
xc 0 hi hi 0 ph0 ph90 ph180 ph270 0 outc vdd 0 ser4to1
xd 0 0 hi hi ph0 ph90 ph180 ph270 0 outd vdd 0 ser4to1
xe hi 0 0 hi ph0 ph90 ph180 ph270 0 oute vdd 0 ser4to1

* stand-in for the 12 slice inputs on each output (nand3 input, 3 n fins and 2 p fins)
.subckt slice_inputs in vdd vss
Nlp y in vdd vdd pmos_lvt l=20n nfin=24
Nln y in vss vss nmos_lvt l=20n nfin=36
Cy y vss 1f
.ends slice_inputs
xlb outb vdd 0 slice_inputs
xlc outc vdd 0 slice_inputs
xld outd vdd 0 slice_inputs
xle oute vdd 0 slice_inputs

.options trtol=1

.control
set noaskquit
tran 0.5p 2.3n 0 1p uic
let half = v(vdd)[length(time)-1]/2
let edge0 = 300p + 4*333.333p
* first crossings after settling, rises at k0 to k3 from b, c, d, e and falls at k2, k3, k0, k1
meas tran rb when v(outb)=half rise=1 from=$&edge0
meas tran rc when v(outc)=half rise=1 from=$&edge0
meas tran rd when v(outd)=half rise=1 from=$&edge0
meas tran re when v(oute)=half rise=1 from=$&edge0
meas tran fb when v(outb)=half fall=1 from=$&edge0
meas tran fc when v(outc)=half fall=1 from=$&edge0
meas tran fd when v(outd)=half fall=1 from=$&edge0
meas tran fe when v(oute)=half fall=1 from=$&edge0
let quarter = 333.333p/4
let r0 = 1e12*(rb - edge0)
let r1 = 1e12*(rc - edge0 - quarter)
let r2 = 1e12*(rd - edge0 - 2*quarter)
let r3 = 1e12*(re - edge0 - 3*quarter)
let f2 = 1e12*(fb - edge0 - 2*quarter)
let f3 = 1e12*(fc - edge0 - 3*quarter)
let f0 = 1e12*(fd - edge0)
let f1 = 1e12*(fe - edge0 - quarter)
let rise = (r0 + r1 + r2 + r3)/4
let fall = (f0 + f1 + f2 + f3)/4
let duty_ps = rise - fall
let m0 = (r0 + f0)/2
let m1 = (r1 + f1)/2
let m2 = (r2 + f2)/2
let m3 = (r3 + f3)/2
let mean = (m0 + m1 + m2 + m3)/4
let centres = vector(4)
let centres[0] = m0
let centres[1] = m1
let centres[2] = m2
let centres[3] = m3
let quad_ps = vecmax(abs(centres - mean))
print r0 r1 r2 r3 f0 f1 f2 f3
echo "ser4to1_delay_ps = $&mean"
echo "ser4to1_duty_ps = $&duty_ps"
echo "ser4to1_quadrature_ps = $&quad_ps"
echo "ser4to1_boundary_ps = $&m0 $&m1 $&m2 $&m3"
echo DONE
.endc
.end
