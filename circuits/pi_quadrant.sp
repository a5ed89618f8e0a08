.subckt pi_quadrant pulse0 pulse1 pulse2 pulse3 quad0 quad1 dac clk_i clk_q clk_ib clk_qb idle inj_block rst ph0 ph90 ph180 ph270 ph315 inj0 inj1 inj2 inj3 raw0 raw0b polarity run ramp_stop fault vdd vss
.subckt pi_quadrant_inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} $ 2 fins by default, more where a line is driven
Nn y a vss vss nmos_lvt l=20n nfin={fins} $ fins set per use
.ends pi_quadrant_inv

.subckt pi_quadrant_nand2 a b y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nna y a mid vss nmos_lvt l=20n nfin=4 $ doubled for the stack
Nnb mid b vss vss nmos_lvt l=20n nfin=4 $ doubled for the stack
Cw_mid mid vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_nand2

.subckt pi_quadrant_nor2 a b y vdd vss
Npa mid a vdd vdd pmos_lvt l=20n nfin=4 $ doubled for the stack
Npb y b mid vdd pmos_lvt l=20n nfin=4 $ doubled for the stack
Nna y a vss vss nmos_lvt l=20n nfin=2 $ minimum
Nnb y b vss vss nmos_lvt l=20n nfin=2 $ minimum
Cw_mid mid vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_nor2

.subckt pi_quadrant_nand3 a b c y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npc y c vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nna y a m1 vss nmos_lvt l=20n nfin=6 $ tripled for the stack
Nnb m1 b m2 vss nmos_lvt l=20n nfin=6 $ tripled for the stack
Nnc m2 c vss vss nmos_lvt l=20n nfin=6 $ tripled for the stack
Cw_m1 m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_nand3

.subckt pi_quadrant_aoi21 a b c y vdd vss
* y = not (a and b or c)
Npa m a vdd vdd pmos_lvt l=20n nfin=4 $ doubled for the stack
Npb m b vdd vdd pmos_lvt l=20n nfin=4 $ doubled for the stack
Npc y c m vdd pmos_lvt l=20n nfin=4 $ doubled for the stack
Nna y a n vss nmos_lvt l=20n nfin=4 $ doubled for the stack
Nnb n b vss vss nmos_lvt l=20n nfin=4 $ doubled for the stack
Nnc y c vss vss nmos_lvt l=20n nfin=2 $ minimum
Cw_m m vss {0.15f*cap_scale*pi_wire_scale}
Cw_n n vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_aoi21

.subckt pi_quadrant_nand3_enable a b c en y vdd vss
* y = not (a and b and c) while en is high, held high while en is low; en is static
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npc y c vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npen y en vdd vdd pmos_lvt l=20n nfin=2 $ minimum: only holds y high while en is low
Nna y a m1 vss nmos_lvt l=20n nfin=6 $ tripled for the stack
Nnb m1 b m2 vss nmos_lvt l=20n nfin=6 $ tripled for the stack
Nnc m2 c m3 vss nmos_lvt l=20n nfin=6 $ tripled for the stack
Nnen m3 en vss vss nmos_lvt l=20n nfin=12 $ twice a stack device: the pull-down's resistance rises by a sixth
Cw_m1 m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_m3 m3 vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_nand3_enable

.subckt pi_quadrant_flop d ck ckb q qb vdd vss
* qb is d taken at the rising edge of ck, q its complement on the slave's storage node
Xmaster d ckb ck m mb vdd vss pi_latch
Xslave mb ck ckb q qb vdd vss pi_latch
.ends pi_quadrant_flop

.subckt pi_quadrant_path p0 p1 p2 p3 s0 s1 s2 s3 sb0 sb1 sb2 sb3 open_a open_b pass raw rawb inj vdd vss
* pulse k passes while select (j - k) mod 4 is high; the ports are wired per output
Nt0n p0 s0 raw vss nmos_lvt l=20n nfin=2 $ 2 fins: passes a 30 ps pulse with little loss
Nt0p p0 sb0 raw vdd pmos_lvt l=20n nfin=2 $ pairs with the nmos
Nt1n p1 s1 raw vss nmos_lvt l=20n nfin=2 $ as t0
Nt1p p1 sb1 raw vdd pmos_lvt l=20n nfin=2 $ as t0
Nt2n p2 s2 raw vss nmos_lvt l=20n nfin=2 $ as t0
Nt2p p2 sb2 raw vdd pmos_lvt l=20n nfin=2 $ as t0
Nt3n p3 s3 raw vss nmos_lvt l=20n nfin=2 $ as t0
Nt3p p3 sb3 raw vdd pmos_lvt l=20n nfin=2 $ as t0
Xrawb raw rawb vdd vss pi_quadrant_inv

* window of the node's own quarter of the ring period, shut while the band search blocks injection
Xopen raw open_a open_b pass injb vdd vss pi_quadrant_nand3_enable
Xdrive injb inj vdd vss pi_quadrant_inv fins=6
Cw_raw raw vss {0.15f*cap_scale*pi_wire_scale}
Cw_rawb rawb vss {0.15f*cap_scale*pi_wire_scale}
Cw_injb injb vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_path

* quadrant register on the ph0 tap; the polarity must change after one pulse has left its
* comparator and before the next comparator crosses, which is about 57 ps after ph0 at tt.
* Both latches are open while run is low, so a stopped ring starts with the held code.
Xtap_b ph0 ph0b vdd vss pi_quadrant_inv
Xen_qm ph0 run en_qm vdd vss pi_quadrant_nand2
Xen_qmb en_qm en_qmb vdd vss pi_quadrant_inv
Xen_qs ph0b run en_qs vdd vss pi_quadrant_nand2
Xen_qsb en_qs en_qsb vdd vss pi_quadrant_inv
Xm_q0 quad0 en_qm en_qmb q0_m q0_mb vdd vss pi_latch
Xs_q0 q0_mb en_qs en_qsb q0b q0 vdd vss pi_latch
Xm_q1 quad1 en_qm en_qmb q1_m q1_mb vdd vss pi_latch
Xs_q1 q1_mb en_qs en_qsb q1b q1 vdd vss pi_latch

* one-hot selects; the quadrant bits are Gray-coded (00, 01, 11, 10), so a boundary changes one
* bit and a skew between the bits cannot select a third quadrant for a cycle
Xsel0 q1 q0 sel0 vdd vss pi_quadrant_nor2
Xsel1 q1 q0b sel1 vdd vss pi_quadrant_nor2
Xsel2 q1b q0b sel2 vdd vss pi_quadrant_nor2
Xsel3 q1b q0 sel3 vdd vss pi_quadrant_nor2
Xselb0 sel0 selb0 vdd vss pi_quadrant_inv
Xselb1 sel1 selb1 vdd vss pi_quadrant_inv
Xselb2 sel2 selb2 vdd vss pi_quadrant_inv
Xselb3 sel3 selb3 vdd vss pi_quadrant_inv

* rotation, inj (k + q) mod 4 = pulse k
* a pulse reaches its node only inside that node's quarter period, between the two phases
* before it, so the pulses that a polarity change makes on the other three paths are dropped
Xinj0 pulse0 pulse1 pulse2 pulse3 sel0 sel3 sel2 sel1 selb0 selb3 selb2 selb1 ph180 ph270 inj_pass raw0 raw0b inj0 vdd vss pi_quadrant_path
Xinj1 pulse0 pulse1 pulse2 pulse3 sel1 sel0 sel3 sel2 selb1 selb0 selb3 selb2 ph270 ph0 inj_pass raw1 raw1b inj1 vdd vss pi_quadrant_path
Xinj2 pulse0 pulse1 pulse2 pulse3 sel2 sel1 sel0 sel3 selb2 selb1 selb0 selb3 ph0 ph90 inj_pass raw2 raw2b inj2 vdd vss pi_quadrant_path
Xinj3 pulse0 pulse1 pulse2 pulse3 sel3 sel2 sel1 sel0 selb3 selb2 selb1 selb0 ph90 ph180 inj_pass raw3 raw3b inj3 vdd vss pi_quadrant_path

* band search: inj_block shuts all four paths, so the ring runs free at its band's speed while the
* ph0-path pulses still reach the ring's stop latch and release it
Xinj_pass inj_block inj_pass vdd vss pi_quadrant_inv

* comparators fire on the falling segment in odd quadrants
Xpolb sel1 sel3 polb vdd vss pi_quadrant_nor2
Xpolarity polb polarity vdd vss pi_quadrant_inv fins=4

* divide by four of clk_i, held at zero by reset
Xcki_b clk_i cki_b vdd vss pi_quadrant_inv
Xcki cki_b cki vdd vss pi_quadrant_inv
Xdiv_a div_d cki cki_b div_ab div_a vdd vss pi_quadrant_flop
Xdiv_b div_a cki cki_b div_bb div_b vdd vss pi_quadrant_flop
Xdiv_d div_b rst div_d vdd vss pi_quadrant_nor2

* divided clock; reset opens every latch below, so each flop passes its input
Xrstb rst rstb vdd vss pi_quadrant_inv
Xen_m div_a rstb en_m vdd vss pi_quadrant_nand2
Xen_mb en_m en_mb vdd vss pi_quadrant_inv
Xen_sb div_a rst en_sb vdd vss pi_quadrant_nor2
Xen_s en_sb en_s vdd vss pi_quadrant_inv

* idle and check requests in the divided domain
Xidleb idle idleb vdd vss pi_quadrant_inv
Xreq idleb rstb failb request vdd vss pi_quadrant_nand3
Xm_idle request en_m en_mb idle_m idle_mb vdd vss pi_latch
Xs_idle idle_mb en_s en_sb idle_sb idle_s vdd vss pi_latch
Xm_delay idle_s en_m en_mb delay_m delay_mb vdd vss pi_latch
Xs_delay delay_mb en_s en_sb delay_b delay vdd vss pi_latch

* ring stopped from the first divided cycle of idle, ramps from the second
Xrun_cmd idle_s delay run_cmd vdd vss pi_quadrant_nor2
Xramp_b idle_s delay ramp_b vdd vss pi_quadrant_nand2
Xramp ramp_b ramp_stop vdd vss pi_quadrant_inv fins=4

* upper half of the quadrant's taps, from the dac level
Nupper_p dac_low dac vdd vdd pmos_lvt l=20n nfin=1 $ minimum: draws little while dac sits at its trip point
Nupper_n dac_low dac vss vss nmos_lvt l=20n nfin=1 $ minimum
Xm_upper dac_low en_m en_mb upper_m upper_mb vdd vss pi_latch
Xs_upper upper_mb en_s en_sb upper lower vdd vss pi_latch

* run retimed on the input clock farthest from the ph0-path pulse: Qb early in quadrant 0,
* then I, Q, Ib and Qb again at each eighth of the period
Xswap polarity lower swap vdd vss pi_quadrant_nor2
Xswapb swap swapb vdd vss pi_quadrant_inv
Npick_an q1 swapb pick vss nmos_lvt l=20n nfin=2 $ 2 fins: static select
Npick_ap q1 swap pick vdd pmos_lvt l=20n nfin=2 $ pairs with the nmos
Npick_bn q1b swap pick vss nmos_lvt l=20n nfin=2 $ as pick_a
Npick_bp q1b swapb pick vdd pmos_lvt l=20n nfin=2 $ as pick_a
Xpickb pick pickb vdd vss pi_quadrant_inv
Nck_a0n clk_i lower ck_a vss nmos_lvt l=20n nfin=2 $ 2 fins: tg mux, one input clock's share of load
Nck_a0p clk_i upper ck_a vdd pmos_lvt l=20n nfin=2 $ pairs with the nmos
Nck_a1n clk_q upper ck_a vss nmos_lvt l=20n nfin=2 $ as a0
Nck_a1p clk_q lower ck_a vdd pmos_lvt l=20n nfin=2 $ as a0
Nck_b0n clk_ib lower ck_b vss nmos_lvt l=20n nfin=2 $ as a0
Nck_b0p clk_ib upper ck_b vdd pmos_lvt l=20n nfin=2 $ as a0
Nck_b1n clk_qb upper ck_b vss nmos_lvt l=20n nfin=2 $ as a0
Nck_b1p clk_qb lower ck_b vdd pmos_lvt l=20n nfin=2 $ as a0
Nck_an ck_a pickb ck_run vss nmos_lvt l=20n nfin=2 $ as a0
Nck_ap ck_a pick ck_run vdd pmos_lvt l=20n nfin=2 $ as a0
Nck_bn ck_b pick ck_run vss nmos_lvt l=20n nfin=2 $ as a0
Nck_bp ck_b pickb ck_run vdd pmos_lvt l=20n nfin=2 $ as a0
Xck_runb ck_run ck_runb vdd vss pi_quadrant_inv
Xck_runt ck_runb ck_runt vdd vss pi_quadrant_inv
Xrun run_cmd ck_runt ck_runb run_b run vdd vss pi_quadrant_flop

* polarity check, the 315 degree tap must be high at the ph90-path pulse; a fault needs two
* divided cycles in a row, so the extra pulse of a quadrant change cannot raise it. It is armed only
* while the ring runs and injection is not blocked, because a free-running ring has no polarity.
* In lock the pulse straddles the rising edge of ph0, so ph0 itself left only about 45 ps
* before the latch closed, and a slow ring at ss with doubled wire loads read a false fault
* there. The 315 degree tap rises about 30 ps before the pulse and falls about 75 ps after it.
Xwrong ph315 raw1 raw1b tap_seen wrong vdd vss pi_latch
Xm_wrong wrong en_m en_mb wrong_m wrong_mb vdd vss pi_latch
Xs_wrong wrong_mb en_s en_sb wrong_lastb wrong_last vdd vss pi_latch
Xarm_b run_cmd inj_pass arm_b vdd vss pi_quadrant_nand2
Xarm arm_b arm_cmd vdd vss pi_quadrant_inv
Xm_armed arm_cmd en_m en_mb armed_m armed_mb vdd vss pi_latch
Xs_armed armed_mb en_s en_sb armedb armed vdd vss pi_latch
Xfailb wrong wrong_last armed failb vdd vss pi_quadrant_nand3

* fault held until reset
Xfault_d faultb failb rst fault_d vdd vss pi_quadrant_aoi21
Xm_fault fault_d en_m en_mb fault_m fault_mb vdd vss pi_latch
Xs_fault fault_mb en_s en_sb faultb fault vdd vss pi_latch

* loads that keep the four paths alike
Nraw2_n vss raw2 vss vss nmos_lvt l=20n nfin=2 $ as the latch pass device on raw0 and raw1
Nraw2_p vdd raw2b vdd vdd pmos_lvt l=20n nfin=2 $ as the latch pass device
Nraw3_n vss raw3 vss vss nmos_lvt l=20n nfin=2 $ as raw2
Nraw3_p vdd raw3b vdd vdd pmos_lvt l=20n nfin=2 $ as raw2

* wire load
Cw_ph0b ph0b vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_qm en_qm vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_qmb en_qmb vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_qs en_qs vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_qsb en_qsb vss {0.15f*cap_scale*pi_wire_scale}
Cw_dac_low dac_low vss {0.15f*cap_scale*pi_wire_scale}
Cw_polb polb vss {0.15f*cap_scale*pi_wire_scale}
Cw_swap swap vss {0.15f*cap_scale*pi_wire_scale}
Cw_swapb swapb vss {0.15f*cap_scale*pi_wire_scale}
Cw_pick pick vss {0.15f*cap_scale*pi_wire_scale}
Cw_pickb pickb vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel0 sel0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel1 sel1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel2 sel2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel3 sel3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_selb0 selb0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_selb1 selb1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_selb2 selb2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_selb3 selb3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_cki_b cki_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_cki cki vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_d div_d vss {0.15f*cap_scale*pi_wire_scale}
Cw_rstb rstb vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_m en_m vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_mb en_mb vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_s en_s vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_sb en_sb vss {0.15f*cap_scale*pi_wire_scale}
Cw_idleb idleb vss {0.15f*cap_scale*pi_wire_scale}
Cw_request request vss {0.15f*cap_scale*pi_wire_scale}
Cw_run_cmd run_cmd vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_b ramp_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_stop ramp_stop vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_a ck_a vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_b ck_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_run ck_run vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_runb ck_runb vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_runt ck_runt vss {0.15f*cap_scale*pi_wire_scale}
Cw_inj_pass inj_pass vss {0.15f*cap_scale*pi_wire_scale}
Cw_arm_b arm_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_arm_cmd arm_cmd vss {0.15f*cap_scale*pi_wire_scale}
Cw_failb failb vss {0.15f*cap_scale*pi_wire_scale}
Cw_fault_d fault_d vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant
