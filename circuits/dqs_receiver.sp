.subckt dqs_receiver dqs_t dqs_c clk_rise clk_fall vdd vss

* rise-side amplifier, ra rises when dqs_t is above dqs_c
Ntailr tailr vss vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: 195 uA at tt with 0.23 V across
Ninrt rm dqs_t tailr vdd pmos_slvt l=20n nfin=4 nf=8 $ 32 fins: 2.7 mV sigma, slvt for 0.19 V inputs
Ninrc ra dqs_c tailr vdd pmos_slvt l=20n nfin=4 nf=8 $ 32 fins: as ninrt, gm 1.2 mS at 98 uA
Nmirrd rm rm vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins: 0.32 V at 98 uA, the inverter threshold
Nmirr ra rm vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins: as nmirrd, gain about 5

* fall-side amplifier, a mirror image with the inputs swapped
Ntailf tailf vss vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: as ntailr
Ninfc fm dqs_c tailf vdd pmos_slvt l=20n nfin=4 nf=8 $ 32 fins: as ninrt
Ninft fa dqs_t tailf vdd pmos_slvt l=20n nfin=4 nf=8 $ 32 fins: as ninrt
Nmirfd fm fm vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins: as nmirrd
Nmirf fa fm vss vss nmos_lvt l=20n nfin=4 nf=6 $ 24 fins: as nmirrd

* first inverters
Ninvrp rb ra vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: with ninvrn, switches at the amplifier balance level
Ninvrn rb ra vss vss nmos_lvt l=20n nfin=3 nf=2 $ 6 fins: low threshold evens the output edges
Ninvfp fb fa vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as ninvrp
Ninvfn fb fa vss vss nmos_lvt l=20n nfin=3 nf=2 $ 6 fins: as ninvrn

* weak cross-coupling keeps the two sides complementary
Nxrp rb fb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter
Nxrn rb fb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter
Nxfp fb rb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter
Nxfn fb rb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: weak against the first inverter

* output drivers
Noutrp clk_rise rb vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: drives a sampler clock input, fanout 1
Noutrn clk_rise rb vss vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: as noutrp
Noutfp clk_fall fb vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: as noutrp
Noutfn clk_fall fb vss vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: as noutrp

* wire load
Cw_tailr tailr vss {0.15f*cap_scale}
Cw_tailf tailf vss {0.15f*cap_scale}
Cw_rm rm vss {0.15f*cap_scale}
Cw_fm fm vss {0.15f*cap_scale}
Cw_ra ra vss {0.15f*cap_scale}
Cw_fa fa vss {0.15f*cap_scale}
Cw_rb rb vss {0.15f*cap_scale}
Cw_fb fb vss {0.15f*cap_scale}
Cw_clk_rise clk_rise vss {0.15f*cap_scale}
Cw_clk_fall clk_fall vss {0.15f*cap_scale}
.ends dqs_receiver
