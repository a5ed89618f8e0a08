.subckt pi_ring inj0 inj1 inj2 inj3 raw0 raw0b rst ring_bias band0 band1 run ph0 ph90 ph180 ph270 ph315 vdd vss

.subckt pi_ring_starved in out vbp vbn vdd vss starve=2
Nsp sp vbp vdd vdd pmos_lvt l=20n nfin={starve} $ 2 fins: 20 uA at tt, 1 fin for the cross pair
Nip out in sp vdd pmos_lvt l=20n nfin=2 $ minimum, the starving device sets the speed
Nin out in sn vss nmos_lvt l=20n nfin=2 $ minimum
Nsn sn vbn vss vss nmos_lvt l=20n nfin={starve} $ as the pmos
Cw_sp sp vss {0.15f*cap_scale*pi_wire_scale}
Cw_sn sn vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ring_starved

.subckt pi_ring_stage in_a in_b out_a out_b vbp vbn vdd vss
* main pair carries the ring, the weaker cross pair keeps a and b apart
Xmain_a in_a out_a vbp vbn vdd vss pi_ring_starved starve=2
Xmain_b in_b out_b vbp vbn vdd vss pi_ring_starved starve=2
Xcross_a out_b out_a vbp vbn vdd vss pi_ring_starved starve=1
Xcross_b out_a out_b vbp vbn vdd vss pi_ring_starved starve=1
Cw_out_a out_a vss {0.15f*cap_scale*pi_wire_scale}
Cw_out_b out_b vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ring_stage

.subckt pi_ring_tap node hold holdb out vdd vss
* stop devices, or their dummies, and an output buffer on every ring node
Nhold node hold vss vss nmos_lvt l=20n nfin=2 $ outruns a 20 uA stage several times over
Nholdb node holdb vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: holds ph180 high against an injection pulse
Nb1p mid node vdd vdd pmos_lvt l=20n nfin=2 $ minimum load on the ring node
Nb1n mid node vss vss nmos_lvt l=20n nfin=2 $ minimum
Nb2p out mid vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: about 10 ps edges into 3 fF
Nb2n out mid vss vss nmos_lvt l=20n nfin=4 $ as the pmos
Cw_mid mid vss {0.15f*cap_scale*pi_wire_scale}
Cw_out out vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ring_tap

.subckt pi_ring_inverter a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nn y a vss vss nmos_lvt l=20n nfin=2 $ minimum
Cw_y y vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ring_inverter

.subckt pi_ring_load node vdd vss
* the node load of a tap, for the 45 degree nodes that drive nothing
Nhold node vss vss vss nmos_lvt l=20n nfin=2 $ as the tap's stop device
Nholdb node vdd vdd vdd pmos_lvt l=20n nfin=4 $ as the tap's stop device
Nb1p mid node vdd vdd pmos_lvt l=20n nfin=2 $ as the tap's first stage
Nb1n mid node vss vss nmos_lvt l=20n nfin=2 $ as the tap's first stage
Cw_mid mid vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_ring_load


* band bias in half units of 10 uA of stage current: 6, 7, 8 and 9 units for bands 0 to 3, so that a
* ring 15 % fast or slow under mismatch still has a band within about 5 % of the input clock; a locked
* ring that runs 13 % fast sits near the end of its injection windows and slips at a boundary
* (failure note Interpolator under mismatch: span and lock)
Nleg0 p0 ring_bias vss vss nmos_lvt l=20n nfin=1 nf=12 $ twelve half units, a fin each at the reference diode's density
Nsw0 vbp vdd p0 vss nmos_lvt l=20n nfin=2 nf=6 $ always on, matches the band switches
Nleg1 p1 ring_bias vss vss nmos_lvt l=20n nfin=1 nf=2 $ two half units, about 10% of speed
Nsw1 vbp band0 p1 vss nmos_lvt l=20n nfin=1 nf=2 $ switch, a fin a half unit
Nleg2 p2 ring_bias vss vss nmos_lvt l=20n nfin=1 nf=4 $ four half units
Nsw2 vbp band1 p2 vss nmos_lvt l=20n nfin=1 nf=4 $ switch, a fin a half unit
Npd vbp vbp vdd vdd pmos_lvt l=20n nfin=2 nf=8 $ 16 fins: a 2-fin stage device gets an eighth of the legs
Npm vbn vbp vdd vdd pmos_lvt l=20n nfin=2 nf=8 $ copies the leg current to the nmos side
Nnd vbn vbn vss vss nmos_lvt l=20n nfin=2 nf=8 $ 16 fins, as the pmos diode
Cbp vbp vdd {20f*cap_scale} $ holds the bias against stage kickback
Cbn vbn vss {20f*cap_scale} $ as cbp
Cw_p0 p0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_p1 p1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_p2 p2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_vbp vbp vss {0.15f*cap_scale*pi_wire_scale}
Cw_vbn vbn vss {0.15f*cap_scale*pi_wire_scale}

* four stages, crossed at the return
Xs1 b4 a4 a1 b1 vbp vbn vdd vss pi_ring_stage
Xs2 a1 b1 a2 b2 vbp vbn vdd vss pi_ring_stage
Xs3 a2 b2 a3 b3 vbp vbn vdd vss pi_ring_stage
Xs4 a3 b3 a4 b4 vbp vbn vdd vss pi_ring_stage

* stop latch, set and cleared only at a ph0-path pulse, and set by reset, because no pulse
* comes while reset holds the ramps; 4-fin pass devices, because the pulse is the latch's
* only write window (a 2-fin pair failed to release the ring at ss)
Xhold run raw0 raw0b holdb hold vdd vss pi_latch pass=4
Xhold_drive hold holdb_gate vdd vss pi_ring_inverter
Nreset holdb rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: outruns the latch's 1-fin keeper

* injection
* each pulse shorts its node pair to the crossing level, which advances a late ring and
* retards an early one. The pulse alone cannot tell ph0 from ph180: the release from a stop
* makes ph0 rise after inj0, and pi_quadrant passes a pulse only inside its node's quarter
* period, so a ring half a period off sees no pulses and slides back.
Ninj0 a1 inj0 b1 vss nmos_lvt l=20n nfin=3 $ 3 fins: shorts the pair within the 30 ps pulse
Ninj2 b1 inj2 a1 vss nmos_lvt l=20n nfin=3 $ 3 fins: shorts the pair within the 30 ps pulse
Ninj1 a3 inj1 b3 vss nmos_lvt l=20n nfin=3 $ 3 fins: shorts the pair within the 30 ps pulse
Ninj3 b3 inj3 a3 vss nmos_lvt l=20n nfin=3 $ 3 fins: shorts the pair within the 30 ps pulse
Nda2 a2 vss b2 vss nmos_lvt l=20n nfin=3 $ dummy, equal load on every node
Ndb2 b2 vss a2 vss nmos_lvt l=20n nfin=3 $ dummy, equal load on every node
Nda4 a4 vss b4 vss nmos_lvt l=20n nfin=3 $ dummy, equal load on every node
Ndb4 b4 vss a4 vss nmos_lvt l=20n nfin=3 $ dummy, equal load on every node

* quadrature taps, the 315 degree tap for the polarity check, and equal loads on the other
* 45 degree nodes
Xt_a1 a1 hold vdd ph0 vdd vss pi_ring_tap
Xt_b1 b1 vss holdb_gate ph180 vdd vss pi_ring_tap
Xt_a3 a3 vss vdd ph90 vdd vss pi_ring_tap
Xt_b3 b3 vss vdd ph270 vdd vss pi_ring_tap
Xt_a4 a4 vss vdd ph315 vdd vss pi_ring_tap
Xl_b2 b2 vdd vss pi_ring_load
Xl_a2 a2 vdd vss pi_ring_load
Xl_b4 b4 vdd vss pi_ring_load

.ends pi_ring
