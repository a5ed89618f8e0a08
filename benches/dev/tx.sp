tx: transmit data path from ring phases to the pad, PRBS7, FFE k = 1
.include header.spice
* kit_cells.spice is written into the run folder: DFFHQNx1_ASAP7_75t_R from the PDK netlist,
* device names given the N prefix and W dropped, because PDK files stay out of the repository
.include kit_cells.spice
.include $ROOT/circuits/clock_divider.sp
.include $ROOT/circuits/ser2to1.sp
.include $ROOT/circuits/ser4to1.sp
.include $ROOT/circuits/driver_slice.sp
.include $ROOT/circuits/pad.sp
.include $ROOT/circuits/channel.sp

* ZQ codes that give 40 ohm at each corner (benches/dev/zq.sp), chosen by the supply
.param code_pu={vdd < 0.68 ? 124 : (vdd > 0.72 ? 52 : 75)}
.param code_pd={vdd < 0.68 ? 121 : (vdd > 0.72 ? 55 : 78)}
.param period=333.333p edge=15p start=1n

* one supply per block for the current split, ramped from zero because the kit
* flip-flop has no operating point with its clock and data low
vdd_div vdd_div 0 pwl(0 0 200p {vdd})
vdd_ser2 vdd_ser2 0 pwl(0 0 200p {vdd})
vdd_main vdd_main 0 pwl(0 0 200p {vdd})
vdd_post vdd_post 0 pwl(0 0 200p {vdd})
vdd_drv vdd_drv 0 pwl(0 0 200p {vdd})
vdd_reg vdd_reg 0 pwl(0 0 200p {vdd})

* ring phases, stopped with ph0 low and ph180 high until start
vph0 ph0_src 0 pulse(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
vph90 ph90_src 0 pulse(0 {vdd} {start+period/4-edge/2} {edge} {edge} {period/2-edge} {period})
vph180 ph180_src 0 pulse({vdd} 0 {start-edge/2} {edge} {edge} {period/2-edge} {period})
vph270 ph270_src 0 pulse({vdd} 0 {start+period/4-edge/2} {edge} {edge} {period/2-edge} {period})
rph0 ph0_src ph0 100
rph90 ph90_src ph90 100
rph180 ph180_src ph180 100
rph270 ph270_src ph270 100

* reset released while ph0 is static
vrst rst_src 0 pwl(0 {vdd} {start-300p} {vdd} {start-285p} 0)
rrst rst_src rst 1k

xdiv ph0 rst clk_div2 vdd_div 0 clock_divider

* output registers, each d input carries the complement of its bit and changes
* at the clk_div2 falling edges (start + odd periods), away from the launch edge
vdin0 din0_src 0 pwl(0 0 1.3258n 0 1.3408n {vdd} 3.3258n {vdd} 3.3408n 0 3.9925n 0 4.0075n {vdd} 4.6592n {vdd} 4.6742n 0 5.9925n 0 6.0075n {vdd} 7.3258n {vdd} 7.3408n 0)
rdin0 din0_src din0 1k
xreg0 0 vdd_reg clk_div2 din0 d0 DFFHQNx1_ASAP7_75t_R
vdin1 din1_src 0 pwl(0 0 1.3258n 0 1.3408n {vdd} 2.6592n {vdd} 2.6742n 0 5.9925n 0 6.0075n {vdd} 6.6592n {vdd} 6.6742n 0 7.3258n 0 7.3408n {vdd})
rdin1 din1_src din1 1k
xreg1 0 vdd_reg clk_div2 din1 d1 DFFHQNx1_ASAP7_75t_R
vdin2 din2_src 0 pwl(0 0 1.3258n 0 1.3408n {vdd} 3.3258n {vdd} 3.3408n 0 3.9925n 0 4.0075n {vdd} 5.3258n {vdd} 5.3408n 0 5.9925n 0 6.0075n {vdd} 7.3258n {vdd} 7.3408n 0)
rdin2 din2_src din2 1k
xreg2 0 vdd_reg clk_div2 din2 d2 DFFHQNx1_ASAP7_75t_R
vdin3 din3_src 0 pwl(0 0 1.3258n 0 1.3408n {vdd} 1.9925n {vdd} 2.0075n 0 3.3258n 0 3.3408n {vdd} 3.9925n {vdd} 4.0075n 0 6.6592n 0 6.6742n {vdd} 7.3258n {vdd} 7.3408n 0)
rdin3 din3_src din3 1k
xreg3 0 vdd_reg clk_div2 din3 d3 DFFHQNx1_ASAP7_75t_R
vdin4 din4_src 0 pwl(0 0 1.3258n 0 1.3408n {vdd} 1.9925n {vdd} 2.0075n 0 2.6592n 0 2.6742n {vdd} 3.9925n {vdd} 4.0075n 0 4.6592n 0 4.6742n {vdd} 5.3258n {vdd} 5.3408n 0 7.3258n 0 7.3408n {vdd} 7.9925n {vdd} 8.0075n 0)
rdin4 din4_src din4 1k
xreg4 0 vdd_reg clk_div2 din4 d4 DFFHQNx1_ASAP7_75t_R
vdin5 din5_src 0 pwl(0 0 1.9925n 0 2.0075n {vdd} 3.3258n {vdd} 3.3408n 0 3.9925n 0 4.0075n {vdd} 4.6592n {vdd} 4.6742n 0 5.3258n 0 5.3408n {vdd} 5.9925n {vdd} 6.0075n 0 6.6592n 0 6.6742n {vdd} 7.3258n {vdd} 7.3408n 0)
rdin5 din5_src din5 1k
xreg5 0 vdd_reg clk_div2 din5 d5 DFFHQNx1_ASAP7_75t_R
vdin6 din6_src 0 pwl(0 0 1.3258n 0 1.3408n {vdd} 5.3258n {vdd} 5.3408n 0 5.9925n 0 6.0075n {vdd})
rdin6 din6_src din6 1k
xreg6 0 vdd_reg clk_div2 din6 d6 DFFHQNx1_ASAP7_75t_R
vdin7 din7_src 0 pwl(0 {vdd} 2.6592n {vdd} 2.6742n 0 3.3258n 0 3.3408n {vdd} 3.9925n {vdd} 4.0075n 0 4.6592n 0 4.6742n {vdd} 6.6592n {vdd} 6.6742n 0)
rdin7 din7_src din7 1k
xreg7 0 vdd_reg clk_div2 din7 d7 DFFHQNx1_ASAP7_75t_R

xser2 d0 d1 d2 d3 d4 d5 d6 d7 clk_div2 s0 s1 s2 s3 vdd_ser2 0 ser2to1
vrot0 rot0 0 0
vrot1 rot1 0 {vdd}
xmain s0 s1 s2 s3 ph0 ph90 ph180 ph270 rot0 main vdd_main 0 ser4to1
xpost s0 s1 s2 s3 ph0 ph90 ph180 ph270 rot1 post vdd_post 0 ser4to1

* static slice controls, slice 0 on the post stream
ven en_src 0 pwl(0 0 {start-300p} 0 {start-285p} {vdd})
ren en_src en 1k
vsel1 sel1 0 {vdd}
vsel0 sel0 0 0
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

* 12 slices
xslice0 main post sel1 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice1 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice2 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice3 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice4 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice5 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice6 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice7 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice8 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice9 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice10 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice
xslice11 main post sel0 en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd_drv 0 driver_slice

* pads, channel and ground termination, aggressors quiet
xpadnear pad 0 pad
xpadfar far 0 pad
xchannel quiet1 pad quiet2 quiet1_far far quiet2_far 0 channel
rterm far 0 48
rquiet1 quiet1 0 40
rquiet2 quiet2 0 40
rquiet1_far quiet1_far 0 48
rquiet2_far quiet2_far 0 48

.options trtol=1

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save ph0_src ph90_src ph180_src ph270_src i(vph0) i(vph90) i(vph180) i(vph270)
save ph0 ph90 ph180 ph270 clk_div2 d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 main post pad far rst en
save i(vdd_div) i(vdd_ser2) i(vdd_main) i(vdd_post) i(vdd_drv) i(vdd_reg)
save @r.xslice0.rpu[i] @r.xslice1.rpu[i]
tran 0.5p 10.5n 0 1p uic

* supply current by block, mean over whole launches after start
let window_start = 1n + 2*333.333p
let window_stop = 1n + 22*333.333p
meas tran i_div avg i(vdd_div) from=$&window_start to=$&window_stop
meas tran i_ser2 avg i(vdd_ser2) from=$&window_start to=$&window_stop
meas tran i_main avg i(vdd_main) from=$&window_start to=$&window_stop
meas tran i_post avg i(vdd_post) from=$&window_start to=$&window_stop
meas tran i_drv avg i(vdd_drv) from=$&window_start to=$&window_stop
meas tran i_reg avg i(vdd_reg) from=$&window_start to=$&window_stop
meas tran i_out0 avg @r.xslice0.rpu[i] from=$&window_start to=$&window_stop
meas tran i_out1 avg @r.xslice1.rpu[i] from=$&window_start to=$&window_stop
let p_ph0 = -v(ph0_src)*i(vph0)
meas tran p_ph0_w avg p_ph0 from=$&window_start to=$&window_stop
let p_ph90 = -v(ph90_src)*i(vph90)
meas tran p_ph90_w avg p_ph90 from=$&window_start to=$&window_stop
let p_ph180 = -v(ph180_src)*i(vph180)
meas tran p_ph180_w avg p_ph180 from=$&window_start to=$&window_stop
let p_ph270 = -v(ph270_src)*i(vph270)
meas tran p_ph270_w avg p_ph270 from=$&window_start to=$&window_stop
wrdata tx_wave.txt ph0 ph90 ph180 ph270 clk_div2 d0 d1 d2 d3 d4 d5 d6 d7 s0 s1 s2 s3 main post pad far
echo DONE
.endc
.end
