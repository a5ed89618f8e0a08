.subckt dqs_receiver dqs_t dqs_c clk_rise clk_fall vdd vss

* rise-side amplifier, ra rises when dqs_t is above dqs_c
Ntailr tailr vss vdd vdd pmos_lvt l=20n nfin=4 nf=4 $ 16 fins: 335 uA at tt, a faster amplifier drifts less
Ninrt rm dqs_t tailr vdd pmos_slvt l=20n nfin=4 nf=8 $ 32 fins: 2.7 mV sigma, slvt for 0.19 V inputs
Ninrc ra dqs_c tailr vdd pmos_slvt l=20n nfin=4 nf=8
Nmirrd rm rm vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins: balance level 0.36 V at tt
Nmirr ra rm vss vss nmos_lvt l=20n nfin=4 nf=6

* fall-side amplifier, a mirror image with the inputs swapped
Ntailf tailf vss vdd vdd pmos_lvt l=20n nfin=4 nf=4
Ninfc fm dqs_c tailf vdd pmos_slvt l=20n nfin=4 nf=8
Ninft fa dqs_t tailf vdd pmos_slvt l=20n nfin=4 nf=8
Nmirfd fm fm vss vss nmos_lvt l=20n nfin=4 nf=6
Nmirf fa fm vss vss nmos_lvt l=20n nfin=4 nf=6

* first inverters
* a strong slvt nmos puts the threshold near 0.2 V, below the 0.36 V balance level, so rb switches on
* the steep early part of ra's rise, whose timing moves least with temperature and supply, and each clock
* therefore rises about 20 mV before the dqs crossing and falls as late, a duty cycle near 55 %.
Ninvrp rb ra vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: weak, keeps the threshold low
Ninvrn rb ra vss vss nmos_slvt l=20n nfin=4 nf=4 $ 16 fins: threshold near 0.2 V
Ninvfp fb fa vdd vdd pmos_lvt l=20n nfin=3
Ninvfn fb fa vss vss nmos_slvt l=20n nfin=4 nf=4

* weak cross-coupling keeps the two sides complementary
Nxrp rb fb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter
Nxrn rb fb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter
Nxfp fb rb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter
Nxfn fb rb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter

* clock buffers, a taper of about four into a byte's sampler clock inputs and spine
Nbufr1p rc rb vdd vdd pmos_slvt l=20n nfin=3 nf=2 $ 6 fins: light load on rb
Nbufr1n rc rb vss vss nmos_slvt l=20n nfin=3 nf=2 $ 6 fins: slvt, the shortest delay for its drift
Nbufr2p rd rc vdd vdd pmos_slvt l=20n nfin=4 nf=6 $ 24 fins: four times the first buffer
Nbufr2n rd rc vss vss nmos_slvt l=20n nfin=4 nf=6
Noutrp clk_rise rd vdd vdd pmos_slvt l=20n nfin=4 nf=24 $ 96 fins: about 70 fF of spine and clock inputs
Noutrn clk_rise rd vss vss nmos_slvt l=20n nfin=4 nf=24
Nbuff1p fc fb vdd vdd pmos_slvt l=20n nfin=3 nf=2
Nbuff1n fc fb vss vss nmos_slvt l=20n nfin=3 nf=2
Nbuff2p fd fc vdd vdd pmos_slvt l=20n nfin=4 nf=6
Nbuff2n fd fc vss vss nmos_slvt l=20n nfin=4 nf=6
Noutfp clk_fall fd vdd vdd pmos_slvt l=20n nfin=4 nf=24
Noutfn clk_fall fd vss vss nmos_slvt l=20n nfin=4 nf=24

* wire load
Cw_tailr tailr vss {0.15f*cap_scale}
Cw_tailf tailf vss {0.15f*cap_scale}
Cw_rm rm vss {0.15f*cap_scale}
Cw_fm fm vss {0.15f*cap_scale}
Cw_ra ra vss {0.15f*cap_scale}
Cw_fa fa vss {0.15f*cap_scale}
Cw_rb rb vss {0.15f*cap_scale}
Cw_fb fb vss {0.15f*cap_scale}
Cw_rc rc vss {0.15f*cap_scale}
Cw_fc fc vss {0.15f*cap_scale}
Cw_rd rd vss {0.15f*cap_scale}
Cw_fd fd vss {0.15f*cap_scale}
Cw_clk_rise clk_rise vss {0.15f*cap_scale}
Cw_clk_fall clk_fall vss {0.15f*cap_scale}
.ends dqs_receiver
