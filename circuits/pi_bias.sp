.subckt pi_bias clk_i clk_ib idle ramp_bias ring_bias vdd vss

* reference at half the supply
Rref_top vdd vref {100k*res_scale}
Rref_bottom vref vss {100k*res_scale}

* clock drivers, one for each phase
* the switches below are 80 fins a phase, so each phase is buffered to keep clk_i and clk_ib close to
* the load that clk_q and clk_qb carry
Ndrive_i_first_p drive_i_b clk_i vdd vdd pmos_lvt l=20n nfin=2 $ 4 fins on clk_i, fanout 4 into the second stage
Ndrive_i_first_n drive_i_b clk_i vss vss nmos_lvt l=20n nfin=2 $ as the pmos
Ndrive_i_p drive_i drive_i_b vdd vdd pmos_lvt l=20n nfin=8 $ 16 fins for 80 fins of switch gates
Ndrive_i_n drive_i drive_i_b vss vss nmos_lvt l=20n nfin=8 $ as the pmos
Ndrive_ib_first_p drive_ib_b clk_ib vdd vdd pmos_lvt l=20n nfin=2 $ as phase i
Ndrive_ib_first_n drive_ib_b clk_ib vss vss nmos_lvt l=20n nfin=2 $ as phase i
Ndrive_ib_p drive_ib drive_ib_b vdd vdd pmos_lvt l=20n nfin=8 $ as phase i
Ndrive_ib_n drive_ib drive_ib_b vss vss nmos_lvt l=20n nfin=8 $ as phase i

* switched capacitors, one charging while the other empties, four units
* 38.53 fF is four units of 9.52 fF plus the wire load that only one copy of each node carries
Csw_a sw_a vss {38.53f*cap_scale}
Csw_b sw_b vss {38.53f*cap_scale}
Nsw_a_n sw_a drive_i va vss nmos_lvt l=20n nfin=4 nf=8 $ 32 fins: four units of the 8-fin switch, same settling into 38 fF
Nsw_a_p sw_a drive_ib va vdd pmos_lvt l=20n nfin=4 nf=8 $ 32 fins, pairs with the nmos
Nsw_a_dump sw_a drive_ib vss vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: four units of the dump switch
Nsw_b_n sw_b drive_ib va vss nmos_lvt l=20n nfin=4 nf=8 $ as phase a
Nsw_b_p sw_b drive_i va vdd pmos_lvt l=20n nfin=4 nf=8 $ as phase a
Nsw_b_dump sw_b drive_i vss vss nmos_lvt l=20n nfin=4 nf=4 $ as phase a

* feed current, four copies of one ramp source unit with its switch
Nfeed_top vdd ramp_bias feed_mid vdd pmos_lvt l=20n nfin=4 nf=32 $ four units: 80 uA in 128 fins, the ramp source's density
Nfeed_bottom feed_mid ramp_bias feed_sw vdd pmos_slvt l=20n nfin=4 nf=32 $ cascode half, as in the ramp source
Nfeed_switch feed_sw vss va vdd pmos_slvt l=20n nfin=4 nf=4 $ always on; 16 fins copy the running ramp's current per unit within 1 % at tt, ss and ff
Chold va vss {400f*cap_scale}
* dc path for the operating point, 35 nA against 80 uA
Rleak va vss {10meg*res_scale}

* error amplifier, dominant pole on ramp_bias
Rtail_bias vdd tail_gate {150k*res_scale}
Ntail_diode tail_gate tail_gate vss vss nmos_lvt l=20n nfin=2 $ 2.7 uA reference
Ntail tail tail_gate vss vss nmos_lvt l=20n nfin=2 nf=2 $ 5 uA tail
* each side of the pair is a stack of three 12-fin devices, so it keeps about the single unit's gm at
* the same current; 32 fins in parallel ran deeper into weak inversion and took the loop's overshoot
* at ff from 11 % to 18 %
Npair_a_top load va pair_a_upper vss nmos_lvt l=20n nfin=4 nf=3 $ 12 fins, a third of the stack: 36 fins against the single unit's 4
Npair_a_middle pair_a_upper va pair_a_lower vss nmos_lvt l=20n nfin=4 nf=3 $ 12 fins, a third of the stack
Npair_a_bottom pair_a_lower va tail vss nmos_lvt l=20n nfin=4 nf=3 $ 12 fins, a third of the stack
Npair_b_top ramp_bias vref pair_b_upper vss nmos_lvt l=20n nfin=4 nf=3 $ matches pair_a
Npair_b_middle pair_b_upper vref pair_b_lower vss nmos_lvt l=20n nfin=4 nf=3 $ matches pair_a
Npair_b_bottom pair_b_lower vref tail vss nmos_lvt l=20n nfin=4 nf=3 $ matches pair_a
* each side of the mirror is a stack of two 8-fin devices, so it has eight times the fins of the
* single unit at about its gate voltage; a 16-fin device sat in weak inversion above ramp_bias and
* left va 2.9 mV low at tt and 4.9 mV low at ss
Nload_diode_top load_diode_mid load vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins, half the stack
Nload_diode_bottom load load load_diode_mid vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins, half the stack
Nload_top load_mid load vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ matches the diode stack
Nload_bottom ramp_bias load load_mid vdd pmos_lvt l=20n nfin=4 nf=2 $ matches the diode stack
* 2 pF damps the loop at ff, where its tail current is largest; with 1 pF it rang with a period of
* about 9 ns and moved the ring phase through the first hold (failure note Holds of the pi bench not settled
* to 0.5 % of a step, section The first hold at ff)
Ccomp ramp_bias vdd {2p*cap_scale}

* ring reference, 80 uA into its diode at the typical corner
* four units at the feed's density, because the reference diode and this source set most of the
* ring's speed spread under mismatch and a single unit left 3 sigma close to the lock limit at ff
Nring_top vdd ramp_bias ring_mid vdd pmos_lvt l=20n nfin=4 nf=32 $ four units of the feed
Nring_bottom ring_mid ramp_bias ring_sw vdd pmos_slvt l=20n nfin=4 nf=32 $ four units of the feed
Nring_switch ring_sw vss ring_bias vdd pmos_slvt l=20n nfin=4 nf=5 $ slvt at the ramp switch's density, so the ring current follows the feed at ss as well
Nring_diode ring_bias ring_bias vss vss nmos_lvt l=20n nfin=2 nf=4 $ 8 fins: 10 uA a fin, the legs' density

* wire load
Cw_vref vref vss {0.15f*cap_scale*pi_wire_scale}
Cw_drive_i_b drive_i_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_drive_i drive_i vss {0.15f*cap_scale*pi_wire_scale}
Cw_drive_ib_b drive_ib_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_drive_ib drive_ib vss {0.15f*cap_scale*pi_wire_scale}
Cw_sw_a sw_a vss {0.15f*cap_scale*pi_wire_scale}
Cw_sw_b sw_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_va va vss {0.15f*cap_scale*pi_wire_scale}
Cw_feed_mid feed_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_feed_sw feed_sw vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail_gate tail_gate vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail tail vss {0.15f*cap_scale*pi_wire_scale}
Cw_pair_a_upper pair_a_upper vss {0.15f*cap_scale*pi_wire_scale}
Cw_pair_a_lower pair_a_lower vss {0.15f*cap_scale*pi_wire_scale}
Cw_pair_b_upper pair_b_upper vss {0.15f*cap_scale*pi_wire_scale}
Cw_pair_b_lower pair_b_lower vss {0.15f*cap_scale*pi_wire_scale}
Cw_load load vss {0.15f*cap_scale*pi_wire_scale}
Cw_load_diode_mid load_diode_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_load_mid load_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_ramp_bias ramp_bias vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_mid ring_mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_sw ring_sw vss {0.15f*cap_scale*pi_wire_scale}
Cw_ring_bias ring_bias vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_bias
