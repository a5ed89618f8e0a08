.subckt pi_ramp clk clk_b ret ret_b ramp_bias idle ramp ramp_b vdd vss

* idle taken at the rising edge of ret, the clock a quarter period after clk, where a running ramp passes
* its mean. In idle both ramps sit at cm, their running mean, so a stop at that edge leaves each ramp
* near cm, and a restart starts it halfway along its segment, where the running ramp would be, with the
* swing centred from the first cycle.
Xidle_m idle ret_b ret idle_m pend_w vdd vss pi_latch
Xidle_s pend_w ret ret_b rel_w rel_bw vdd vss pi_latch
* the latches drive the gates below through inverters; loaded directly, the slave could not set rel
* within a half period at ss (doc/failures/pi_ramp-restart.rst)
Npend_bp pend_b pend_w vdd vdd pmos_lvt l=20n nfin=12 $ 12 fins for 96 fins of gates and pend's inverter
Npend_bn pend_b pend_w vss vss nmos_lvt l=20n nfin=12 $ as the pmos
Npend_p pend pend_b vdd vdd pmos_lvt l=20n nfin=12 $ 96 fins, set a half period before it is used
Npend_n pend pend_b vss vss nmos_lvt l=20n nfin=12 $ as the pmos
Nrel_p rel rel_bw vdd vdd pmos_lvt l=20n nfin=12 $ 96 fins and rel_b's inverter
Nrel_n rel rel_bw vss vss nmos_lvt l=20n nfin=12 $ as the pmos
Nrel_bp rel_b rel vdd vdd pmos_lvt l=20n nfin=12 $ 96 fins
Nrel_bn rel_b rel vss vss nmos_lvt l=20n nfin=12 $ as the pmos
* en = pend and ret, or rel and ret_b, or pend and rel, and en_b its complement. ret chooses between
* the master (pend) and the slave (rel), so a restart and a stop both reach the steering gates one gate
* after ret. A stop taken from the slave left each ramp near an end of its segment, about 90 mV from cm
* (Ramps stopped away from their mean in a short idle). The pend and rel term holds en through the clock
* edges while running. Each drives 192 fins (steering gates, ties and the idle switches), so the stacks
* that carry an edge are 48 fins
Nen_na en_b pend en_nm vss nmos_lvt l=20n nfin=48 $ stacked pull-down: the restart edge
Nen_nb en_nm ret vss vss nmos_lvt l=20n nfin=48 $ as en_na
Nen_nc en_nm rel vss vss nmos_lvt l=20n nfin=24 $ pend and rel, holds en_b low while running
Nen_nd en_b rel en_nr vss nmos_lvt l=20n nfin=24 $ rel and ret_b, holds en_b low from pend's fall to the stop edge
Nen_ne en_nr ret_b vss vss nmos_lvt l=20n nfin=24 $ as en_nd
Nen_pa en_b pend en_pm vdd pmos_lvt l=20n nfin=48 $ stacked pull-up: the stop edge
Nen_pb en_b ret en_ps vdd pmos_lvt l=20n nfin=24 $ ret and rel low, holds en_b high from pend's rise to the restart edge
Nen_pc en_ps rel en_pm vdd pmos_lvt l=20n nfin=24 $ as en_pb
Nen_pd en_pm rel vdd vdd pmos_lvt l=20n nfin=24 $ holds en_b high in idle
Nen_pe en_pm ret_b vdd vdd pmos_lvt l=20n nfin=48 $ as en_pa
Nen_qa en pend_b en_qm vdd pmos_lvt l=20n nfin=48 $ stacked pull-up: the restart edge
Nen_qb en ret en_qs vdd pmos_lvt l=20n nfin=24 $ ret and rel_b low, holds en high from pend's fall to the stop edge
Nen_qc en_qs rel_b en_qm vdd pmos_lvt l=20n nfin=24 $ as en_qb
Nen_qd en_qm rel_b vdd vdd pmos_lvt l=20n nfin=24 $ holds en high while running
Nen_qe en_qm ret_b vdd vdd pmos_lvt l=20n nfin=48 $ as en_qa
Nen_ra en pend_b en_rm vss nmos_lvt l=20n nfin=48 $ stacked pull-down: the stop edge
Nen_rb en_rm ret vss vss nmos_lvt l=20n nfin=48 $ as en_ra
Nen_rc en_rm rel_b vss vss nmos_lvt l=20n nfin=24 $ pend_b and rel_b, holds en low in idle
Nen_rd en rel_b en_rr vss nmos_lvt l=20n nfin=24 $ rel_b and ret_b, holds en low from pend's rise to the restart edge
Nen_re en_rr ret_b vss vss nmos_lvt l=20n nfin=24 $ as en_rd

* steering drivers, all off in idle, sized for the 96-fin switch gates
Ngpa_p1 gate_pa clk vdd vdd pmos_lvt l=20n nfin=12 $ nand2
Ngpa_p2 gate_pa en vdd vdd pmos_lvt l=20n nfin=12 $ nand2
Ngpa_n1 gate_pa clk gpa_mid vss nmos_lvt l=20n nfin=24 $ stacked pull-down, doubled
Ngpa_n2 gpa_mid en vss vss nmos_lvt l=20n nfin=24 $ stacked pull-down, doubled
Ngpb_p1 gate_pb clk_b vdd vdd pmos_lvt l=20n nfin=12 $ as gate_pa
Ngpb_p2 gate_pb en vdd vdd pmos_lvt l=20n nfin=12 $ as gate_pa
Ngpb_n1 gate_pb clk_b gpb_mid vss nmos_lvt l=20n nfin=24 $ as gate_pa
Ngpb_n2 gpb_mid en vss vss nmos_lvt l=20n nfin=24 $ as gate_pa
Ngna_p1 gna_mid en_b vdd vdd pmos_lvt l=20n nfin=24 $ nor2, stacked pull-up, doubled
Ngna_p2 gate_na clk gna_mid vdd pmos_lvt l=20n nfin=24 $ nor2, stacked pull-up, doubled
Ngna_n1 gate_na clk vss vss nmos_lvt l=20n nfin=12 $ nor2
Ngna_n2 gate_na en_b vss vss nmos_lvt l=20n nfin=12 $ nor2
Ngnb_p1 gnb_mid en_b vdd vdd pmos_lvt l=20n nfin=24 $ as gate_na
Ngnb_p2 gate_nb clk_b gnb_mid vdd pmos_lvt l=20n nfin=24 $ as gate_na
Ngnb_n1 gate_nb clk_b vss vss nmos_lvt l=20n nfin=12 $ as gate_na
Ngnb_n2 gate_nb en_b vss vss nmos_lvt l=20n nfin=12 $ as gate_na

* charging source, 19.5 bias units
* the slvt half of each stack holds the lvt half in saturation, so the current holds up to the top of the swing
Nsrc_top vdd ramp_bias src_mid vdd pmos_lvt l=20n nfin=4 nf=156 $ 624 fins, 0.63 uA a fin: low gate drive leaves the stack its headroom at 0.665 V
Nsrc_bottom src_mid ramp_bias src vdd pmos_slvt l=20n nfin=4 nf=156 $ cascode half of the stack
Nsw_pa ramp gate_pa src vdd pmos_slvt l=20n nfin=4 nf=24 $ 96 slvt fins: about 30 mV at the top of the swing
Nsw_pb ramp_b gate_pb src vdd pmos_slvt l=20n nfin=4 nf=24 $ as sw_pa
Nsw_pi cm en src vdd pmos_slvt l=20n nfin=4 nf=24 $ as sw_pa: in idle the source runs on into cm, so src and ramp_bias keep their levels

* discharging sink, gate on the sensed common mode
Nsw_na ramp gate_na snk vss nmos_slvt l=20n nfin=4 nf=24 $ 96 slvt fins, as sw_pa
Nsw_nb ramp_b gate_nb snk vss nmos_slvt l=20n nfin=4 nf=24 $ as sw_na
Nsw_ni cm en_b snk vss nmos_slvt l=20n nfin=4 nf=24 $ as sw_na: in idle the sink draws from cm, which settles where sink and source match, as it does running
Nsnk_top snk cm_c snk_mid vss nmos_slvt l=20n nfin=4 nf=100 $ cascode half, slvt, gate on cm_c so that its drain's sawtooth does not reach cm
Nsnk_bottom snk_mid cm vss vss nmos_rvt l=20n nfin=4 nf=100 $ rvt: 360 uA near 0.33 V, so the common mode sits midway between the rails

* common-mode sense: the pair's common mode integrates source minus sink on the ramp capacitors
* (about 8 Grad/s), and cm closes the loop through the sink. With cm held by 1 pF the loop had a
* 10 ns pole and rang with a 7 ns period for 20 ns after every disturbance (doc/failures/pi-hold-settling.rst).
* Now cm follows the pair directly through Ccm_a and Ccm_b (a zero at 0.55 ns) and its own pole is at 0.9 ns:
* about 3 Grad/s, near critical damping, so a step of the pair's common mode settles within a few cycles
Rcm_a ramp cm {20k*res_scale}
Rcm_b ramp_b cm {20k*res_scale}
Ccm_a ramp cm {27f*cap_scale}
Ccm_b ramp_b cm {27f*cap_scale}
Ccm_hold cm vss {20f*cap_scale}
* the cascode's gate, the pair's mean through its own resistors, so it draws no current from cm;
* 0.5 pF keeps the cascode drain's sawtooth on it to a few mV
Rcasc_a ramp cm_c {100k*res_scale}
Rcasc_b ramp_b cm_c {100k*res_scale}
Ccasc cm_c vss {500f*cap_scale}

* ramp capacitors, 200 fF with Ccm_a into cm, which the complementary ramp holds still: twice the first value
* to halve the bend from the coupler resistor
Cramp_a ramp vss {173f*cap_scale}
Cramp_b ramp_b vss {173f*cap_scale}

* idle ties both ramps to cm, the running mean, so a coupler or dac step in idle cannot move them
Ntie_an ramp en_b cm vss nmos_slvt l=20n nfin=12 $ 12 slvt fins: about 450 ohm at cm with tie_ap, so the coupler's charge moves a stopped ramp little
Ntie_ap ramp en cm vdd pmos_slvt l=20n nfin=12 $ pairs with tie_an
Ntie_bn ramp_b en_b cm vss nmos_slvt l=20n nfin=12 $ as tie_an
Ntie_bp ramp_b en cm vdd pmos_slvt l=20n nfin=12 $ as tie_an

* wire load
Cw_en en vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_b en_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_pm en_pm vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_nm en_nm vss {0.15f*cap_scale*pi_wire_scale}
Cw_rel rel vss {0.15f*cap_scale*pi_wire_scale}
Cw_rel_b rel_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_pend pend vss {0.15f*cap_scale*pi_wire_scale}
Cw_pend_b pend_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_qm en_qm vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_rm en_rm vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_nr en_nr vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_ps en_ps vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_qs en_qs vss {0.15f*cap_scale*pi_wire_scale}
Cw_en_rr en_rr vss {0.15f*cap_scale*pi_wire_scale}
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
Cw_cm_c cm_c vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp ramp vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_b ramp_b vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ramp
