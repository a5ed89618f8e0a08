.subckt clock_divider ph0 rst clk_div2 vdd vss

* local clock
Nckbp ckb ph0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: about 0.25 fF on the ring's ph0
Nckbn ckb ph0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nckp ck ckb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fo2 into the two tgs and keepers
Nckn ck ckb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side

* master latch, transparent while ph0 is low
Nmtgn d ckb m vss nmos_lvt l=20n nfin=2 $ 2 fins: writes m against the 1-fin keeper
Nmtgp d ck m vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nmip mb m vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the slave tg and the keeper
Nmin mb m vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nmkp1 mkp mb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nmkp2 m ckb mkp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock, on while ph0 is high
Nmkn2 m ck mkn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nmkn1 mkn mb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* slave latch, transparent while ph0 is high
Nstgn mb ck s vss nmos_lvt l=20n nfin=2 $ 2 fins: writes s against the 1-fin keeper
Nstgp mb ckb s vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half

* reset nor, q forced low while rst is high
Nqp1 qx rst vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: series pair as strong as a 2-fin pull-up
Nqp2 q s qx vdd pmos_lvt l=20n nfin=4 $ 4 fins: series pair as strong as a 2-fin pull-up
Nqn1 q s vss vss nmos_lvt l=20n nfin=2 $ 2 fins: fo2 into qb and the keeper
Nqn2 q rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: reset pull-down

* slave keeper, on while ph0 is low, so the state holds when the ring stops
Nskp1 skp q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nskp2 s ck skp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nskn2 s ckb skn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nskn1 skn q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* feedback and output buffer
Nqbp d q vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: fo3 into the master tg and the output stage
Nqbn d q vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Noutp clk_div2 d vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: 8 register clocks and the 2:1 stage, about 5 fF, in 15 ps
Noutn clk_div2 d vss vss nmos_lvt l=20n nfin=6 $ 6 fins: matches the p side

* wire load
Cw_ckb ckb vss {0.15f*cap_scale}
Cw_ck ck vss {0.15f*cap_scale}
Cw_m m vss {0.15f*cap_scale}
Cw_mb mb vss {0.15f*cap_scale}
Cw_mkp mkp vss {0.15f*cap_scale}
Cw_mkn mkn vss {0.15f*cap_scale}
Cw_s s vss {0.15f*cap_scale}
Cw_qx qx vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
Cw_skp skp vss {0.15f*cap_scale}
Cw_skn skn vss {0.15f*cap_scale}
Cw_d d vss {0.15f*cap_scale}
Cw_clk_div2 clk_div2 vss {0.15f*cap_scale}

.ends clock_divider
