.subckt pi_bias clk_i clk_ib idle ramp_bias ring_bias vdd vss

* reference at half the supply
Rref_top vdd vref {100k*res_scale}
Rref_bottom vref vss {100k*res_scale}

* switched capacitors, one charging while the other empties
Csw_a sw_a vss {9.52f*cap_scale}
Csw_b sw_b vss {9.52f*cap_scale}
Nsw_a_n sw_a clk_i va vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: charges 9.5 fF to 0.2% in a half period at ss
Nsw_a_p sw_a clk_ib va vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins, pairs with the nmos
Nsw_a_dump sw_a clk_ib vss vss nmos_lvt l=20n nfin=4 $ 4 fins: full gate drive, empties 9.5 fF well within a half period
Nsw_b_n sw_b clk_ib va vss nmos_lvt l=20n nfin=4 nf=2 $ as phase a
Nsw_b_p sw_b clk_i va vdd pmos_lvt l=20n nfin=4 nf=2 $ as phase a
Nsw_b_dump sw_b clk_i vss vss nmos_lvt l=20n nfin=4 $ as phase a

* feed current, a copy of one ramp source unit with its switch
Nfeed_top vdd ramp_bias feed_mid vdd pmos_lvt l=20n nfin=4 nf=8 $ unit: 20 uA in 32 fins, the ramp source's density
Nfeed_bottom feed_mid ramp_bias feed_sw vdd pmos_slvt l=20n nfin=4 nf=8 $ cascode half, as in the ramp source
Nfeed_switch feed_sw vss va vdd pmos_slvt l=20n nfin=2 $ the ramp steering switch at the same current density, always on
Chold va vss {100f*cap_scale}
* dc path for the operating point, 35 nA against 20 uA
Rleak va vss {10meg*res_scale}

* error amplifier, dominant pole on ramp_bias
Rtail_bias vdd tail_gate {150k*res_scale}
Ntail_diode tail_gate tail_gate vss vss nmos_lvt l=20n nfin=2 $ 2.7 uA reference
Ntail tail tail_gate vss vss nmos_lvt l=20n nfin=2 nf=2 $ 5 uA tail
Npair_a load va tail vss nmos_lvt l=20n nfin=4 $ gm/id 25 at 2.5 uA
Npair_b ramp_bias vref tail vss nmos_lvt l=20n nfin=4 $ matches pair_a
Nload_diode load load vdd vdd pmos_lvt l=20n nfin=2 $ mirror load
Nload ramp_bias load vdd vdd pmos_lvt l=20n nfin=2 $ mirror load
* 2 pF damps the loop at ff, where its tail current is largest; with 1 pF it rang with a period of
* about 9 ns and moved the ring phase through the first hold (failure note Holds of the pi bench not settled
* to 0.5 % of a step, section The first hold at ff)
Ccomp ramp_bias vdd {2p*cap_scale}

* ring reference, 80 uA into its diode at the typical corner
* four units at the feed's density, because the reference diode and this source set most of the
* ring's speed spread under mismatch and a single unit left 3 sigma close to the lock limit at ff
Nring_top vdd ramp_bias ring_mid vdd pmos_lvt l=20n nfin=4 nf=32 $ four units of the feed
Nring_bottom ring_mid ramp_bias ring_sw vdd pmos_slvt l=20n nfin=4 nf=32 $ four units of the feed
Nring_switch ring_sw vss ring_bias vdd pmos_lvt l=20n nfin=2 nf=4 $ switch replica, four units
Nring_diode ring_bias ring_bias vss vss nmos_lvt l=20n nfin=2 nf=4 $ 8 fins: 10 uA a fin, the legs' density

* wire load
Cw_vref vref vss {0.15f*cap_scale*pi_wire_scale}
Cw_sw_a sw_a vss {0.15f*cap_scale*pi_wire_scale}
Cw_sw_b sw_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_va va vss {0.15f*cap_scale*pi_wire_scale}
Cw_feed_mid feed_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_feed_sw feed_sw vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail_gate tail_gate vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail tail vss {0.15f*cap_scale*pi_wire_scale}
Cw_load load vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_bias ramp_bias vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_mid ring_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_sw ring_sw vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_bias ring_bias vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_bias
