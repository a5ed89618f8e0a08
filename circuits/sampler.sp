.subckt sampler dq vref clk q qb vdd vss

* clock inverter
Nclkp clkb clk vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: fanout 1 into tail and resets
Nclkn clkb clk vss vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: tail on within a few ps of clk

* tail and input pair
Ntail tail clkb vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: a 16-fin tail drove the pair into triode
Nindq p dq tail vdd pmos_slvt l=20n nfin=4 nf=6 $ 24 fins: 3.1 mV sigma, slvt for 0.19 V inputs
Ninref n vref tail vdd pmos_slvt l=20n nfin=4 nf=6 $ 24 fins: as nindq, 0.45 fF at dq in reset

* regeneration
Nlatp1 x y p vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: 0.72 of its threshold shift reaches the input
Nlatp2 y x n vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: as nlatp1
Nlatn1 x y vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 0.19 of its threshold shift reaches the input
Nlatn2 y x vss vss nmos_lvt l=20n nfin=4 $ 4 fins: as nlatn1

* reset to vss while clk is low
Nrstp p clkb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clears p within 20 ps of reset
Nrstn n clkb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as nrstp
Nrstx x clkb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as nrstp
Nrsty y clkb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: as nrstp

* active-low set and reset
Nxbp xb x vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on x
Nxbn xb x vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on x
Nybp yb y vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on y
Nybn yb y vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on y

* sr latch driven from both sides
Nqup q yb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: q rises one gate after y
Nqdn q x vss vss nmos_lvt l=20n nfin=3 $ 3 fins: q falls directly from x
Nqbup qb xb vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: as nqup
Nqbdn qb y vss vss nmos_lvt l=20n nfin=3 $ 3 fins: as nqdn

* keepers
Nkqp q qb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: a third of the drivers, holds q through reset
Nkqn q qb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as nkqp
Nkqbp qb q vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: as nkqp
Nkqbn qb q vss vss nmos_lvt l=20n nfin=1 $ 1 fin: as nkqp

* wire load
Cw_clkb clkb vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_p p vss {0.15f*cap_scale}
Cw_n n vss {0.15f*cap_scale}
Cw_x x vss {0.15f*cap_scale}
Cw_y y vss {0.15f*cap_scale}
Cw_xb xb vss {0.15f*cap_scale}
Cw_yb yb vss {0.15f*cap_scale}
Cw_q q vss {0.15f*cap_scale}
Cw_qb qb vss {0.15f*cap_scale}
.ends sampler
