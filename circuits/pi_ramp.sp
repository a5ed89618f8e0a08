.subckt pi_ramp clk clk_b ramp_bias idle ramp ramp_b vdd vss

* steering drivers, all off in idle, sized for the 96-fin switch gates
Nidle_p idle_b idle vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nidle_n idle_b idle vss vss nmos_lvt l=20n nfin=2 $ static level
Ngpa_p1 gate_pa clk vdd vdd pmos_lvt l=20n nfin=12 $ nand2
Ngpa_p2 gate_pa idle_b vdd vdd pmos_lvt l=20n nfin=12 $ nand2
Ngpa_n1 gate_pa clk gpa_mid vss nmos_lvt l=20n nfin=24 $ stacked pull-down, doubled
Ngpa_n2 gpa_mid idle_b vss vss nmos_lvt l=20n nfin=24 $ stacked pull-down, doubled
Ngpb_p1 gate_pb clk_b vdd vdd pmos_lvt l=20n nfin=12 $ as gate_pa
Ngpb_p2 gate_pb idle_b vdd vdd pmos_lvt l=20n nfin=12 $ as gate_pa
Ngpb_n1 gate_pb clk_b gpb_mid vss nmos_lvt l=20n nfin=24 $ as gate_pa
Ngpb_n2 gpb_mid idle_b vss vss nmos_lvt l=20n nfin=24 $ as gate_pa
Ngna_p1 gna_mid idle vdd vdd pmos_lvt l=20n nfin=24 $ nor2, stacked pull-up, doubled
Ngna_p2 gate_na clk gna_mid vdd pmos_lvt l=20n nfin=24 $ nor2, stacked pull-up, doubled
Ngna_n1 gate_na clk vss vss nmos_lvt l=20n nfin=12 $ nor2
Ngna_n2 gate_na idle vss vss nmos_lvt l=20n nfin=12 $ nor2
Ngnb_p1 gnb_mid idle vdd vdd pmos_lvt l=20n nfin=24 $ as gate_na
Ngnb_p2 gate_nb clk_b gnb_mid vdd pmos_lvt l=20n nfin=24 $ as gate_na
Ngnb_n1 gate_nb clk_b vss vss nmos_lvt l=20n nfin=12 $ as gate_na
Ngnb_n2 gate_nb idle vss vss nmos_lvt l=20n nfin=12 $ as gate_na

* charging source, 19.5 bias units
* the slvt half of each stack holds the lvt half in saturation, so the current holds up to the top of the swing
Nsrc_top vdd ramp_bias src_mid vdd pmos_lvt l=20n nfin=4 nf=156 $ 624 fins, 0.63 uA a fin: low gate drive leaves the stack its headroom at 0.665 V
Nsrc_bottom src_mid ramp_bias src vdd pmos_slvt l=20n nfin=4 nf=156 $ cascode half of the stack
Nsw_pa ramp gate_pa src vdd pmos_slvt l=20n nfin=4 nf=24 $ 96 slvt fins: about 30 mV at the top of the swing
Nsw_pb ramp_b gate_pb src vdd pmos_slvt l=20n nfin=4 nf=24 $ as sw_pa

* discharging sink, gate on the sensed common mode
Nsw_na ramp gate_na snk vss nmos_slvt l=20n nfin=4 nf=24 $ 96 slvt fins, as sw_pa
Nsw_nb ramp_b gate_nb snk vss nmos_slvt l=20n nfin=4 nf=24 $ as sw_na
Nsnk_top snk cm snk_mid vss nmos_slvt l=20n nfin=4 nf=100 $ cascode half, slvt
Nsnk_bottom snk_mid cm vss vss nmos_rvt l=20n nfin=4 nf=100 $ rvt: 360 uA near 0.33 V, so the common mode sits midway between the rails

* common-mode sense
* the sink's gate-drain charge moved cm by 30 mV each half period and bent the falling ramp, so cm is held by 1 pF
Rcm_a ramp cm {20k*res_scale}
Rcm_b ramp_b cm {20k*res_scale}
Ccm_a ramp cm {4f*cap_scale}
Ccm_b ramp_b cm {4f*cap_scale}
Ccm_hold cm vss {1p*cap_scale}

* ramp capacitors, twice the first value to halve the bend from the coupler resistor
Cramp_a ramp vss {200f*cap_scale}
Cramp_b ramp_b vss {200f*cap_scale}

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
