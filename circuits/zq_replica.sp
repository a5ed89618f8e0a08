.subckt zq_replica zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 zq_pd_phase rzq zq_mid vdd vss

* pull-up code enables, shared by both pull-up copies
Npub0p pub0 zq_pu0 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub0n pub0 zq_pu0 vss vss nmos_lvt l=20n nfin=2 nf=4
Npub1p pub1 zq_pu1 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub1n pub1 zq_pu1 vss vss nmos_lvt l=20n nfin=2 nf=4
Npub2p pub2 zq_pu2 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub2n pub2 zq_pu2 vss vss nmos_lvt l=20n nfin=2 nf=4
Npub3p pub3 zq_pu3 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub3n pub3 zq_pu3 vss vss nmos_lvt l=20n nfin=2 nf=4
Npub4p pub4 zq_pu4 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub4n pub4 zq_pu4 vss vss nmos_lvt l=20n nfin=2 nf=4
Npub5p pub5 zq_pu5 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub5n pub5 zq_pu5 vss vss nmos_lvt l=20n nfin=2 nf=4
Npub6p pub6 zq_pu6 vdd vdd pmos_lvt l=20n nfin=2 nf=4 $ 4 fins: twice a slice's enable for two copies
Npub6n pub6 zq_pu6 vss vss nmos_lvt l=20n nfin=2 nf=4

* pull-up against rzq, two slices of the driver's legs with the data switch held on
Npuabc1 puamba vss vdd vdd pmos_slvt l=20n nfin=1 nf=48 $ base leg, 24 units a slice
Npuabc2 puambb vss puamba vdd pmos_slvt l=20n nfin=1 nf=48 $ code switch
Npuabd puna vss puambb vdd pmos_slvt l=20n nfin=1 nf=48 $ data switch held on, as in a slice driving high
Npua0c1 puam0a pub0 vdd vdd pmos_slvt l=20n nfin=1 nf=2 $ code switch at the rail
Npua0c2 puam0b pub0 puam0a vdd pmos_slvt l=20n nfin=1 nf=2 $ code switch
Npua0d puna vss puam0b vdd pmos_slvt l=20n nfin=1 nf=2 $ data switch held on, as in a slice driving high
Npua1c1 puam1a pub1 vdd vdd pmos_slvt l=20n nfin=1 nf=4 $ code switch at the rail
Npua1c2 puam1b pub1 puam1a vdd pmos_slvt l=20n nfin=1 nf=4 $ code switch
Npua1d puna vss puam1b vdd pmos_slvt l=20n nfin=1 nf=4 $ data switch held on, as in a slice driving high
Npua2c1 puam2a pub2 vdd vdd pmos_slvt l=20n nfin=1 nf=8 $ code switch at the rail
Npua2c2 puam2b pub2 puam2a vdd pmos_slvt l=20n nfin=1 nf=8 $ code switch
Npua2d puna vss puam2b vdd pmos_slvt l=20n nfin=1 nf=8 $ data switch held on, as in a slice driving high
Npua3c1 puam3a pub3 vdd vdd pmos_slvt l=20n nfin=1 nf=16 $ code switch at the rail
Npua3c2 puam3b pub3 puam3a vdd pmos_slvt l=20n nfin=1 nf=16 $ code switch
Npua3d puna vss puam3b vdd pmos_slvt l=20n nfin=1 nf=16 $ data switch held on, as in a slice driving high
Npua4c1 puam4a pub4 vdd vdd pmos_slvt l=20n nfin=1 nf=32 $ code switch at the rail
Npua4c2 puam4b pub4 puam4a vdd pmos_slvt l=20n nfin=1 nf=32 $ code switch
Npua4d puna vss puam4b vdd pmos_slvt l=20n nfin=1 nf=32 $ data switch held on, as in a slice driving high
Npua5c1 puam5a pub5 vdd vdd pmos_slvt l=20n nfin=1 nf=64 $ code switch at the rail
Npua5c2 puam5b pub5 puam5a vdd pmos_slvt l=20n nfin=1 nf=64 $ code switch
Npua5d puna vss puam5b vdd pmos_slvt l=20n nfin=1 nf=64 $ data switch held on, as in a slice driving high
Npua6c1 puam6a pub6 vdd vdd pmos_slvt l=20n nfin=1 nf=128 $ code switch at the rail
Npua6c2 puam6b pub6 puam6a vdd pmos_slvt l=20n nfin=1 nf=128 $ code switch
Npua6d puna vss puam6b vdd pmos_slvt l=20n nfin=1 nf=128 $ data switch held on, as in a slice driving high

* second pull-up, the pull-down's reference in its own phase
Npubbc1 pubmba vss vdd vdd pmos_slvt l=20n nfin=1 nf=48 $ base leg, 24 units a slice
Npubbc2 pubmbb vss pubmba vdd pmos_slvt l=20n nfin=1 nf=48 $ code switch
Npubbd punb vss pubmbb vdd pmos_slvt l=20n nfin=1 nf=48 $ data switch held on, as in a slice driving high
Npub0c1 pubm0a pub0 vdd vdd pmos_slvt l=20n nfin=1 nf=2 $ code switch at the rail
Npub0c2 pubm0b pub0 pubm0a vdd pmos_slvt l=20n nfin=1 nf=2 $ code switch
Npub0d punb vss pubm0b vdd pmos_slvt l=20n nfin=1 nf=2 $ data switch held on, as in a slice driving high
Npub1c1 pubm1a pub1 vdd vdd pmos_slvt l=20n nfin=1 nf=4 $ code switch at the rail
Npub1c2 pubm1b pub1 pubm1a vdd pmos_slvt l=20n nfin=1 nf=4 $ code switch
Npub1d punb vss pubm1b vdd pmos_slvt l=20n nfin=1 nf=4 $ data switch held on, as in a slice driving high
Npub2c1 pubm2a pub2 vdd vdd pmos_slvt l=20n nfin=1 nf=8 $ code switch at the rail
Npub2c2 pubm2b pub2 pubm2a vdd pmos_slvt l=20n nfin=1 nf=8 $ code switch
Npub2d punb vss pubm2b vdd pmos_slvt l=20n nfin=1 nf=8 $ data switch held on, as in a slice driving high
Npub3c1 pubm3a pub3 vdd vdd pmos_slvt l=20n nfin=1 nf=16 $ code switch at the rail
Npub3c2 pubm3b pub3 pubm3a vdd pmos_slvt l=20n nfin=1 nf=16 $ code switch
Npub3d punb vss pubm3b vdd pmos_slvt l=20n nfin=1 nf=16 $ data switch held on, as in a slice driving high
Npub4c1 pubm4a pub4 vdd vdd pmos_slvt l=20n nfin=1 nf=32 $ code switch at the rail
Npub4c2 pubm4b pub4 pubm4a vdd pmos_slvt l=20n nfin=1 nf=32 $ code switch
Npub4d punb vss pubm4b vdd pmos_slvt l=20n nfin=1 nf=32 $ data switch held on, as in a slice driving high
Npub5c1 pubm5a pub5 vdd vdd pmos_slvt l=20n nfin=1 nf=64 $ code switch at the rail
Npub5c2 pubm5b pub5 pubm5a vdd pmos_slvt l=20n nfin=1 nf=64 $ code switch
Npub5d punb vss pubm5b vdd pmos_slvt l=20n nfin=1 nf=64 $ data switch held on, as in a slice driving high
Npub6c1 pubm6a pub6 vdd vdd pmos_slvt l=20n nfin=1 nf=128 $ code switch at the rail
Npub6c2 pubm6b pub6 pubm6a vdd pmos_slvt l=20n nfin=1 nf=128 $ code switch
Npub6d punb vss pubm6b vdd pmos_slvt l=20n nfin=1 nf=128 $ data switch held on, as in a slice driving high

* pull-down against the second pull-up
Npdbc1 pdmba vdd vss vss nmos_slvt l=20n nfin=1 nf=48 $ base leg, 24 units a slice
Npdbc2 pdmbb vdd pdmba vss nmos_slvt l=20n nfin=1 nf=48 $ code switch
Npdbc3 pdmbc vdd pdmbb vss nmos_slvt l=20n nfin=1 nf=48 $ code switch
Npdbd pdn vdd pdmbc vss nmos_slvt l=20n nfin=1 nf=48 $ data switch held on, as in a slice driving low
Npd0c1 pdm0a zq_pd0 vss vss nmos_slvt l=20n nfin=1 nf=2 $ code switch at the rail
Npd0c2 pdm0b zq_pd0 pdm0a vss nmos_slvt l=20n nfin=1 nf=2 $ code switch
Npd0c3 pdm0c zq_pd0 pdm0b vss nmos_slvt l=20n nfin=1 nf=2 $ code switch
Npd0d pdn vdd pdm0c vss nmos_slvt l=20n nfin=1 nf=2 $ data switch held on, as in a slice driving low
Npd1c1 pdm1a zq_pd1 vss vss nmos_slvt l=20n nfin=1 nf=4 $ code switch at the rail
Npd1c2 pdm1b zq_pd1 pdm1a vss nmos_slvt l=20n nfin=1 nf=4 $ code switch
Npd1c3 pdm1c zq_pd1 pdm1b vss nmos_slvt l=20n nfin=1 nf=4 $ code switch
Npd1d pdn vdd pdm1c vss nmos_slvt l=20n nfin=1 nf=4 $ data switch held on, as in a slice driving low
Npd2c1 pdm2a zq_pd2 vss vss nmos_slvt l=20n nfin=1 nf=8 $ code switch at the rail
Npd2c2 pdm2b zq_pd2 pdm2a vss nmos_slvt l=20n nfin=1 nf=8 $ code switch
Npd2c3 pdm2c zq_pd2 pdm2b vss nmos_slvt l=20n nfin=1 nf=8 $ code switch
Npd2d pdn vdd pdm2c vss nmos_slvt l=20n nfin=1 nf=8 $ data switch held on, as in a slice driving low
Npd3c1 pdm3a zq_pd3 vss vss nmos_slvt l=20n nfin=1 nf=16 $ code switch at the rail
Npd3c2 pdm3b zq_pd3 pdm3a vss nmos_slvt l=20n nfin=1 nf=16 $ code switch
Npd3c3 pdm3c zq_pd3 pdm3b vss nmos_slvt l=20n nfin=1 nf=16 $ code switch
Npd3d pdn vdd pdm3c vss nmos_slvt l=20n nfin=1 nf=16 $ data switch held on, as in a slice driving low
Npd4c1 pdm4a zq_pd4 vss vss nmos_slvt l=20n nfin=1 nf=32 $ code switch at the rail
Npd4c2 pdm4b zq_pd4 pdm4a vss nmos_slvt l=20n nfin=1 nf=32 $ code switch
Npd4c3 pdm4c zq_pd4 pdm4b vss nmos_slvt l=20n nfin=1 nf=32 $ code switch
Npd4d pdn vdd pdm4c vss nmos_slvt l=20n nfin=1 nf=32 $ data switch held on, as in a slice driving low
Npd5c1 pdm5a zq_pd5 vss vss nmos_slvt l=20n nfin=1 nf=64 $ code switch at the rail
Npd5c2 pdm5b zq_pd5 pdm5a vss nmos_slvt l=20n nfin=1 nf=64 $ code switch
Npd5c3 pdm5c zq_pd5 pdm5b vss nmos_slvt l=20n nfin=1 nf=64 $ code switch
Npd5d pdn vdd pdm5c vss nmos_slvt l=20n nfin=1 nf=64 $ data switch held on, as in a slice driving low
Npd6c1 pdm6a zq_pd6 vss vss nmos_slvt l=20n nfin=1 nf=128 $ code switch at the rail
Npd6c2 pdm6b zq_pd6 pdm6a vss nmos_slvt l=20n nfin=1 nf=128 $ code switch
Npd6c3 pdm6c zq_pd6 pdm6b vss nmos_slvt l=20n nfin=1 nf=128 $ code switch
Npd6d pdn vdd pdm6c vss nmos_slvt l=20n nfin=1 nf=128 $ data switch held on, as in a slice driving low

* series resistors, half a slice's
Rpua puna rzq {175*res_scale/2}
Rpub punb mid_pd {175*res_scale/2}
Rpd pdn mid_pd {200*res_scale/2}

* midpoint select, rzq in the pull-up phase
Nphbp phase_b zq_pd_phase vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: static select
Nphbn phase_b zq_pd_phase vss vss nmos_lvt l=20n nfin=2 $ 2 fins: static select
Nselun zq_mid phase_b rzq vss nmos_lvt l=20n nfin=2 $ 2 fins: no dc current, only the comparator's input
Nselup zq_mid zq_pd_phase rzq vdd pmos_lvt l=20n nfin=2 $ 2 fins: with nselun a pass gate at mid-rail
Nseldn zq_mid zq_pd_phase mid_pd vss nmos_lvt l=20n nfin=2
Nseldp zq_mid phase_b mid_pd vdd pmos_lvt l=20n nfin=2

* wire load
Cw_pub0 pub0 vss {0.15f*cap_scale}
Cw_pub1 pub1 vss {0.15f*cap_scale}
Cw_pub2 pub2 vss {0.15f*cap_scale}
Cw_pub3 pub3 vss {0.15f*cap_scale}
Cw_pub4 pub4 vss {0.15f*cap_scale}
Cw_pub5 pub5 vss {0.15f*cap_scale}
Cw_pub6 pub6 vss {0.15f*cap_scale}
Cw_puamba puamba vss {0.15f*cap_scale}
Cw_puambb puambb vss {0.15f*cap_scale}
Cw_puam0a puam0a vss {0.15f*cap_scale}
Cw_puam0b puam0b vss {0.15f*cap_scale}
Cw_puam1a puam1a vss {0.15f*cap_scale}
Cw_puam1b puam1b vss {0.15f*cap_scale}
Cw_puam2a puam2a vss {0.15f*cap_scale}
Cw_puam2b puam2b vss {0.15f*cap_scale}
Cw_puam3a puam3a vss {0.15f*cap_scale}
Cw_puam3b puam3b vss {0.15f*cap_scale}
Cw_puam4a puam4a vss {0.15f*cap_scale}
Cw_puam4b puam4b vss {0.15f*cap_scale}
Cw_puam5a puam5a vss {0.15f*cap_scale}
Cw_puam5b puam5b vss {0.15f*cap_scale}
Cw_puam6a puam6a vss {0.15f*cap_scale}
Cw_puam6b puam6b vss {0.15f*cap_scale}
Cw_pubmba pubmba vss {0.15f*cap_scale}
Cw_pubmbb pubmbb vss {0.15f*cap_scale}
Cw_pubm0a pubm0a vss {0.15f*cap_scale}
Cw_pubm0b pubm0b vss {0.15f*cap_scale}
Cw_pubm1a pubm1a vss {0.15f*cap_scale}
Cw_pubm1b pubm1b vss {0.15f*cap_scale}
Cw_pubm2a pubm2a vss {0.15f*cap_scale}
Cw_pubm2b pubm2b vss {0.15f*cap_scale}
Cw_pubm3a pubm3a vss {0.15f*cap_scale}
Cw_pubm3b pubm3b vss {0.15f*cap_scale}
Cw_pubm4a pubm4a vss {0.15f*cap_scale}
Cw_pubm4b pubm4b vss {0.15f*cap_scale}
Cw_pubm5a pubm5a vss {0.15f*cap_scale}
Cw_pubm5b pubm5b vss {0.15f*cap_scale}
Cw_pubm6a pubm6a vss {0.15f*cap_scale}
Cw_pubm6b pubm6b vss {0.15f*cap_scale}
Cw_pdmba pdmba vss {0.15f*cap_scale}
Cw_pdmbb pdmbb vss {0.15f*cap_scale}
Cw_pdmbc pdmbc vss {0.15f*cap_scale}
Cw_pdm0a pdm0a vss {0.15f*cap_scale}
Cw_pdm0b pdm0b vss {0.15f*cap_scale}
Cw_pdm0c pdm0c vss {0.15f*cap_scale}
Cw_pdm1a pdm1a vss {0.15f*cap_scale}
Cw_pdm1b pdm1b vss {0.15f*cap_scale}
Cw_pdm1c pdm1c vss {0.15f*cap_scale}
Cw_pdm2a pdm2a vss {0.15f*cap_scale}
Cw_pdm2b pdm2b vss {0.15f*cap_scale}
Cw_pdm2c pdm2c vss {0.15f*cap_scale}
Cw_pdm3a pdm3a vss {0.15f*cap_scale}
Cw_pdm3b pdm3b vss {0.15f*cap_scale}
Cw_pdm3c pdm3c vss {0.15f*cap_scale}
Cw_pdm4a pdm4a vss {0.15f*cap_scale}
Cw_pdm4b pdm4b vss {0.15f*cap_scale}
Cw_pdm4c pdm4c vss {0.15f*cap_scale}
Cw_pdm5a pdm5a vss {0.15f*cap_scale}
Cw_pdm5b pdm5b vss {0.15f*cap_scale}
Cw_pdm5c pdm5c vss {0.15f*cap_scale}
Cw_pdm6a pdm6a vss {0.15f*cap_scale}
Cw_pdm6b pdm6b vss {0.15f*cap_scale}
Cw_pdm6c pdm6c vss {0.15f*cap_scale}
Cw_puna puna vss {0.15f*cap_scale}
Cw_punb punb vss {0.15f*cap_scale}
Cw_pdn pdn vss {0.15f*cap_scale}
Cw_mid_pd mid_pd vss {0.15f*cap_scale}
Cw_phase_b phase_b vss {0.15f*cap_scale}
Cw_zq_mid zq_mid vss {0.15f*cap_scale}

.ends zq_replica
