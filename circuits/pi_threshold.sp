.subckt pi_threshold vth_ctl_p vth_ctl_n vdd vss

* half-supply reference
Rmid_top vdd mid {100k*res_scale}
Rmid_bottom mid vss {100k*res_scale}
* the replica's miller charge would otherwise move mid and ring the loop
Cmid_top mid vdd {500f*cap_scale}
Cmid_bottom mid vss {500f*cap_scale}

* replica of the comparator input inverter, three times its size
Nrep_head rep_head control vdd vdd pmos_rvt l=20n nfin=4 nf=84 $ 336 fins, three comparator feet
Nrep_p replica mid rep_head vdd pmos_rvt l=20n nfin=4 nf=42 $ 168 fins each: replica sigma under 1 mV
Nrep_n replica mid rep_foot vss nmos_rvt l=20n nfin=4 nf=42 $ 168 fins, see rep_p
Nrep_foot rep_foot control vss vss nmos_rvt l=20n nfin=4 nf=84 $ 336 fins, see rep_head

* second-stage trip point, the level the input stage must reach at x = vdd/2
* a fixed vdd/2 here left the comparators' effective threshold off by the second stage's trip error over the gain of the first
Ntrip_p trip trip vdd vdd pmos_lvt l=20n nfin=8 $ four sharp_p: quarter of the mismatch
Ntrip_n trip trip vss vss nmos_lvt l=20n nfin=8 $ four sharp_n, same ratio

* error amplifier holds the replica output at that trip point
Rtail_bias vdd tail_gate {150k*res_scale}
Ntail_diode tail_gate tail_gate vss vss nmos_lvt l=20n nfin=2 $ 2.7 uA reference
Ntail tail tail_gate vss vss nmos_lvt l=20n nfin=2 nf=2 $ 5 uA tail
Npair_a load replica tail vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: 0.2 mV offset referred through the replica gain
Npair_b control trip tail vss nmos_lvt l=20n nfin=4 nf=4 $ matches pair_a
Nload_diode load load vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ mirror load
Nload control load vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ mirror load
Ccomp control vss {2p*cap_scale}

* both gates follow the loop, each filtered to its own source rail
Rctl_p control vth_ctl_p {10k*res_scale}
Cctl_p vth_ctl_p vdd {200f*cap_scale}
Rctl_n control vth_ctl_n {10k*res_scale}
Cctl_n vth_ctl_n vss {200f*cap_scale}

* wire load
Cw_trip trip vss {0.15f*cap_scale*pi_wire_scale}
Cw_mid mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_rep_head rep_head vss {0.15f*cap_scale*pi_wire_scale}
Cw_rep_foot rep_foot vss {0.15f*cap_scale*pi_wire_scale}
Cw_replica replica vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail_gate tail_gate vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail tail vss {0.15f*cap_scale*pi_wire_scale}
Cw_load load vss {0.15f*cap_scale*pi_wire_scale}
Cw_control control vss {0.15f*cap_scale*pi_wire_scale}
Cw_vth_ctl_p vth_ctl_p vss {0.15f*cap_scale*pi_wire_scale}
Cw_vth_ctl_n vth_ctl_n vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_threshold
