.subckt pi_quadrant pulse0 pulse1 pulse2 pulse3 quad0 quad1 clk_i clk_ib idle rst ph0 ph90 ph180 ph270 inj0 inj1 inj2 inj3 polarity run vdd vss
.subckt pi_quadrant_inv a y vdd vss fins=2
Np y a vdd vdd pmos_lvt l=20n nfin={fins} $ 2 fins by default, 1 in delay chains, more where a line is driven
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

.subckt pi_quadrant_nor3 a b c y vdd vss
Npa m1 a vdd vdd pmos_lvt l=20n nfin=6 $ tripled for the stack
Npb m2 b m1 vdd pmos_lvt l=20n nfin=6 $ tripled for the stack
Npc y c m2 vdd pmos_lvt l=20n nfin=6 $ tripled for the stack
Nna y a vss vss nmos_lvt l=20n nfin=2 $ minimum
Nnb y b vss vss nmos_lvt l=20n nfin=2 $ minimum
Nnc y c vss vss nmos_lvt l=20n nfin=2 $ minimum
Cw_m1 m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_nor3

.subckt pi_quadrant_nand4 a b c d y vdd vss
Npa y a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npb y b vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npc y c vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Npd y d vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nna y a m1 vss nmos_lvt l=20n nfin=6 $ tripled for the four-high stack
Nnb m1 b m2 vss nmos_lvt l=20n nfin=6 $ tripled for the four-high stack
Nnc m2 c m3 vss nmos_lvt l=20n nfin=6 $ tripled for the four-high stack
Nnd m3 d vss vss nmos_lvt l=20n nfin=6 $ tripled for the four-high stack
Cw_m1 m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_m2 m2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_m3 m3 vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_nand4

.subckt pi_quadrant_latch d en q qb vdd vss
* transparent while en is high, q = not d
Nenp enb en vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nenn enb en vss vss nmos_lvt l=20n nfin=2 $ minimum
Nt1p t1p d vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nt2p q enb t1p vdd pmos_lvt l=20n nfin=2 $ minimum
Nt2n q en t1n vss nmos_lvt l=20n nfin=2 $ minimum
Nt1n t1n d vss vss nmos_lvt l=20n nfin=2 $ minimum
Nqbp qb q vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nqbn qb q vss vss nmos_lvt l=20n nfin=2 $ minimum
Nk1p k1p qb vdd vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nk2p q en k1p vdd pmos_lvt l=20n nfin=1 $ weak keeper
Nk2n q enb k1n vss nmos_lvt l=20n nfin=1 $ weak keeper
Nk1n k1n qb vss vss nmos_lvt l=20n nfin=1 $ weak keeper
Cw_enb enb vss {0.15f*cap_scale*pi_wire_scale}
Cw_t1p t1p vss {0.15f*cap_scale*pi_wire_scale}
Cw_t1n t1n vss {0.15f*cap_scale*pi_wire_scale}
Cw_k1p k1p vss {0.15f*cap_scale*pi_wire_scale}
Cw_k1n k1n vss {0.15f*cap_scale*pi_wire_scale}
Cw_q q vss {0.15f*cap_scale*pi_wire_scale}
Cw_qb qb vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_latch

.subckt pi_quadrant_flop d ck rst q qb vdd vss
* reset opens both latches, so q follows d while rst is high
Xrstb rst rstb vdd vss pi_quadrant_inv
Xenm ck rstb enm vdd vss pi_quadrant_nand2
Xnck ck rst nck vdd vss pi_quadrant_nor2
Xens nck ens vdd vss pi_quadrant_inv
Xmaster d enm m mb vdd vss pi_quadrant_latch
Xslave m ens q qb vdd vss pi_quadrant_latch
Cw_rstb rstb vss {0.15f*cap_scale*pi_wire_scale}
Cw_enm enm vss {0.15f*cap_scale*pi_wire_scale}
Cw_nck nck vss {0.15f*cap_scale*pi_wire_scale}
Cw_ens ens vss {0.15f*cap_scale*pi_wire_scale}
Cw_m m vss {0.15f*cap_scale*pi_wire_scale}
Cw_mb mb vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_flop

.subckt pi_quadrant_path p0 p1 p2 p3 s0 s1 s2 s3 inj vdd vss
* pulse k reaches this output when select (j - k) mod 4 is high; the ports are wired per output
Xa p0 s0 n0 vdd vss pi_quadrant_nand2
Xb p1 s1 n1 vdd vss pi_quadrant_nand2
Xc p2 s2 n2 vdd vss pi_quadrant_nand2
Xd p3 s3 n3 vdd vss pi_quadrant_nand2
Xor n0 n1 n2 n3 sum vdd vss pi_quadrant_nand4
Xb1 sum sumb vdd vss pi_quadrant_inv fins=2
Xb2 sumb inj vdd vss pi_quadrant_inv fins=6
Cw_n0 n0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_n1 n1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_n2 n2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_n3 n3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sum sum vss {0.15f*cap_scale*pi_wire_scale}
Cw_sumb sumb vss {0.15f*cap_scale*pi_wire_scale}
Cw_inj inj vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant_path

* quadrant register on a late ring phase
* ph0 is delayed by an 18-stage chain, so that the selects and the polarity move about
* 160 ps after ph0 rises, between the ph180-path and ph270-path pulses at tt
Xdelay1 ph0 late1 vdd vss pi_quadrant_inv fins=1
Xdelay2 late1 late2 vdd vss pi_quadrant_inv fins=1
Xdelay3 late2 late3 vdd vss pi_quadrant_inv fins=1
Xdelay4 late3 late4 vdd vss pi_quadrant_inv fins=1
Xdelay5 late4 late5 vdd vss pi_quadrant_inv fins=1
Xdelay6 late5 late6 vdd vss pi_quadrant_inv fins=1
Xdelay7 late6 late7 vdd vss pi_quadrant_inv fins=1
Xdelay8 late7 late8 vdd vss pi_quadrant_inv fins=1
Xdelay9 late8 late9 vdd vss pi_quadrant_inv fins=1
Xdelay10 late9 late10 vdd vss pi_quadrant_inv fins=1
Xdelay11 late10 late11 vdd vss pi_quadrant_inv fins=1
Xdelay12 late11 late12 vdd vss pi_quadrant_inv fins=1
Xdelay13 late12 late13 vdd vss pi_quadrant_inv fins=1
Xdelay14 late13 late14 vdd vss pi_quadrant_inv fins=1
Xdelay15 late14 late15 vdd vss pi_quadrant_inv fins=1
Xdelay16 late15 late16 vdd vss pi_quadrant_inv fins=1
Xdelay17 late16 late17 vdd vss pi_quadrant_inv fins=1
Xdelay18 late17 late18 vdd vss pi_quadrant_inv fins=1
Xrst_top rst rstb_top vdd vss pi_quadrant_inv
Xq0 quad0 late18 rst q0 q0b vdd vss pi_quadrant_flop
Xq1 quad1 late18 rst q1 q1b vdd vss pi_quadrant_flop

* blanking after a quadrant change
* the comparators' outputs toggle when the polarity flips, and each rising one makes a
* pulse, so every select is held low for about 65 ps after q0 moves. A real pulse that
* falls in the window is lost once, which the ring rides through.
Xblank_delay1 q0 q0_d1 vdd vss pi_quadrant_inv fins=1
Xblank_delay2 q0_d1 q0_d2 vdd vss pi_quadrant_inv fins=1
Xblank_delay3 q0_d2 q0_d3 vdd vss pi_quadrant_inv fins=1
Xblank_delay4 q0_d3 q0_d4 vdd vss pi_quadrant_inv fins=1
Xblank_delay5 q0_d4 q0_d5 vdd vss pi_quadrant_inv fins=1
Xblank_delay6 q0_d5 q0_d6 vdd vss pi_quadrant_inv fins=1
Xblank_delay7 q0_d6 q0_d7 vdd vss pi_quadrant_inv fins=1
Xblank_delay8 q0_d7 q0_d8 vdd vss pi_quadrant_inv fins=1
Xblank_delay9 q0_d8 q0_d9 vdd vss pi_quadrant_inv fins=1
Xblank_delay10 q0_d9 q0_d10 vdd vss pi_quadrant_inv fins=1
Xblank_a q0 q0_d10 blank_a vdd vss pi_quadrant_nand2
Xblank_b q0 blank_a blank_b vdd vss pi_quadrant_nand2
Xblank_c q0_d10 blank_a blank_c vdd vss pi_quadrant_nand2
Xblank blank_b blank_c blank vdd vss pi_quadrant_nand2

* one-hot selects
Xsel0 q1 q0 blank sel0 vdd vss pi_quadrant_nor3
Xsel1 q1 q0b blank sel1 vdd vss pi_quadrant_nor3
Xsel2 q1b q0 blank sel2 vdd vss pi_quadrant_nor3
Xsel3 q1b q0b blank sel3 vdd vss pi_quadrant_nor3

* rotation, inj (k + q) mod 4 = pulse k
Xinj0 pulse0 pulse1 pulse2 pulse3 sel0 sel3 sel2 sel1 inj0 vdd vss pi_quadrant_path
Xinj1 pulse0 pulse1 pulse2 pulse3 sel1 sel0 sel3 sel2 inj1 vdd vss pi_quadrant_path
Xinj2 pulse0 pulse1 pulse2 pulse3 sel2 sel1 sel0 sel3 inj2 vdd vss pi_quadrant_path
Xinj3 pulse0 pulse1 pulse2 pulse3 sel3 sel2 sel1 sel0 inj3 vdd vss pi_quadrant_path

* comparators fire on the falling segment in odd quadrants
Xpol1 q0 polb vdd vss pi_quadrant_inv fins=2
Xpol2 polb polarity vdd vss pi_quadrant_inv fins=4

* divide by four of clk_i
Xdiv_a div_da clk_i rst div_a div_ab vdd vss pi_quadrant_flop
Xdiv_b div_a clk_i rst div_b div_bb vdd vss pi_quadrant_flop
Xdiv_gate div_bb rstb_top div_dan vdd vss pi_quadrant_nand2
Xdiv_inv div_dan div_da vdd vss pi_quadrant_inv

* idle sampled in the divided domain, held high by reset
Xidle_gate idle_b_in rstb_top idle_set vdd vss pi_quadrant_nand2
Xidle_inv idle idle_b_in vdd vss pi_quadrant_inv
Xidle_s idle_set div_a rst idle_s idle_sb vdd vss pi_quadrant_flop

* run retimed on the input edge away from the ph0-path pulse
Xck_i clk_i quad1_b ck_in_i vdd vss pi_quadrant_nand2
Xck_ib clk_ib quad1 ck_in_ib vdd vss pi_quadrant_nand2
Xck_q1 quad1 quad1_b vdd vss pi_quadrant_inv
Xck_sum ck_in_i ck_in_ib ck_run vdd vss pi_quadrant_nand2
Xrun_gate idle_sb rstb_top run_dn vdd vss pi_quadrant_nand2
Xrun_inv run_dn run_d vdd vss pi_quadrant_inv
Xrun run_d ck_run rst run run_b vdd vss pi_quadrant_flop

* loads that keep the four phases alike
Xload90 ph90 load90 vdd vss pi_quadrant_inv fins=1
Xload180 ph180 load180 vdd vss pi_quadrant_inv fins=1
Xload270 ph270 load270 vdd vss pi_quadrant_inv fins=1

Cw_late1 late1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late2 late2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late3 late3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late4 late4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late5 late5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late6 late6 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late7 late7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late8 late8 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late9 late9 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late10 late10 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late11 late11 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late12 late12 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late13 late13 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late14 late14 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late15 late15 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late16 late16 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late17 late17 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late18 late18 vss {0.15f*cap_scale*pi_wire_scale}
Cw_rstb_top rstb_top vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0 q0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0b q0b vss {0.15f*cap_scale*pi_wire_scale}
Cw_q1 q1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q1b q1b vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel0 sel0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel1 sel1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel2 sel2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_sel3 sel3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_polb polb vss {0.15f*cap_scale*pi_wire_scale}
Cw_polarity polarity vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_a div_a vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_ab div_ab vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_b div_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_bb div_bb vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_dan div_dan vss {0.15f*cap_scale*pi_wire_scale}
Cw_div_da div_da vss {0.15f*cap_scale*pi_wire_scale}
Cw_idle_b_in idle_b_in vss {0.15f*cap_scale*pi_wire_scale}
Cw_idle_set idle_set vss {0.15f*cap_scale*pi_wire_scale}
Cw_idle_s idle_s vss {0.15f*cap_scale*pi_wire_scale}
Cw_idle_sb idle_sb vss {0.15f*cap_scale*pi_wire_scale}
Cw_quad1_b quad1_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_in_i ck_in_i vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_in_ib ck_in_ib vss {0.15f*cap_scale*pi_wire_scale}
Cw_ck_run ck_run vss {0.15f*cap_scale*pi_wire_scale}
Cw_run_dn run_dn vss {0.15f*cap_scale*pi_wire_scale}
Cw_run_d run_d vss {0.15f*cap_scale*pi_wire_scale}
Cw_run run vss {0.15f*cap_scale*pi_wire_scale}
Cw_run_b run_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_load90 load90 vss {0.15f*cap_scale*pi_wire_scale}
Cw_load180 load180 vss {0.15f*cap_scale*pi_wire_scale}
Cw_load270 load270 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d1 q0_d1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d2 q0_d2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d3 q0_d3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d4 q0_d4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d5 q0_d5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d6 q0_d6 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d7 q0_d7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d8 q0_d8 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d9 q0_d9 vss {0.15f*cap_scale*pi_wire_scale}
Cw_q0_d10 q0_d10 vss {0.15f*cap_scale*pi_wire_scale}
Cw_blank_a blank_a vss {0.15f*cap_scale*pi_wire_scale}
Cw_blank_b blank_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_blank_c blank_c vss {0.15f*cap_scale*pi_wire_scale}
Cw_blank blank vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_quadrant
