tx_driver: 12 slices from one data source, pad delay, duty and edges at FFE k = 0
.include header.spice
.include $ROOT/circuits/driver_slice.sp

* ZQ codes that give 40 ohm at each corner (benches/dev/zq.sp), chosen by the supply
.param code_pu={vdd < 0.68 ? 124 : (vdd > 0.72 ? 52 : 75)}
.param code_pd={vdd < 0.68 ? 121 : (vdd > 0.72 ? 55 : 78)}
.param ui=83.333p edge=15p

vdd vdd 0 pwl(0 0 100p {vdd})

* 1100 pattern at 12 Gb/s through 100 ohm
vmain main_src 0 pulse(0 {vdd} {300p-edge/2} {edge} {edge} {2*ui-edge} {4*ui})
rmain main_src main 100
ven en 0 pwl(0 0 100p {vdd})
vsel sel 0 0
vpost post 0 0
vpu0 zq_pu0 0 {vdd*(floor(code_pu/1) - 2*floor(code_pu/2))}
vpu1 zq_pu1 0 {vdd*(floor(code_pu/2) - 2*floor(code_pu/4))}
vpu2 zq_pu2 0 {vdd*(floor(code_pu/4) - 2*floor(code_pu/8))}
vpu3 zq_pu3 0 {vdd*(floor(code_pu/8) - 2*floor(code_pu/16))}
vpu4 zq_pu4 0 {vdd*(floor(code_pu/16) - 2*floor(code_pu/32))}
vpu5 zq_pu5 0 {vdd*(floor(code_pu/32) - 2*floor(code_pu/64))}
vpu6 zq_pu6 0 {vdd*(floor(code_pu/64) - 2*floor(code_pu/128))}
vpd0 zq_pd0 0 {vdd*(floor(code_pd/1) - 2*floor(code_pd/2))}
vpd1 zq_pd1 0 {vdd*(floor(code_pd/2) - 2*floor(code_pd/4))}
vpd2 zq_pd2 0 {vdd*(floor(code_pd/4) - 2*floor(code_pd/8))}
vpd3 zq_pd3 0 {vdd*(floor(code_pd/8) - 2*floor(code_pd/16))}
vpd4 zq_pd4 0 {vdd*(floor(code_pd/16) - 2*floor(code_pd/32))}
vpd5 zq_pd5 0 {vdd*(floor(code_pd/32) - 2*floor(code_pd/64))}
vpd6 zq_pd6 0 {vdd*(floor(code_pd/64) - 2*floor(code_pd/128))}

xslice0 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice1 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice2 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice3 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice4 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice5 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice6 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice7 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice8 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice9 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice10 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice
xslice11 main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd 0 driver_slice

cpad pad 0 {150f*cap_scale}
rterm pad 0 48

.options trtol=1

.control
set noaskquit
tran 0.5p 1.6n 0 1p uic
let from = 300p + 8*83.333p
let mainhalf = v(vdd)[length(time)-1]/2
meas tran mainrise when v(main)=mainhalf rise=1 from=$&from
meas tran mainfall when v(main)=mainhalf fall=1 from=$&from
* settled levels at the end of each two-bit run
let athigh = mainrise + 1.8*83.333p
let atlow = mainfall + 1.8*83.333p
meas tran padhigh find v(pad) at=$&athigh
meas tran padlow find v(pad) at=$&atlow
meas tran padmax max v(pad) from=$&from to=1.6n
meas tran padmin min v(pad) from=$&from to=1.6n
let padhalf = (padhigh + padlow)/2
let pad20 = padlow + 0.2*(padhigh - padlow)
let pad80 = padlow + 0.8*(padhigh - padlow)
meas tran padrise when v(pad)=padhalf rise=1 from=$&from
meas tran padfall when v(pad)=padhalf fall=1 from=$&from
meas tran rise20 when v(pad)=pad20 rise=1 from=$&from
meas tran rise80 when v(pad)=pad80 rise=1 from=$&from
meas tran fall80 when v(pad)=pad80 fall=1 from=$&from
meas tran fall20 when v(pad)=pad20 fall=1 from=$&from
meas tran idd avg i(vdd) from=$&from to=$&from+4*83.333p
let delay_rise_ps = 1e12*(padrise - mainrise)
let delay_fall_ps = 1e12*(padfall - mainfall)
let duty_ps = delay_rise_ps - delay_fall_ps
let rise_ps = 1e12*(rise80 - rise20)
let fall_ps = 1e12*(fall20 - fall80)
let swing_mv = 1e3*(padhigh - padlow)
let overshoot_mv = 1e3*(padmax - padhigh)
let undershoot_mv = 1e3*(padlow - padmin)
let power_mw = -1e3*idd*v(vdd)[length(time)-1]
echo "driver_delay_rise_ps = $&delay_rise_ps"
echo "driver_delay_fall_ps = $&delay_fall_ps"
echo "driver_duty_ps = $&duty_ps"
echo "pad_rise_20_80_ps = $&rise_ps"
echo "pad_fall_80_20_ps = $&fall_ps"
echo "pad_swing_mv = $&swing_mv"
echo "pad_overshoot_mv = $&overshoot_mv"
echo "pad_undershoot_mv = $&undershoot_mv"
echo "driver_power_mw = $&power_mw"
echo DONE
.endc
.end
