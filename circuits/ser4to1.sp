.subckt ser4to1 s0 s1 s2 s3 ph0 ph90 ph180 ph270 rotate out vdd vss

* select phases, rotated by a quarter period when rotate is high
Nrotbp rotb rotate vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static select
Nrotbn rotb rotate vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static select
Nq0an ph0 rotb q0 vss nmos_lvt l=20n nfin=4 $ 4 fins: about 1 kohm into the 1 fF of branch gates
Nq0ap ph0 rotate q0 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same strength as the n half
Nq0bn ph90 rotate q0 vss nmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq0bp ph90 rotb q0 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq1an ph90 rotb q1 vss nmos_lvt l=20n nfin=4 $ 4 fins: about 1 kohm into the 1 fF of branch gates
Nq1ap ph90 rotate q1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same strength as the n half
Nq1bn ph180 rotate q1 vss nmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq1bp ph180 rotb q1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq2an ph180 rotb q2 vss nmos_lvt l=20n nfin=4 $ 4 fins: about 1 kohm into the 1 fF of branch gates
Nq2ap ph180 rotate q2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same strength as the n half
Nq2bn ph270 rotate q2 vss nmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq2bp ph270 rotb q2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq3an ph270 rotb q3 vss nmos_lvt l=20n nfin=4 $ 4 fins: about 1 kohm into the 1 fF of branch gates
Nq3ap ph270 rotate q3 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same strength as the n half
Nq3bn ph0 rotate q3 vss nmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg
Nq3bp ph0 rotb q3 vdd pmos_lvt l=20n nfin=4 $ 4 fins: same as the unrotated tg

* retiming, each stream's last latch is opaque while its select window can be open

* stream 0, ph180 latch
Na0tgn s0 ph180 a0 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Na0tgp s0 ph0 a0 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Na0ip a0b a0 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Na0in a0b a0 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Na0kp1 a0kp a0b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Na0kp2 a0 ph180 a0kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na0kn2 a0 ph0 a0kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na0kn1 a0kn a0b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 1, ph180 latch
Na1tgn s1 ph180 a1 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Na1tgp s1 ph0 a1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Na1ip a1b a1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Na1in a1b a1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Na1kp1 a1kp a1b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Na1kp2 a1 ph180 a1kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na1kn2 a1 ph0 a1kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na1kn1 a1kn a1b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 2, ph180 latch
Na2tgn s2 ph180 a2 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Na2tgp s2 ph0 a2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Na2ip a2b a2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Na2in a2b a2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Na2kp1 a2kp a2b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Na2kp2 a2 ph180 a2kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na2kn2 a2 ph0 a2kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na2kn1 a2kn a2b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 3, ph180 latch
Na3tgn s3 ph180 a3 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Na3tgp s3 ph0 a3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Na3ip a3b a3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Na3in a3b a3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Na3kp1 a3kp a3b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Na3kp2 a3 ph180 a3kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na3kn2 a3 ph0 a3kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Na3kn1 a3kn a3b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 1, ph270 latch
Nb1tgn a1b ph270 b1 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nb1tgp a1b ph90 b1 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nb1ip b1b b1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Nb1in b1b b1 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nb1kp1 b1kp b1b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nb1kp2 b1 ph270 b1kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nb1kn2 b1 ph90 b1kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nb1kn1 b1kn b1b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 2, ph0 latch
Nc2tgn a2b ph0 c2 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nc2tgp a2b ph180 c2 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nc2ip c2b c2 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Nc2in c2b c2 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nc2kp1 c2kp c2b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nc2kp2 c2 ph0 c2kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nc2kn2 c2 ph180 c2kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nc2kn1 c2kn c2b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 3, ph270 latch
Nb3tgn a3b ph270 b3 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Nb3tgp a3b ph90 b3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Nb3ip b3b b3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Nb3in b3b b3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nb3kp1 b3kp b3b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Nb3kp2 b3 ph270 b3kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nb3kn2 b3 ph90 b3kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Nb3kn1 b3kn b3b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 3, ph90 latch
Ne3tgn b3b ph90 e3 vss nmos_lvt l=20n nfin=2 $ 2 fins: writes the latch against the 1-fin keeper
Ne3tgp b3b ph270 e3 vdd pmos_lvt l=20n nfin=2 $ 2 fins: same strength as the n half
Ne3ip e3b e3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: next latch or branch, about 0.6 fF
Ne3in e3b e3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Ne3kp1 e3kp e3b vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg
Ne3kp2 e3 ph90 e3kp vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Ne3kn2 e3 ph270 e3kn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper clock
Ne3kn1 e3kn e3b vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, weaker than the tg

* stream 1 and 2 polarity, every branch takes the complement
Nr1p r1 b1b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: branch data gates, about 0.5 fF
Nr1n r1 b1b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side
Nr2p r2 c2b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: branch data gates, about 0.5 fF
Nr2n r2 c2b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: matches the p side

* 4:1 branches, branch k drives x while q(k) and q(k-1) are high
Nw0p1 w0p1 a0b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-stack as fast as the n side
Nw0p2 w0p2 q1 w0p1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw0p3 x q2 w0p2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw0n3 x q0 w0n2 vss nmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw0n2 w0n2 q3 w0n1 vss nmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw0n1 w0n1 a0b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edge at x into 2 fF
Nw1p1 w1p1 r1 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-stack as fast as the n side
Nw1p2 w1p2 q2 w1p1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw1p3 x q3 w1p2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw1n3 x q1 w1n2 vss nmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw1n2 w1n2 q0 w1n1 vss nmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw1n1 w1n1 r1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edge at x into 2 fF
Nw2p1 w2p1 r2 vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-stack as fast as the n side
Nw2p2 w2p2 q3 w2p1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw2p3 x q0 w2p2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw2n3 x q2 w2n2 vss nmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw2n2 w2n2 q1 w2n1 vss nmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw2n1 w2n1 r2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edge at x into 2 fF
Nw3p1 w3p1 e3b vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: three-stack as fast as the n side
Nw3p2 w3p2 q0 w3p1 vdd pmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw3p3 x q1 w3p2 vdd pmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw3n3 x q3 w3n2 vss nmos_lvt l=20n nfin=4 $ 4 fins: opening phase next to x
Nw3n2 w3n2 q2 w3n1 vss nmos_lvt l=20n nfin=4 $ 4 fins: closing phase
Nw3n1 w3n1 e3b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: 10 ps edge at x into 2 fF

* output buffer
Nxbp xb x vdd vdd pmos_lvt l=20n nfin=3 $ 3 fins: fo3 into the output stage
Nxbn xb x vss vss nmos_lvt l=20n nfin=4 $ 4 fins: one more than the p side to even out rise and fall at out
Noutp out xb vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: 12 slice inputs, about 4 fF
Noutn out xb vss vss nmos_lvt l=20n nfin=8 $ 8 fins: matches the p side

* dummy clock loads, ph90 and ph270 carry as many latch gates as ph0 and ph180
Nd90p0 vdd ph90 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one latch tg p half
Nd90n0 vss ph90 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: one keeper clock n device
Nd270n0 vss ph270 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one latch tg n half
Nd270p0 vdd ph270 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one keeper clock p device
Nd90p1 vdd ph90 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one latch tg p half
Nd90n1 vss ph90 vss vss nmos_lvt l=20n nfin=1 $ 1 fin: one keeper clock n device
Nd270n1 vss ph270 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one latch tg n half
Nd270p1 vdd ph270 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: one keeper clock p device

* wire load
Cw_rotb rotb vss {0.15f*cap_scale}
Cw_q0 q0 vss {0.15f*cap_scale}
Cw_q1 q1 vss {0.15f*cap_scale}
Cw_q2 q2 vss {0.15f*cap_scale}
Cw_q3 q3 vss {0.15f*cap_scale}
Cw_a0 a0 vss {0.15f*cap_scale}
Cw_a0b a0b vss {0.15f*cap_scale}
Cw_a0kp a0kp vss {0.15f*cap_scale}
Cw_a0kn a0kn vss {0.15f*cap_scale}
Cw_a1 a1 vss {0.15f*cap_scale}
Cw_a1b a1b vss {0.15f*cap_scale}
Cw_a1kp a1kp vss {0.15f*cap_scale}
Cw_a1kn a1kn vss {0.15f*cap_scale}
Cw_a2 a2 vss {0.15f*cap_scale}
Cw_a2b a2b vss {0.15f*cap_scale}
Cw_a2kp a2kp vss {0.15f*cap_scale}
Cw_a2kn a2kn vss {0.15f*cap_scale}
Cw_a3 a3 vss {0.15f*cap_scale}
Cw_a3b a3b vss {0.15f*cap_scale}
Cw_a3kp a3kp vss {0.15f*cap_scale}
Cw_a3kn a3kn vss {0.15f*cap_scale}
Cw_b1 b1 vss {0.15f*cap_scale}
Cw_b1b b1b vss {0.15f*cap_scale}
Cw_b1kp b1kp vss {0.15f*cap_scale}
Cw_b1kn b1kn vss {0.15f*cap_scale}
Cw_c2 c2 vss {0.15f*cap_scale}
Cw_c2b c2b vss {0.15f*cap_scale}
Cw_c2kp c2kp vss {0.15f*cap_scale}
Cw_c2kn c2kn vss {0.15f*cap_scale}
Cw_b3 b3 vss {0.15f*cap_scale}
Cw_b3b b3b vss {0.15f*cap_scale}
Cw_b3kp b3kp vss {0.15f*cap_scale}
Cw_b3kn b3kn vss {0.15f*cap_scale}
Cw_e3 e3 vss {0.15f*cap_scale}
Cw_e3b e3b vss {0.15f*cap_scale}
Cw_e3kp e3kp vss {0.15f*cap_scale}
Cw_e3kn e3kn vss {0.15f*cap_scale}
Cw_r1 r1 vss {0.15f*cap_scale}
Cw_r2 r2 vss {0.15f*cap_scale}
Cw_w0p1 w0p1 vss {0.15f*cap_scale}
Cw_w0p2 w0p2 vss {0.15f*cap_scale}
Cw_w0n2 w0n2 vss {0.15f*cap_scale}
Cw_w0n1 w0n1 vss {0.15f*cap_scale}
Cw_w1p1 w1p1 vss {0.15f*cap_scale}
Cw_w1p2 w1p2 vss {0.15f*cap_scale}
Cw_w1n2 w1n2 vss {0.15f*cap_scale}
Cw_w1n1 w1n1 vss {0.15f*cap_scale}
Cw_w2p1 w2p1 vss {0.15f*cap_scale}
Cw_w2p2 w2p2 vss {0.15f*cap_scale}
Cw_w2n2 w2n2 vss {0.15f*cap_scale}
Cw_w2n1 w2n1 vss {0.15f*cap_scale}
Cw_w3p1 w3p1 vss {0.15f*cap_scale}
Cw_w3p2 w3p2 vss {0.15f*cap_scale}
Cw_w3n2 w3n2 vss {0.15f*cap_scale}
Cw_w3n1 w3n1 vss {0.15f*cap_scale}
Cw_x x vss {0.15f*cap_scale}
Cw_xb xb vss {0.15f*cap_scale}
Cw_out out vss {0.15f*cap_scale}

.ends ser4to1
