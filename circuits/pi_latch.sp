.subckt pi_latch d en enb q qb vdd vss pass=2

* transparent while en is high, q follows d
Npass_n d en q vss nmos_lvt l=20n nfin={pass} $ 2 fins by default: writes q against the 1-fin keeper
Npass_p d enb q vdd pmos_lvt l=20n nfin={pass} $ pairs with pass_n
Nout_p qb q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the next latch or a gate pair
Nout_n qb q vss vss nmos_lvt l=20n nfin=2 $ matches the p side

* ratioed keeper, a writer needs about twice its strength
Nkeep_p q qb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nkeep_n q qb vss vss nmos_lvt l=20n nfin=1 $ minimum

* wire load
Cw_q q vss {0.15f*cap_scale*pi_wire_scale}
Cw_qb qb vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_latch
