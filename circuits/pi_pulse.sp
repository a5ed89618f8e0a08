.subckt pi_pulse pwm pulse vdd vss

* delayed complement, five slvt inverters
Nd1_p d1 pwm vdd vdd pmos_slvt l=20n nfin=1 $ one fin, slvt: five stages make about 30 ps at tt
Nd1_n d1 pwm vss vss nmos_slvt l=20n nfin=1 $ one fin
Nd2_p d2 d1 vdd vdd pmos_slvt l=20n nfin=1 $ one fin
Nd2_n d2 d1 vss vss nmos_slvt l=20n nfin=1 $ one fin
Nd3_p d3 d2 vdd vdd pmos_slvt l=20n nfin=1 $ one fin
Nd3_n d3 d2 vss vss nmos_slvt l=20n nfin=1 $ one fin
Nd4_p d4 d3 vdd vdd pmos_slvt l=20n nfin=1 $ one fin
Nd4_n d4 d3 vss vss nmos_slvt l=20n nfin=1 $ one fin
Nd5_p late_b d4 vdd vdd pmos_slvt l=20n nfin=1 $ one fin
Nd5_n late_b d4 vss vss nmos_slvt l=20n nfin=1 $ one fin

* pulse while pwm is high and its delayed complement still high
Ngate_p1 gate_b pwm vdd vdd pmos_lvt l=20n nfin=2 $ nand2
Ngate_p2 gate_b late_b vdd vdd pmos_lvt l=20n nfin=2 $ nand2
Ngate_n1 gate_b pwm gate_mid vss nmos_lvt l=20n nfin=4 $ stacked pull-down sets the leading edge, doubled
Ngate_n2 gate_mid late_b vss vss nmos_lvt l=20n nfin=4 $ stacked pull-down, doubled
Nout_p pulse gate_b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives a 2-fin ring gate and its wire
Nout_n pulse gate_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: only the trailing edge

* wire load
Cw_d1 d1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_d2 d2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_d3 d3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_d4 d4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_late_b late_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_gate_b gate_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_gate_mid gate_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_pulse pulse vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_pulse
