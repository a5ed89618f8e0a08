.subckt pi_dac code0 code1 code2 code3 code4 code5 dac vdd vss

* string: 64 taps over 0.195 vdd centred on half the supply
Rbottom vss tap0 {1300.4*res_scale}
Rstep0 tap0 tap1 {10*res_scale}
Rstep1 tap1 tap2 {10*res_scale}
Rstep2 tap2 tap3 {10*res_scale}
Rstep3 tap3 tap4 {10*res_scale}
Rstep4 tap4 tap5 {10*res_scale}
Rstep5 tap5 tap6 {10*res_scale}
Rstep6 tap6 tap7 {10*res_scale}
Rstep7 tap7 tap8 {10*res_scale}
Rstep8 tap8 tap9 {10*res_scale}
Rstep9 tap9 tap10 {10*res_scale}
Rstep10 tap10 tap11 {10*res_scale}
Rstep11 tap11 tap12 {10*res_scale}
Rstep12 tap12 tap13 {10*res_scale}
Rstep13 tap13 tap14 {10*res_scale}
Rstep14 tap14 tap15 {10*res_scale}
Rstep15 tap15 tap16 {10*res_scale}
Rstep16 tap16 tap17 {10*res_scale}
Rstep17 tap17 tap18 {10*res_scale}
Rstep18 tap18 tap19 {10*res_scale}
Rstep19 tap19 tap20 {10*res_scale}
Rstep20 tap20 tap21 {10*res_scale}
Rstep21 tap21 tap22 {10*res_scale}
Rstep22 tap22 tap23 {10*res_scale}
Rstep23 tap23 tap24 {10*res_scale}
Rstep24 tap24 tap25 {10*res_scale}
Rstep25 tap25 tap26 {10*res_scale}
Rstep26 tap26 tap27 {10*res_scale}
Rstep27 tap27 tap28 {10*res_scale}
Rstep28 tap28 tap29 {10*res_scale}
Rstep29 tap29 tap30 {10*res_scale}
Rstep30 tap30 tap31 {10*res_scale}
Rstep31 tap31 tap32 {10*res_scale}
Rstep32 tap32 tap33 {10*res_scale}
Rstep33 tap33 tap34 {10*res_scale}
Rstep34 tap34 tap35 {10*res_scale}
Rstep35 tap35 tap36 {10*res_scale}
Rstep36 tap36 tap37 {10*res_scale}
Rstep37 tap37 tap38 {10*res_scale}
Rstep38 tap38 tap39 {10*res_scale}
Rstep39 tap39 tap40 {10*res_scale}
Rstep40 tap40 tap41 {10*res_scale}
Rstep41 tap41 tap42 {10*res_scale}
Rstep42 tap42 tap43 {10*res_scale}
Rstep43 tap43 tap44 {10*res_scale}
Rstep44 tap44 tap45 {10*res_scale}
Rstep45 tap45 tap46 {10*res_scale}
Rstep46 tap46 tap47 {10*res_scale}
Rstep47 tap47 tap48 {10*res_scale}
Rstep48 tap48 tap49 {10*res_scale}
Rstep49 tap49 tap50 {10*res_scale}
Rstep50 tap50 tap51 {10*res_scale}
Rstep51 tap51 tap52 {10*res_scale}
Rstep52 tap52 tap53 {10*res_scale}
Rstep53 tap53 tap54 {10*res_scale}
Rstep54 tap54 tap55 {10*res_scale}
Rstep55 tap55 tap56 {10*res_scale}
Rstep56 tap56 tap57 {10*res_scale}
Rstep57 tap57 tap58 {10*res_scale}
Rstep58 tap58 tap59 {10*res_scale}
Rstep59 tap59 tap60 {10*res_scale}
Rstep60 tap60 tap61 {10*res_scale}
Rstep61 tap61 tap62 {10*res_scale}
Rstep62 tap62 tap63 {10*res_scale}
Rtop tap63 vdd {1300.4*res_scale}

* code complements
Ncode0_p code0_b code0 vdd vdd pmos_lvt l=20n nfin=2 $ static level
Ncode0_n code0_b code0 vss vss nmos_lvt l=20n nfin=2 $ static level
Ncode1_p code1_b code1 vdd vdd pmos_lvt l=20n nfin=2 $ static level
Ncode1_n code1_b code1 vss vss nmos_lvt l=20n nfin=2 $ static level
Ncode2_p code2_b code2 vdd vdd pmos_lvt l=20n nfin=2 $ static level
Ncode2_n code2_b code2 vss vss nmos_lvt l=20n nfin=2 $ static level
Ncode3_p code3_b code3 vdd vdd pmos_lvt l=20n nfin=2 $ static level
Ncode3_n code3_b code3 vss vss nmos_lvt l=20n nfin=2 $ static level
Ncode4_p code4_b code4 vdd vdd pmos_lvt l=20n nfin=2 $ static level
Ncode4_n code4_b code4 vss vss nmos_lvt l=20n nfin=2 $ static level
Ncode5_p code5_b code5 vdd vdd pmos_lvt l=20n nfin=2 $ static level
Ncode5_n code5_b code5 vss vss nmos_lvt l=20n nfin=2 $ static level

* low predecoder, one-hot
Nlow0_p0 low0_b code0_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow0_p1 low0_b code1_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow0_p2 low0_b code2_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow0_n0 low0_b code0_b low0_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow0_n1 low0_m0 code1_b low0_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow0_n2 low0_m1 code2_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow0_ip low0 low0_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow0_in low0 low0_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow1_p0 low1_b code0 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow1_p1 low1_b code1_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow1_p2 low1_b code2_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow1_n0 low1_b code0 low1_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow1_n1 low1_m0 code1_b low1_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow1_n2 low1_m1 code2_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow1_ip low1 low1_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow1_in low1 low1_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow2_p0 low2_b code0_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow2_p1 low2_b code1 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow2_p2 low2_b code2_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow2_n0 low2_b code0_b low2_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow2_n1 low2_m0 code1 low2_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow2_n2 low2_m1 code2_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow2_ip low2 low2_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow2_in low2 low2_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow3_p0 low3_b code0 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow3_p1 low3_b code1 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow3_p2 low3_b code2_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow3_n0 low3_b code0 low3_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow3_n1 low3_m0 code1 low3_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow3_n2 low3_m1 code2_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow3_ip low3 low3_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow3_in low3 low3_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow4_p0 low4_b code0_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow4_p1 low4_b code1_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow4_p2 low4_b code2 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow4_n0 low4_b code0_b low4_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow4_n1 low4_m0 code1_b low4_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow4_n2 low4_m1 code2 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow4_ip low4 low4_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow4_in low4 low4_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow5_p0 low5_b code0 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow5_p1 low5_b code1_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow5_p2 low5_b code2 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow5_n0 low5_b code0 low5_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow5_n1 low5_m0 code1_b low5_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow5_n2 low5_m1 code2 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow5_ip low5 low5_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow5_in low5 low5_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow6_p0 low6_b code0_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow6_p1 low6_b code1 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow6_p2 low6_b code2 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow6_n0 low6_b code0_b low6_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow6_n1 low6_m0 code1 low6_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow6_n2 low6_m1 code2 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow6_ip low6 low6_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow6_in low6 low6_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nlow7_p0 low7_b code0 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow7_p1 low7_b code1 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow7_p2 low7_b code2 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nlow7_n0 low7_b code0 low7_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow7_n1 low7_m0 code1 low7_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow7_n2 low7_m1 code2 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nlow7_ip low7 low7_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nlow7_in low7 low7_b vss vss nmos_lvt l=20n nfin=2 $ static level

* high predecoder, one-hot
Nhigh0_p0 high0_b code3_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh0_p1 high0_b code4_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh0_p2 high0_b code5_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh0_n0 high0_b code3_b high0_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh0_n1 high0_m0 code4_b high0_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh0_n2 high0_m1 code5_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh0_ip high0 high0_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh0_in high0 high0_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh1_p0 high1_b code3 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh1_p1 high1_b code4_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh1_p2 high1_b code5_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh1_n0 high1_b code3 high1_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh1_n1 high1_m0 code4_b high1_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh1_n2 high1_m1 code5_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh1_ip high1 high1_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh1_in high1 high1_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh2_p0 high2_b code3_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh2_p1 high2_b code4 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh2_p2 high2_b code5_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh2_n0 high2_b code3_b high2_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh2_n1 high2_m0 code4 high2_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh2_n2 high2_m1 code5_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh2_ip high2 high2_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh2_in high2 high2_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh3_p0 high3_b code3 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh3_p1 high3_b code4 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh3_p2 high3_b code5_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh3_n0 high3_b code3 high3_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh3_n1 high3_m0 code4 high3_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh3_n2 high3_m1 code5_b vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh3_ip high3 high3_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh3_in high3 high3_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh4_p0 high4_b code3_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh4_p1 high4_b code4_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh4_p2 high4_b code5 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh4_n0 high4_b code3_b high4_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh4_n1 high4_m0 code4_b high4_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh4_n2 high4_m1 code5 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh4_ip high4 high4_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh4_in high4 high4_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh5_p0 high5_b code3 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh5_p1 high5_b code4_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh5_p2 high5_b code5 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh5_n0 high5_b code3 high5_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh5_n1 high5_m0 code4_b high5_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh5_n2 high5_m1 code5 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh5_ip high5 high5_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh5_in high5 high5_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh6_p0 high6_b code3_b vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh6_p1 high6_b code4 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh6_p2 high6_b code5 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh6_n0 high6_b code3_b high6_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh6_n1 high6_m0 code4 high6_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh6_n2 high6_m1 code5 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh6_ip high6 high6_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh6_in high6 high6_b vss vss nmos_lvt l=20n nfin=2 $ static level
Nhigh7_p0 high7_b code3 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh7_p1 high7_b code4 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh7_p2 high7_b code5 vdd vdd pmos_lvt l=20n nfin=2 $ nand3, static
Nhigh7_n0 high7_b code3 high7_m0 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh7_n1 high7_m0 code4 high7_m1 vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh7_n2 high7_m1 code5 vss vss nmos_lvt l=20n nfin=2 $ nand3, static
Nhigh7_ip high7 high7_b vdd vdd pmos_lvt l=20n nfin=2 $ static level
Nhigh7_in high7 high7_b vss vss nmos_lvt l=20n nfin=2 $ static level

* fine select, eight taps to each group
Nfine0_n tap0 low0 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine0_p tap0 low0_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine1_n tap1 low1 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine1_p tap1 low1_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine2_n tap2 low2 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine2_p tap2 low2_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine3_n tap3 low3 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine3_p tap3 low3_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine4_n tap4 low4 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine4_p tap4 low4_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine5_n tap5 low5 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine5_p tap5 low5_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine6_n tap6 low6 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine6_p tap6 low6_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine7_n tap7 low7 group0 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine7_p tap7 low7_b group0 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine8_n tap8 low0 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine8_p tap8 low0_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine9_n tap9 low1 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine9_p tap9 low1_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine10_n tap10 low2 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine10_p tap10 low2_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine11_n tap11 low3 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine11_p tap11 low3_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine12_n tap12 low4 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine12_p tap12 low4_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine13_n tap13 low5 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine13_p tap13 low5_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine14_n tap14 low6 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine14_p tap14 low6_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine15_n tap15 low7 group1 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine15_p tap15 low7_b group1 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine16_n tap16 low0 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine16_p tap16 low0_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine17_n tap17 low1 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine17_p tap17 low1_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine18_n tap18 low2 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine18_p tap18 low2_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine19_n tap19 low3 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine19_p tap19 low3_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine20_n tap20 low4 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine20_p tap20 low4_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine21_n tap21 low5 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine21_p tap21 low5_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine22_n tap22 low6 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine22_p tap22 low6_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine23_n tap23 low7 group2 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine23_p tap23 low7_b group2 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine24_n tap24 low0 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine24_p tap24 low0_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine25_n tap25 low1 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine25_p tap25 low1_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine26_n tap26 low2 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine26_p tap26 low2_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine27_n tap27 low3 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine27_p tap27 low3_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine28_n tap28 low4 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine28_p tap28 low4_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine29_n tap29 low5 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine29_p tap29 low5_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine30_n tap30 low6 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine30_p tap30 low6_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine31_n tap31 low7 group3 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine31_p tap31 low7_b group3 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine32_n tap32 low0 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine32_p tap32 low0_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine33_n tap33 low1 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine33_p tap33 low1_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine34_n tap34 low2 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine34_p tap34 low2_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine35_n tap35 low3 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine35_p tap35 low3_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine36_n tap36 low4 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine36_p tap36 low4_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine37_n tap37 low5 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine37_p tap37 low5_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine38_n tap38 low6 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine38_p tap38 low6_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine39_n tap39 low7 group4 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine39_p tap39 low7_b group4 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine40_n tap40 low0 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine40_p tap40 low0_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine41_n tap41 low1 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine41_p tap41 low1_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine42_n tap42 low2 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine42_p tap42 low2_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine43_n tap43 low3 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine43_p tap43 low3_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine44_n tap44 low4 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine44_p tap44 low4_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine45_n tap45 low5 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine45_p tap45 low5_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine46_n tap46 low6 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine46_p tap46 low6_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine47_n tap47 low7 group5 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine47_p tap47 low7_b group5 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine48_n tap48 low0 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine48_p tap48 low0_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine49_n tap49 low1 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine49_p tap49 low1_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine50_n tap50 low2 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine50_p tap50 low2_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine51_n tap51 low3 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine51_p tap51 low3_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine52_n tap52 low4 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine52_p tap52 low4_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine53_n tap53 low5 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine53_p tap53 low5_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine54_n tap54 low6 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine54_p tap54 low6_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine55_n tap55 low7 group6 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine55_p tap55 low7_b group6 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine56_n tap56 low0 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine56_p tap56 low0_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine57_n tap57 low1 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine57_p tap57 low1_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine58_n tap58 low2 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine58_p tap58 low2_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine59_n tap59 low3 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine59_p tap59 low3_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine60_n tap60 low4 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine60_p tap60 low4_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine61_n tap61 low5 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine61_p tap61 low5_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine62_n tap62 low6 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine62_p tap62 low6_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos
Nfine63_n tap63 low7 group7 vss nmos_lvt l=20n nfin=4 nf=2 $ 8 fins: about 0.4 kohm with its pmos at mid-rail
Nfine63_p tap63 low7_b group7 vdd pmos_lvt l=20n nfin=4 nf=2 $ pairs with the nmos

* coarse select
Ncoarse0_n group0 high0 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse0_p group0 high0_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse1_n group1 high1 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse1_p group1 high1_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse2_n group2 high2 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse2_p group2 high2_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse3_n group3 high3 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse3_p group3 high3_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse4_n group4 high4 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse4_p group4 high4_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse5_n group5 high5 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse5_p group5 high5_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse6_n group6 high6 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse6_p group6 high6_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos
Ncoarse7_n group7 high7 dac vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: about 0.2 kohm with its pmos
Ncoarse7_p group7 high7_b dac vdd pmos_lvt l=20n nfin=4 nf=4 $ pairs with the nmos

* the couplers' ripple currents cancel in pairs, and this capacitor takes the rest
Cdecouple dac vss {100f*cap_scale}

* wire load
Cw_tap0 tap0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap1 tap1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap2 tap2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap3 tap3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap4 tap4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap5 tap5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap6 tap6 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap7 tap7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap8 tap8 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap9 tap9 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap10 tap10 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap11 tap11 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap12 tap12 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap13 tap13 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap14 tap14 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap15 tap15 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap16 tap16 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap17 tap17 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap18 tap18 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap19 tap19 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap20 tap20 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap21 tap21 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap22 tap22 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap23 tap23 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap24 tap24 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap25 tap25 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap26 tap26 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap27 tap27 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap28 tap28 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap29 tap29 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap30 tap30 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap31 tap31 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap32 tap32 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap33 tap33 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap34 tap34 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap35 tap35 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap36 tap36 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap37 tap37 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap38 tap38 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap39 tap39 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap40 tap40 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap41 tap41 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap42 tap42 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap43 tap43 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap44 tap44 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap45 tap45 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap46 tap46 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap47 tap47 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap48 tap48 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap49 tap49 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap50 tap50 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap51 tap51 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap52 tap52 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap53 tap53 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap54 tap54 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap55 tap55 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap56 tap56 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap57 tap57 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap58 tap58 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap59 tap59 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap60 tap60 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap61 tap61 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap62 tap62 vss {0.15f*cap_scale*pi_wire_scale}
Cw_tap63 tap63 vss {0.15f*cap_scale*pi_wire_scale}
Cw_code0_b code0_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_code1_b code1_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_code2_b code2_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_code3_b code3_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_code4_b code4_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_code5_b code5_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low0 low0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low0_b low0_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low0_m0 low0_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low0_m1 low0_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low1 low1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low1_b low1_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low1_m0 low1_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low1_m1 low1_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low2 low2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low2_b low2_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low2_m0 low2_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low2_m1 low2_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low3 low3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low3_b low3_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low3_m0 low3_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low3_m1 low3_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low4 low4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low4_b low4_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low4_m0 low4_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low4_m1 low4_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low5 low5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low5_b low5_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low5_m0 low5_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low5_m1 low5_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low6 low6 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low6_b low6_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low6_m0 low6_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low6_m1 low6_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low7 low7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low7_b low7_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_low7_m0 low7_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_low7_m1 low7_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high0 high0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high0_b high0_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high0_m0 high0_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high0_m1 high0_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high1 high1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high1_b high1_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high1_m0 high1_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high1_m1 high1_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high2 high2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high2_b high2_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high2_m0 high2_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high2_m1 high2_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high3 high3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high3_b high3_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high3_m0 high3_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high3_m1 high3_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high4 high4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high4_b high4_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high4_m0 high4_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high4_m1 high4_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high5 high5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high5_b high5_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high5_m0 high5_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high5_m1 high5_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high6 high6 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high6_b high6_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high6_m0 high6_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high6_m1 high6_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high7 high7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high7_b high7_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_high7_m0 high7_m0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_high7_m1 high7_m1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group0 group0 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group1 group1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group2 group2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group3 group3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group4 group4 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group5 group5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group6 group6 vss {0.15f*cap_scale*pi_wire_scale}
Cw_group7 group7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_dac dac vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_dac
