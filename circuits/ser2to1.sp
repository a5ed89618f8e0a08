.subckt ser2to1 d0 d1 d2 d3 d4 d5 d6 d7 clk_div2 s0 s1 s2 s3 vdd vss

* local clock
Nckinp ckin clk_div2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: about 0.25 fF on clk_div2
Nckinn ckin clk_div2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nckp ck ckin vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: 16 clocked gates, about 1.5 fF, in 10 ps
Nckn ck ckin vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches the p side
Nckbp ckb ck vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the other clock rail of the same gates
Nckbn ckb ck vss vss nmos_lvt l=20n nfin=4 $ 4 fins: matches the p side

* stream 0, latch for d4, transparent while clk_div2 is low
Nl0tgn d4 ckb l0 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nl0tgp d4 ck l0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nl0ip l0b l0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the keeper only
Nl0in l0b l0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: matches the p side
Nl0kp1 l0kp l0b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nl0kp2 l0 ckb l0kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock, on while clk_div2 is high
Nl0kn2 l0 ck l0kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nl0kn1 l0kn l0b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 0, d0 while clk_div2 is low, latched d4 while high
Na0p1 a0p d0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Na0p2 x0 ck a0p vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pair, same as the n side
Na0n2 x0 ckb a0n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is low
Na0n1 a0n d0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Nb0p1 b0p l0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Nb0p2 x0 ckb b0p vdd pmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb0n2 x0 ck b0n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb0n1 b0n l0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Ns0p s0 x0 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: two 4:1 retiming latches, about 1 fF
Ns0n s0 x0 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: matches the p side

* stream 1, latch for d5, transparent while clk_div2 is low
Nl1tgn d5 ckb l1 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nl1tgp d5 ck l1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nl1ip l1b l1 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the keeper only
Nl1in l1b l1 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: matches the p side
Nl1kp1 l1kp l1b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nl1kp2 l1 ckb l1kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock, on while clk_div2 is high
Nl1kn2 l1 ck l1kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nl1kn1 l1kn l1b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 1, d1 while clk_div2 is low, latched d5 while high
Na1p1 a1p d1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Na1p2 x1 ck a1p vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pair, same as the n side
Na1n2 x1 ckb a1n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is low
Na1n1 a1n d1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Nb1p1 b1p l1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Nb1p2 x1 ckb b1p vdd pmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb1n2 x1 ck b1n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb1n1 b1n l1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Ns1p s1 x1 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: two 4:1 retiming latches, about 1 fF
Ns1n s1 x1 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: matches the p side

* stream 2, latch for d6, transparent while clk_div2 is low
Nl2tgn d6 ckb l2 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nl2tgp d6 ck l2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nl2ip l2b l2 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the keeper only
Nl2in l2b l2 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: matches the p side
Nl2kp1 l2kp l2b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nl2kp2 l2 ckb l2kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock, on while clk_div2 is high
Nl2kn2 l2 ck l2kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nl2kn1 l2kn l2b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 2, d2 while clk_div2 is low, latched d6 while high
Na2p1 a2p d2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Na2p2 x2 ck a2p vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pair, same as the n side
Na2n2 x2 ckb a2n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is low
Na2n1 a2n d2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Nb2p1 b2p l2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Nb2p2 x2 ckb b2p vdd pmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb2n2 x2 ck b2n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb2n1 b2n l2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Ns2p s2 x2 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: two 4:1 retiming latches, about 1 fF
Ns2n s2 x2 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: matches the p side

* stream 3, latch for d7, transparent while clk_div2 is low
Nl3tgn d7 ckb l3 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nl3tgp d7 ck l3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nl3ip l3b l3 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the keeper only
Nl3in l3b l3 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: matches the p side
Nl3kp1 l3kp l3b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nl3kp2 l3 ckb l3kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock, on while clk_div2 is high
Nl3kn2 l3 ck l3kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nl3kn1 l3kn l3b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 3, d3 while clk_div2 is low, latched d7 while high
Na3p1 a3p d3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Na3p2 x3 ck a3p vdd pmos_lvt l=20n nfin=2 $ 2 fins: series pair, same as the n side
Na3n2 x3 ckb a3n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is low
Na3n1 a3n d3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: 3 ps fo1 tristate
Nb3p1 b3p l3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Nb3p2 x3 ckb b3p vdd pmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb3n2 x3 ck b3n vss nmos_lvt l=20n nfin=2 $ 2 fins: on while clk_div2 is high
Nb3n1 b3n l3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as the other branch
Ns3p s3 x3 vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: two 4:1 retiming latches, about 1 fF
Ns3n s3 x3 vss vss nmos_lvt l=20n nfin=3 $ 3 fins: matches the p side

* wire load
Cw_ckin ckin vss {0.15f*cap_scale}
Cw_ck ck vss {0.15f*cap_scale}
Cw_ckb ckb vss {0.15f*cap_scale}
Cw_l0 l0 vss {0.15f*cap_scale}
Cw_l0b l0b vss {0.15f*cap_scale}
Cw_l0kp l0kp vss {0.15f*cap_scale}
Cw_l0kn l0kn vss {0.15f*cap_scale}
Cw_a0p a0p vss {0.15f*cap_scale}
Cw_a0n a0n vss {0.15f*cap_scale}
Cw_b0p b0p vss {0.15f*cap_scale}
Cw_b0n b0n vss {0.15f*cap_scale}
Cw_x0 x0 vss {0.15f*cap_scale}
Cw_s0 s0 vss {0.15f*cap_scale}
Cw_l1 l1 vss {0.15f*cap_scale}
Cw_l1b l1b vss {0.15f*cap_scale}
Cw_l1kp l1kp vss {0.15f*cap_scale}
Cw_l1kn l1kn vss {0.15f*cap_scale}
Cw_a1p a1p vss {0.15f*cap_scale}
Cw_a1n a1n vss {0.15f*cap_scale}
Cw_b1p b1p vss {0.15f*cap_scale}
Cw_b1n b1n vss {0.15f*cap_scale}
Cw_x1 x1 vss {0.15f*cap_scale}
Cw_s1 s1 vss {0.15f*cap_scale}
Cw_l2 l2 vss {0.15f*cap_scale}
Cw_l2b l2b vss {0.15f*cap_scale}
Cw_l2kp l2kp vss {0.15f*cap_scale}
Cw_l2kn l2kn vss {0.15f*cap_scale}
Cw_a2p a2p vss {0.15f*cap_scale}
Cw_a2n a2n vss {0.15f*cap_scale}
Cw_b2p b2p vss {0.15f*cap_scale}
Cw_b2n b2n vss {0.15f*cap_scale}
Cw_x2 x2 vss {0.15f*cap_scale}
Cw_s2 s2 vss {0.15f*cap_scale}
Cw_l3 l3 vss {0.15f*cap_scale}
Cw_l3b l3b vss {0.15f*cap_scale}
Cw_l3kp l3kp vss {0.15f*cap_scale}
Cw_l3kn l3kn vss {0.15f*cap_scale}
Cw_a3p a3p vss {0.15f*cap_scale}
Cw_a3n a3n vss {0.15f*cap_scale}
Cw_b3p b3p vss {0.15f*cap_scale}
Cw_b3n b3n vss {0.15f*cap_scale}
Cw_x3 x3 vss {0.15f*cap_scale}
Cw_s3 s3 vss {0.15f*cap_scale}

.ends ser2to1
