.subckt pi_ramp clk clk_b ramp_bias idle ramp ramp_b vdd vss

* steering drivers, all off in idle
Nidle_p idle_b idle vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nidle_n idle_b idle vss vss nmos_lvt l=20n nfin=2 $ static level
Ngpa_p1 gate_pa clk vdd vdd pmos_lvt l=20n nfin=2 $ nand2, drives one 16-fin gate
Ngpa_p2 gate_pa idle_b vdd vdd pmos_lvt l=20n nfin=2 $ nand2
Ngpa_n1 gate_pa clk gpa_mid vss nmos_lvt l=20n nfin=4 $ stacked pull-down, doubled
Ngpa_n2 gpa_mid idle_b vss vss nmos_lvt l=20n nfin=4 $ stacked pull-down, doubled
Ngpb_p1 gate_pb clk_b vdd vdd pmos_lvt l=20n nfin=2 $ as gate_pa
Ngpb_p2 gate_pb idle_b vdd vdd pmos_lvt l=20n nfin=2 $ as gate_pa
Ngpb_n1 gate_pb clk_b gpb_mid vss nmos_lvt l=20n nfin=4 $ as gate_pa
Ngpb_n2 gpb_mid idle_b vss vss nmos_lvt l=20n nfin=4 $ as gate_pa
Ngna_p1 gna_mid idle vdd vdd pmos_lvt l=20n nfin=4 $ nor2, stacked pull-up, doubled
Ngna_p2 gate_na clk gna_mid vdd pmos_lvt l=20n nfin=4 $ nor2, stacked pull-up, doubled
Ngna_n1 gate_na clk vss vss nmos_lvt l=20n nfin=2 $ nor2
Ngna_n2 gate_na idle vss vss nmos_lvt l=20n nfin=2 $ nor2
Ngnb_p1 gnb_mid idle vdd vdd pmos_lvt l=20n nfin=4 $ as gate_na
Ngnb_p2 gate_nb clk_b gnb_mid vdd pmos_lvt l=20n nfin=4 $ as gate_na
Ngnb_n1 gate_nb clk_b vss vss nmos_lvt l=20n nfin=2 $ as gate_na
Ngnb_n2 gate_nb idle vss vss nmos_lvt l=20n nfin=2 $ as gate_na

* charging source, ten and a half bias units
Nsrc_top vdd ramp_bias src_mid vdd pmos_lvt l=20n nfin=4 nf=42 $ 210 uA, 10.5 units: 300 mV peak to peak against the coupler load
Nsrc_bottom src_mid ramp_bias src vdd pmos_lvt l=20n nfin=4 nf=42 $ second half of the stack
Nsw_pa ramp gate_pa src vdd pmos_lvt l=20n nfin=4 nf=4 $ 16 fins: 25 mV drop at 210 uA
Nsw_pb ramp_b gate_pb src vdd pmos_lvt l=20n nfin=4 nf=4 $ as sw_pa

* discharging sink, gate on the sensed common mode
Nsw_na ramp gate_na snk vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: 25 mV drop at 210 uA
Nsw_nb ramp_b gate_nb snk vss nmos_lvt l=20n nfin=4 nf=4 $ as sw_na
Nsnk_top snk cm snk_mid vss nmos_lvt l=20n nfin=4 nf=40 $ 210 uA at about 0.31 V, which sets the common mode and leaves the source its headroom
Nsnk_bottom snk_mid cm vss vss nmos_lvt l=20n nfin=4 nf=40 $ second half of the stack

* common-mode sense
Rcm_a ramp cm {200k*res_scale}
Rcm_b ramp_b cm {200k*res_scale}
Ccm_a ramp cm {4f*cap_scale}
Ccm_b ramp_b cm {4f*cap_scale}

* ramp capacitors, large beside the coupler load
Cramp_a ramp vss {100f*cap_scale}
Cramp_b ramp_b vss {100f*cap_scale}

* idle ties the pair together, so both sit at their mean
Nhold_n ramp idle ramp_b vss nmos_lvt l=20n nfin=2 $ 2 fins: equalises 100 fF in well under a cycle
Nhold_p ramp idle_b ramp_b vdd pmos_lvt l=20n nfin=2 $ pairs with hold_n

* wire load
Cw_idle_b idle_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_gate_pa gate_pa vss {0.15f*cap_scale*pi_wire_scale}
Cw_gate_pb gate_pb vss {0.15f*cap_scale*pi_wire_scale}
Cw_gate_na gate_na vss {0.15f*cap_scale*pi_wire_scale}
Cw_gate_nb gate_nb vss {0.15f*cap_scale*pi_wire_scale}
Cw_gpa_mid gpa_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_gpb_mid gpb_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_gna_mid gna_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_gnb_mid gnb_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_src_mid src_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_src src vss {0.15f*cap_scale*pi_wire_scale}
Cw_snk snk vss {0.15f*cap_scale*pi_wire_scale}
Cw_snk_mid snk_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_cm cm vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp ramp vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_b ramp_b vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ramp
