.subckt driver_slice main post sel en zq_pu0 zq_pu1 zq_pu2 zq_pu3 zq_pu4 zq_pu5 zq_pu6 zq_pd0 zq_pd1 zq_pd2 zq_pd3 zq_pd4 zq_pd5 zq_pd6 pad vdd vss units=1

* input select and enable, post inverted, en low pulls the pad low
Nselbp selb sel vdd vdd pmos_lvt l=20n nfin=1 nf={units} $ 1 fin: static select
Nselbn selb sel vss vss nmos_lvt l=20n nfin=1 nf={units}
Npostbp postb post vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: loads the post stream as the main nand loads its own
Npostbn postb post vss vss nmos_lvt l=20n nfin=2 nf={units}
Nap1 a main vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: fo1 into the nand2
Nap2 a selb vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: fo1 into the nand2
Nap3 a en vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: fo1 into the nand2
Nan1 a main an1 vss nmos_lvt l=20n nfin=3 nf={units} $ 3 fins: three-stack as fast as one p device
Nan2 an1 selb an2 vss nmos_lvt l=20n nfin=3 nf={units} $ 3 fins: three-stack
Nan3 an2 en vss vss nmos_lvt l=20n nfin=3 nf={units} $ 3 fins: three-stack
* post-stream nand, sized as the main one
Nbp1 b postb vdd vdd pmos_lvt l=20n nfin=2 nf={units}
Nbp2 b sel vdd vdd pmos_lvt l=20n nfin=2 nf={units}
Nbp3 b en vdd vdd pmos_lvt l=20n nfin=2 nf={units}
Nbn1 b postb bn1 vss nmos_lvt l=20n nfin=3 nf={units}
Nbn2 bn1 sel bn2 vss nmos_lvt l=20n nfin=3 nf={units}
Nbn3 bn2 en vss vss nmos_lvt l=20n nfin=3 nf={units}
Nxp1 x a vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: fo2 into the first buffer
Nxp2 x b vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: fo2 into the first buffer
Nxn1 x a xn1 vss nmos_lvt l=20n nfin=3 nf={units} $ 3 fins: two-stack as fast as one p device
Nxn2 xn1 b vss vss nmos_lvt l=20n nfin=3 nf={units} $ 3 fins: two-stack

* pre-driver, gate is low to pull the pad up
Nxbp xb x vdd vdd pmos_lvt l=20n nfin=3 nf={units} $ 3 fins: fo3
Nxbn xb x vss vss nmos_lvt l=20n nfin=3 nf={units}
Nxbbp xbb xb vdd vdd pmos_lvt l=20n nfin=8 nf={units} $ 8 fins: fo3
Nxbbn xbb xb vss vss nmos_lvt l=20n nfin=8 nf={units}
Ngatep gate xbb vdd vdd pmos_lvt l=20n nfin=19 nf={units} $ 19 fins: 302 leg gate fins, about 19 fF, in 15 ps
Ngaten gate xbb vss vss nmos_lvt l=20n nfin=31 nf={units} $ 31 fins: a faster fall evens out the slower pull-up legs

* code enables
Npub0p pub0 zq_pu0 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub0n pub0 zq_pu0 vss vss nmos_lvt l=20n nfin=2 nf={units}
Npub1p pub1 zq_pu1 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub1n pub1 zq_pu1 vss vss nmos_lvt l=20n nfin=2 nf={units}
Npub2p pub2 zq_pu2 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub2n pub2 zq_pu2 vss vss nmos_lvt l=20n nfin=2 nf={units}
Npub3p pub3 zq_pu3 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub3n pub3 zq_pu3 vss vss nmos_lvt l=20n nfin=2 nf={units}
Npub4p pub4 zq_pu4 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub4n pub4 zq_pu4 vss vss nmos_lvt l=20n nfin=2 nf={units}
Npub5p pub5 zq_pu5 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub5n pub5 zq_pu5 vss vss nmos_lvt l=20n nfin=2 nf={units}
Npub6p pub6 zq_pu6 vdd vdd pmos_lvt l=20n nfin=2 nf={units} $ 2 fins: code gates of 128 fins settle in 100 ps
Npub6n pub6 zq_pu6 vss vss nmos_lvt l=20n nfin=2 nf={units}

* pull-up legs, one unit per lsb is a 3-stack of single fins, about 30 kohm at ss
* the base leg is always enabled, so the seven code bits only span the spread over corners and the
* ss code stays about 10 % of the impedance inside the top of the range
Npubc1 pumba vss vdd vdd pmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: code switch held on
Npubc2 pumbb vss pumba vdd pmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: code switch held on
Npubd pun gate pumbb vdd pmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: data switch next to the resistor
Npu0c1 pum0a pub0 vdd vdd pmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: code switch at the rail
Npu0c2 pum0b pub0 pum0a vdd pmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: code switch
Npu0d pun gate pum0b vdd pmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: data switch next to the resistor
Npu1c1 pum1a pub1 vdd vdd pmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: code switch at the rail
Npu1c2 pum1b pub1 pum1a vdd pmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: code switch
Npu1d pun gate pum1b vdd pmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: data switch next to the resistor
Npu2c1 pum2a pub2 vdd vdd pmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: code switch at the rail
Npu2c2 pum2b pub2 pum2a vdd pmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: code switch
Npu2d pun gate pum2b vdd pmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: data switch next to the resistor
Npu3c1 pum3a pub3 vdd vdd pmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: code switch at the rail
Npu3c2 pum3b pub3 pum3a vdd pmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: code switch
Npu3d pun gate pum3b vdd pmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: data switch next to the resistor
Npu4c1 pum4a pub4 vdd vdd pmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: code switch at the rail
Npu4c2 pum4b pub4 pum4a vdd pmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: code switch
Npu4d pun gate pum4b vdd pmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: data switch next to the resistor
Npu5c1 pum5a pub5 vdd vdd pmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: code switch at the rail
Npu5c2 pum5b pub5 pum5a vdd pmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: code switch
Npu5d pun gate pum5b vdd pmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: data switch next to the resistor
Npu6c1 pum6a pub6 vdd vdd pmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: code switch at the rail
Npu6c2 pum6b pub6 pum6a vdd pmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: code switch
Npu6d pun gate pum6b vdd pmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: data switch next to the resistor

* pull-down legs, one unit per lsb is a 4-stack of single fins, about 27 kohm at ss
Npdbc1 pdmba vdd vss vss nmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: code switch held on
Npdbc2 pdmbb vdd pdmba vss nmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: code switch held on
Npdbc3 pdmbc vdd pdmbb vss nmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: code switch held on
Npdbd pdn gate pdmbc vss nmos_slvt l=20n nfin=1 nf={24*units} $ 24 units: data switch next to the resistor
Npd0c1 pdm0a zq_pd0 vss vss nmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: code switch at the rail
Npd0c2 pdm0b zq_pd0 pdm0a vss nmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: code switch
Npd0c3 pdm0c zq_pd0 pdm0b vss nmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: code switch
Npd0d pdn gate pdm0c vss nmos_slvt l=20n nfin=1 nf={1*units} $ 1 unit: data switch next to the resistor
Npd1c1 pdm1a zq_pd1 vss vss nmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: code switch at the rail
Npd1c2 pdm1b zq_pd1 pdm1a vss nmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: code switch
Npd1c3 pdm1c zq_pd1 pdm1b vss nmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: code switch
Npd1d pdn gate pdm1c vss nmos_slvt l=20n nfin=1 nf={2*units} $ 2 units: data switch next to the resistor
Npd2c1 pdm2a zq_pd2 vss vss nmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: code switch at the rail
Npd2c2 pdm2b zq_pd2 pdm2a vss nmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: code switch
Npd2c3 pdm2c zq_pd2 pdm2b vss nmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: code switch
Npd2d pdn gate pdm2c vss nmos_slvt l=20n nfin=1 nf={4*units} $ 4 units: data switch next to the resistor
Npd3c1 pdm3a zq_pd3 vss vss nmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: code switch at the rail
Npd3c2 pdm3b zq_pd3 pdm3a vss nmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: code switch
Npd3c3 pdm3c zq_pd3 pdm3b vss nmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: code switch
Npd3d pdn gate pdm3c vss nmos_slvt l=20n nfin=1 nf={8*units} $ 8 units: data switch next to the resistor
Npd4c1 pdm4a zq_pd4 vss vss nmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: code switch at the rail
Npd4c2 pdm4b zq_pd4 pdm4a vss nmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: code switch
Npd4c3 pdm4c zq_pd4 pdm4b vss nmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: code switch
Npd4d pdn gate pdm4c vss nmos_slvt l=20n nfin=1 nf={16*units} $ 16 units: data switch next to the resistor
Npd5c1 pdm5a zq_pd5 vss vss nmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: code switch at the rail
Npd5c2 pdm5b zq_pd5 pdm5a vss nmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: code switch
Npd5c3 pdm5c zq_pd5 pdm5b vss nmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: code switch
Npd5d pdn gate pdm5c vss nmos_slvt l=20n nfin=1 nf={32*units} $ 32 units: data switch next to the resistor
Npd6c1 pdm6a zq_pd6 vss vss nmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: code switch at the rail
Npd6c2 pdm6b zq_pd6 pdm6a vss nmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: code switch
Npd6c3 pdm6c zq_pd6 pdm6b vss nmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: code switch
Npd6d pdn gate pdm6c vss nmos_slvt l=20n nfin=1 nf={64*units} $ 64 units: data switch next to the resistor

* series resistors
* the pull-up resistor is smaller than the pull-down one because the p legs spread more over corners
Rpu pun pad {175*res_scale/units}
Rpd pdn pad {200*res_scale/units}

* wire load
Cw_selb selb vss {0.15f*cap_scale*units}
Cw_postb postb vss {0.15f*cap_scale*units}
Cw_a a vss {0.15f*cap_scale*units}
Cw_an1 an1 vss {0.15f*cap_scale*units}
Cw_an2 an2 vss {0.15f*cap_scale*units}
Cw_b b vss {0.15f*cap_scale*units}
Cw_bn1 bn1 vss {0.15f*cap_scale*units}
Cw_bn2 bn2 vss {0.15f*cap_scale*units}
Cw_x x vss {0.15f*cap_scale*units}
Cw_xn1 xn1 vss {0.15f*cap_scale*units}
Cw_xb xb vss {0.15f*cap_scale*units}
Cw_xbb xbb vss {0.15f*cap_scale*units}
Cw_gate gate vss {0.15f*cap_scale*units}
Cw_pub0 pub0 vss {0.15f*cap_scale*units}
Cw_pub1 pub1 vss {0.15f*cap_scale*units}
Cw_pub2 pub2 vss {0.15f*cap_scale*units}
Cw_pub3 pub3 vss {0.15f*cap_scale*units}
Cw_pub4 pub4 vss {0.15f*cap_scale*units}
Cw_pub5 pub5 vss {0.15f*cap_scale*units}
Cw_pub6 pub6 vss {0.15f*cap_scale*units}
Cw_pum0a pum0a vss {0.15f*cap_scale*units}
Cw_pum0b pum0b vss {0.15f*cap_scale*units}
Cw_pum1a pum1a vss {0.15f*cap_scale*units}
Cw_pum1b pum1b vss {0.15f*cap_scale*units}
Cw_pum2a pum2a vss {0.15f*cap_scale*units}
Cw_pum2b pum2b vss {0.15f*cap_scale*units}
Cw_pum3a pum3a vss {0.15f*cap_scale*units}
Cw_pum3b pum3b vss {0.15f*cap_scale*units}
Cw_pum4a pum4a vss {0.15f*cap_scale*units}
Cw_pum4b pum4b vss {0.15f*cap_scale*units}
Cw_pum5a pum5a vss {0.15f*cap_scale*units}
Cw_pum5b pum5b vss {0.15f*cap_scale*units}
Cw_pum6a pum6a vss {0.15f*cap_scale*units}
Cw_pum6b pum6b vss {0.15f*cap_scale*units}
Cw_pdm0a pdm0a vss {0.15f*cap_scale*units}
Cw_pdm0b pdm0b vss {0.15f*cap_scale*units}
Cw_pdm0c pdm0c vss {0.15f*cap_scale*units}
Cw_pdm1a pdm1a vss {0.15f*cap_scale*units}
Cw_pdm1b pdm1b vss {0.15f*cap_scale*units}
Cw_pdm1c pdm1c vss {0.15f*cap_scale*units}
Cw_pdm2a pdm2a vss {0.15f*cap_scale*units}
Cw_pdm2b pdm2b vss {0.15f*cap_scale*units}
Cw_pdm2c pdm2c vss {0.15f*cap_scale*units}
Cw_pdm3a pdm3a vss {0.15f*cap_scale*units}
Cw_pdm3b pdm3b vss {0.15f*cap_scale*units}
Cw_pdm3c pdm3c vss {0.15f*cap_scale*units}
Cw_pdm4a pdm4a vss {0.15f*cap_scale*units}
Cw_pdm4b pdm4b vss {0.15f*cap_scale*units}
Cw_pdm4c pdm4c vss {0.15f*cap_scale*units}
Cw_pdm5a pdm5a vss {0.15f*cap_scale*units}
Cw_pdm5b pdm5b vss {0.15f*cap_scale*units}
Cw_pdm5c pdm5c vss {0.15f*cap_scale*units}
Cw_pdm6a pdm6a vss {0.15f*cap_scale*units}
Cw_pdm6b pdm6b vss {0.15f*cap_scale*units}
Cw_pdm6c pdm6c vss {0.15f*cap_scale*units}
Cw_pumba pumba vss {0.15f*cap_scale*units}
Cw_pumbb pumbb vss {0.15f*cap_scale*units}
Cw_pdmba pdmba vss {0.15f*cap_scale*units}
Cw_pdmbb pdmbb vss {0.15f*cap_scale*units}
Cw_pdmbc pdmbc vss {0.15f*cap_scale*units}
Cw_pun pun vss {0.15f*cap_scale*units}
Cw_pdn pdn vss {0.15f*cap_scale*units}
Cw_pad pad vss {0.15f*cap_scale*units}

.ends driver_slice
