.subckt pi_dac code0 code1 code2 code3 code4 code5 dac vdd vss

* string: 64 taps over 0.188 vdd centred on half the supply, 43 uA at tt; the span is 3.6 % short of the
* ramp's, so every boundary steps about +2 LSB more than the taps' own step and the corners' spread of
* the two kinds of boundary stays above -1 LSB DNL (doc/failures/pi_quadrant-boundary-asymmetry.rst)
Rbottom vss tap0 {6558.5*res_scale}
Rstep0 tap0 tap1 {48.2*res_scale}
Rstep1 tap1 tap2 {48.2*res_scale}
Rstep2 tap2 tap3 {48.2*res_scale}
Rstep3 tap3 tap4 {48.2*res_scale}
Rstep4 tap4 tap5 {48.2*res_scale}
Rstep5 tap5 tap6 {48.2*res_scale}
Rstep6 tap6 tap7 {48.2*res_scale}
Rstep7 tap7 tap8 {48.2*res_scale}
Rstep8 tap8 tap9 {48.2*res_scale}
Rstep9 tap9 tap10 {48.2*res_scale}
Rstep10 tap10 tap11 {48.2*res_scale}
Rstep11 tap11 tap12 {48.2*res_scale}
Rstep12 tap12 tap13 {48.2*res_scale}
Rstep13 tap13 tap14 {48.2*res_scale}
Rstep14 tap14 tap15 {48.2*res_scale}
Rstep15 tap15 tap16 {48.2*res_scale}
Rstep16 tap16 tap17 {48.2*res_scale}
Rstep17 tap17 tap18 {48.2*res_scale}
Rstep18 tap18 tap19 {48.2*res_scale}
Rstep19 tap19 tap20 {48.2*res_scale}
Rstep20 tap20 tap21 {48.2*res_scale}
Rstep21 tap21 tap22 {48.2*res_scale}
Rstep22 tap22 tap23 {48.2*res_scale}
Rstep23 tap23 tap24 {48.2*res_scale}
Rstep24 tap24 tap25 {48.2*res_scale}
Rstep25 tap25 tap26 {48.2*res_scale}
Rstep26 tap26 tap27 {48.2*res_scale}
Rstep27 tap27 tap28 {48.2*res_scale}
Rstep28 tap28 tap29 {48.2*res_scale}
Rstep29 tap29 tap30 {48.2*res_scale}
Rstep30 tap30 tap31 {48.2*res_scale}
Rstep31 tap31 tap32 {48.2*res_scale}
Rstep32 tap32 tap33 {48.2*res_scale}
Rstep33 tap33 tap34 {48.2*res_scale}
Rstep34 tap34 tap35 {48.2*res_scale}
Rstep35 tap35 tap36 {48.2*res_scale}
Rstep36 tap36 tap37 {48.2*res_scale}
Rstep37 tap37 tap38 {48.2*res_scale}
Rstep38 tap38 tap39 {48.2*res_scale}
Rstep39 tap39 tap40 {48.2*res_scale}
Rstep40 tap40 tap41 {48.2*res_scale}
Rstep41 tap41 tap42 {48.2*res_scale}
Rstep42 tap42 tap43 {48.2*res_scale}
Rstep43 tap43 tap44 {48.2*res_scale}
Rstep44 tap44 tap45 {48.2*res_scale}
Rstep45 tap45 tap46 {48.2*res_scale}
Rstep46 tap46 tap47 {48.2*res_scale}
Rstep47 tap47 tap48 {48.2*res_scale}
Rstep48 tap48 tap49 {48.2*res_scale}
Rstep49 tap49 tap50 {48.2*res_scale}
Rstep50 tap50 tap51 {48.2*res_scale}
Rstep51 tap51 tap52 {48.2*res_scale}
Rstep52 tap52 tap53 {48.2*res_scale}
Rstep53 tap53 tap54 {48.2*res_scale}
Rstep54 tap54 tap55 {48.2*res_scale}
Rstep55 tap55 tap56 {48.2*res_scale}
Rstep56 tap56 tap57 {48.2*res_scale}
Rstep57 tap57 tap58 {48.2*res_scale}
Rstep58 tap58 tap59 {48.2*res_scale}
Rstep59 tap59 tap60 {48.2*res_scale}
Rstep60 tap60 tap61 {48.2*res_scale}
Rstep61 tap61 tap62 {48.2*res_scale}
Rstep62 tap62 tap63 {48.2*res_scale}
Rtop tap63 vdd {6558.5*res_scale}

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

* tap tree
* The switches have 4 fins, because after each code change the tree must recharge the wide
* input pair and Cselect. 2 fins settled too slowly, and 8 or 16 fins kick select harder.
Nhalf_low taps0_31 code5_b select vss nmos_slvt l=20n nfin=4 $ nmos where the lower half sits
Nhalf_high taps32_63 code5_b select vdd pmos_slvt l=20n nfin=4 $ pmos where the upper half sits
* both half switches share a gate, so their charge adds on select at the middle code. The dummy takes it back.
Nhalf_dummy select code5 select vss nmos_slvt l=20n nfin=4 $ channel and overlap of one half switch pair

* lower half, complementary gates so that the kicks cancel
Nsw0_31_low taps0_15 code4_b taps0_31 vss nmos_slvt l=20n nfin=4
Nsw0_31_high taps16_31 code4 taps0_31 vss nmos_slvt l=20n nfin=4
Nsw0_15_low taps0_7 code3_b taps0_15 vss nmos_slvt l=20n nfin=4
Nsw0_15_high taps8_15 code3 taps0_15 vss nmos_slvt l=20n nfin=4
Nsw0_7_low taps0_3 code2_b taps0_7 vss nmos_slvt l=20n nfin=4
Nsw0_7_high taps4_7 code2 taps0_7 vss nmos_slvt l=20n nfin=4
Nsw0_3_low taps0_1 code1_b taps0_3 vss nmos_slvt l=20n nfin=4
Nsw0_3_high taps2_3 code1 taps0_3 vss nmos_slvt l=20n nfin=4
Nsw0_1_low tap0 code0_b taps0_1 vss nmos_slvt l=20n nfin=4
Nsw0_1_high tap1 code0 taps0_1 vss nmos_slvt l=20n nfin=4
Nsw2_3_low tap2 code0_b taps2_3 vss nmos_slvt l=20n nfin=4
Nsw2_3_high tap3 code0 taps2_3 vss nmos_slvt l=20n nfin=4
Nsw4_7_low taps4_5 code1_b taps4_7 vss nmos_slvt l=20n nfin=4
Nsw4_7_high taps6_7 code1 taps4_7 vss nmos_slvt l=20n nfin=4
Nsw4_5_low tap4 code0_b taps4_5 vss nmos_slvt l=20n nfin=4
Nsw4_5_high tap5 code0 taps4_5 vss nmos_slvt l=20n nfin=4
Nsw6_7_low tap6 code0_b taps6_7 vss nmos_slvt l=20n nfin=4
Nsw6_7_high tap7 code0 taps6_7 vss nmos_slvt l=20n nfin=4
Nsw8_15_low taps8_11 code2_b taps8_15 vss nmos_slvt l=20n nfin=4
Nsw8_15_high taps12_15 code2 taps8_15 vss nmos_slvt l=20n nfin=4
Nsw8_11_low taps8_9 code1_b taps8_11 vss nmos_slvt l=20n nfin=4
Nsw8_11_high taps10_11 code1 taps8_11 vss nmos_slvt l=20n nfin=4
Nsw8_9_low tap8 code0_b taps8_9 vss nmos_slvt l=20n nfin=4
Nsw8_9_high tap9 code0 taps8_9 vss nmos_slvt l=20n nfin=4
Nsw10_11_low tap10 code0_b taps10_11 vss nmos_slvt l=20n nfin=4
Nsw10_11_high tap11 code0 taps10_11 vss nmos_slvt l=20n nfin=4
Nsw12_15_low taps12_13 code1_b taps12_15 vss nmos_slvt l=20n nfin=4
Nsw12_15_high taps14_15 code1 taps12_15 vss nmos_slvt l=20n nfin=4
Nsw12_13_low tap12 code0_b taps12_13 vss nmos_slvt l=20n nfin=4
Nsw12_13_high tap13 code0 taps12_13 vss nmos_slvt l=20n nfin=4
Nsw14_15_low tap14 code0_b taps14_15 vss nmos_slvt l=20n nfin=4
Nsw14_15_high tap15 code0 taps14_15 vss nmos_slvt l=20n nfin=4
Nsw16_31_low taps16_23 code3_b taps16_31 vss nmos_slvt l=20n nfin=4
Nsw16_31_high taps24_31 code3 taps16_31 vss nmos_slvt l=20n nfin=4
Nsw16_23_low taps16_19 code2_b taps16_23 vss nmos_slvt l=20n nfin=4
Nsw16_23_high taps20_23 code2 taps16_23 vss nmos_slvt l=20n nfin=4
Nsw16_19_low taps16_17 code1_b taps16_19 vss nmos_slvt l=20n nfin=4
Nsw16_19_high taps18_19 code1 taps16_19 vss nmos_slvt l=20n nfin=4
Nsw16_17_low tap16 code0_b taps16_17 vss nmos_slvt l=20n nfin=4
Nsw16_17_high tap17 code0 taps16_17 vss nmos_slvt l=20n nfin=4
Nsw18_19_low tap18 code0_b taps18_19 vss nmos_slvt l=20n nfin=4
Nsw18_19_high tap19 code0 taps18_19 vss nmos_slvt l=20n nfin=4
Nsw20_23_low taps20_21 code1_b taps20_23 vss nmos_slvt l=20n nfin=4
Nsw20_23_high taps22_23 code1 taps20_23 vss nmos_slvt l=20n nfin=4
Nsw20_21_low tap20 code0_b taps20_21 vss nmos_slvt l=20n nfin=4
Nsw20_21_high tap21 code0 taps20_21 vss nmos_slvt l=20n nfin=4
Nsw22_23_low tap22 code0_b taps22_23 vss nmos_slvt l=20n nfin=4
Nsw22_23_high tap23 code0 taps22_23 vss nmos_slvt l=20n nfin=4
Nsw24_31_low taps24_27 code2_b taps24_31 vss nmos_slvt l=20n nfin=4
Nsw24_31_high taps28_31 code2 taps24_31 vss nmos_slvt l=20n nfin=4
Nsw24_27_low taps24_25 code1_b taps24_27 vss nmos_slvt l=20n nfin=4
Nsw24_27_high taps26_27 code1 taps24_27 vss nmos_slvt l=20n nfin=4
Nsw24_25_low tap24 code0_b taps24_25 vss nmos_slvt l=20n nfin=4
Nsw24_25_high tap25 code0 taps24_25 vss nmos_slvt l=20n nfin=4
Nsw26_27_low tap26 code0_b taps26_27 vss nmos_slvt l=20n nfin=4
Nsw26_27_high tap27 code0 taps26_27 vss nmos_slvt l=20n nfin=4
Nsw28_31_low taps28_29 code1_b taps28_31 vss nmos_slvt l=20n nfin=4
Nsw28_31_high taps30_31 code1 taps28_31 vss nmos_slvt l=20n nfin=4
Nsw28_29_low tap28 code0_b taps28_29 vss nmos_slvt l=20n nfin=4
Nsw28_29_high tap29 code0 taps28_29 vss nmos_slvt l=20n nfin=4
Nsw30_31_low tap30 code0_b taps30_31 vss nmos_slvt l=20n nfin=4
Nsw30_31_high tap31 code0 taps30_31 vss nmos_slvt l=20n nfin=4

* upper half
Nsw32_63_low taps32_47 code4 taps32_63 vdd pmos_slvt l=20n nfin=4
Nsw32_63_high taps48_63 code4_b taps32_63 vdd pmos_slvt l=20n nfin=4
Nsw32_47_low taps32_39 code3 taps32_47 vdd pmos_slvt l=20n nfin=4
Nsw32_47_high taps40_47 code3_b taps32_47 vdd pmos_slvt l=20n nfin=4
Nsw32_39_low taps32_35 code2 taps32_39 vdd pmos_slvt l=20n nfin=4
Nsw32_39_high taps36_39 code2_b taps32_39 vdd pmos_slvt l=20n nfin=4
Nsw32_35_low taps32_33 code1 taps32_35 vdd pmos_slvt l=20n nfin=4
Nsw32_35_high taps34_35 code1_b taps32_35 vdd pmos_slvt l=20n nfin=4
Nsw32_33_low tap32 code0 taps32_33 vdd pmos_slvt l=20n nfin=4
Nsw32_33_high tap33 code0_b taps32_33 vdd pmos_slvt l=20n nfin=4
Nsw34_35_low tap34 code0 taps34_35 vdd pmos_slvt l=20n nfin=4
Nsw34_35_high tap35 code0_b taps34_35 vdd pmos_slvt l=20n nfin=4
Nsw36_39_low taps36_37 code1 taps36_39 vdd pmos_slvt l=20n nfin=4
Nsw36_39_high taps38_39 code1_b taps36_39 vdd pmos_slvt l=20n nfin=4
Nsw36_37_low tap36 code0 taps36_37 vdd pmos_slvt l=20n nfin=4
Nsw36_37_high tap37 code0_b taps36_37 vdd pmos_slvt l=20n nfin=4
Nsw38_39_low tap38 code0 taps38_39 vdd pmos_slvt l=20n nfin=4
Nsw38_39_high tap39 code0_b taps38_39 vdd pmos_slvt l=20n nfin=4
Nsw40_47_low taps40_43 code2 taps40_47 vdd pmos_slvt l=20n nfin=4
Nsw40_47_high taps44_47 code2_b taps40_47 vdd pmos_slvt l=20n nfin=4
Nsw40_43_low taps40_41 code1 taps40_43 vdd pmos_slvt l=20n nfin=4
Nsw40_43_high taps42_43 code1_b taps40_43 vdd pmos_slvt l=20n nfin=4
Nsw40_41_low tap40 code0 taps40_41 vdd pmos_slvt l=20n nfin=4
Nsw40_41_high tap41 code0_b taps40_41 vdd pmos_slvt l=20n nfin=4
Nsw42_43_low tap42 code0 taps42_43 vdd pmos_slvt l=20n nfin=4
Nsw42_43_high tap43 code0_b taps42_43 vdd pmos_slvt l=20n nfin=4
Nsw44_47_low taps44_45 code1 taps44_47 vdd pmos_slvt l=20n nfin=4
Nsw44_47_high taps46_47 code1_b taps44_47 vdd pmos_slvt l=20n nfin=4
Nsw44_45_low tap44 code0 taps44_45 vdd pmos_slvt l=20n nfin=4
Nsw44_45_high tap45 code0_b taps44_45 vdd pmos_slvt l=20n nfin=4
Nsw46_47_low tap46 code0 taps46_47 vdd pmos_slvt l=20n nfin=4
Nsw46_47_high tap47 code0_b taps46_47 vdd pmos_slvt l=20n nfin=4
Nsw48_63_low taps48_55 code3 taps48_63 vdd pmos_slvt l=20n nfin=4
Nsw48_63_high taps56_63 code3_b taps48_63 vdd pmos_slvt l=20n nfin=4
Nsw48_55_low taps48_51 code2 taps48_55 vdd pmos_slvt l=20n nfin=4
Nsw48_55_high taps52_55 code2_b taps48_55 vdd pmos_slvt l=20n nfin=4
Nsw48_51_low taps48_49 code1 taps48_51 vdd pmos_slvt l=20n nfin=4
Nsw48_51_high taps50_51 code1_b taps48_51 vdd pmos_slvt l=20n nfin=4
Nsw48_49_low tap48 code0 taps48_49 vdd pmos_slvt l=20n nfin=4
Nsw48_49_high tap49 code0_b taps48_49 vdd pmos_slvt l=20n nfin=4
Nsw50_51_low tap50 code0 taps50_51 vdd pmos_slvt l=20n nfin=4
Nsw50_51_high tap51 code0_b taps50_51 vdd pmos_slvt l=20n nfin=4
Nsw52_55_low taps52_53 code1 taps52_55 vdd pmos_slvt l=20n nfin=4
Nsw52_55_high taps54_55 code1_b taps52_55 vdd pmos_slvt l=20n nfin=4
Nsw52_53_low tap52 code0 taps52_53 vdd pmos_slvt l=20n nfin=4
Nsw52_53_high tap53 code0_b taps52_53 vdd pmos_slvt l=20n nfin=4
Nsw54_55_low tap54 code0 taps54_55 vdd pmos_slvt l=20n nfin=4
Nsw54_55_high tap55 code0_b taps54_55 vdd pmos_slvt l=20n nfin=4
Nsw56_63_low taps56_59 code2 taps56_63 vdd pmos_slvt l=20n nfin=4
Nsw56_63_high taps60_63 code2_b taps56_63 vdd pmos_slvt l=20n nfin=4
Nsw56_59_low taps56_57 code1 taps56_59 vdd pmos_slvt l=20n nfin=4
Nsw56_59_high taps58_59 code1_b taps56_59 vdd pmos_slvt l=20n nfin=4
Nsw56_57_low tap56 code0 taps56_57 vdd pmos_slvt l=20n nfin=4
Nsw56_57_high tap57 code0_b taps56_57 vdd pmos_slvt l=20n nfin=4
Nsw58_59_low tap58 code0 taps58_59 vdd pmos_slvt l=20n nfin=4
Nsw58_59_high tap59 code0_b taps58_59 vdd pmos_slvt l=20n nfin=4
Nsw60_63_low taps60_61 code1 taps60_63 vdd pmos_slvt l=20n nfin=4
Nsw60_63_high taps62_63 code1_b taps60_63 vdd pmos_slvt l=20n nfin=4
Nsw60_61_low tap60 code0 taps60_61 vdd pmos_slvt l=20n nfin=4
Nsw60_61_high tap61 code0_b taps60_61 vdd pmos_slvt l=20n nfin=4
Nsw62_63_low tap62 code0 taps62_63 vdd pmos_slvt l=20n nfin=4
Nsw62_63_high tap63 code0_b taps62_63 vdd pmos_slvt l=20n nfin=4

* buffer bias
Rbias vdd bias {20k*res_scale}
Nbias bias bias vss vss nmos_lvt l=20n nfin=4 nf=2 $ 20 uA at tt

* first stage
Ntail tail bias vss vss nmos_lvt l=20n nfin=4 nf=8 $ 77 uA, wide for headroom at the bottom tap
* Each input is a stack of two 256-fin devices, so the offset sigma is about 0.47 mV a device and the
* gate-drain capacitance to first is half that of one 512-fin device. They are slvt because the stack
* needs more gate drive than one device, and lvt would leave the tail too little at the bottom tap.
Nin_fb0 mirror_input lead tail vss nmos_slvt l=20n nfin=4 nf=64 $ 256 fins for offset
Nin_fb1 mirror lead mirror_input vss nmos_slvt l=20n nfin=4 nf=64 $ as in_fb0
Nin_sel0 first_input select tail vss nmos_slvt l=20n nfin=4 nf=64 $ matches in_fb0
Nin_sel1 first select first_input vss nmos_slvt l=20n nfin=4 nf=64 $ matches in_fb1
* Each mirror side is a stack of four devices with a shared gate, which acts as one 32-fin device of four
* times the length. It carries out's current per fin and unit length, so first sits where out needs it,
* and the load's offset falls to 0.45 mV a side. One wide device, degenerated or not, did not track out
* over the corners.
Nload_diode0 mirror_stack1 mirror vdd vdd pmos_slvt l=20n nfin=4 nf=8 $ stack of four, 8 fins of out's length
Nload_diode1 mirror_stack2 mirror mirror_stack1 vdd pmos_slvt l=20n nfin=4 nf=8 $ as diode0
Nload_diode2 mirror_stack3 mirror mirror_stack2 vdd pmos_slvt l=20n nfin=4 nf=8 $ as diode0
Nload_diode3 mirror mirror mirror_stack3 vdd pmos_slvt l=20n nfin=4 nf=8 $ as diode0
Nload0 first_stack1 mirror vdd vdd pmos_slvt l=20n nfin=4 nf=8 $ matches diode0
Nload1 first_stack2 mirror first_stack1 vdd pmos_slvt l=20n nfin=4 nf=8 $ matches diode1
Nload2 first_stack3 mirror first_stack2 vdd pmos_slvt l=20n nfin=4 nf=8 $ matches diode2
Nload3 first mirror first_stack3 vdd pmos_slvt l=20n nfin=4 nf=8 $ matches diode3

* output stage, miller compensated
Nout dac first vdd vdd pmos_slvt l=20n nfin=4 nf=17 $ 68 fins centre the systematic offset over the corners
Nsink dac bias vss vss nmos_lvt l=20n nfin=4 nf=32 $ 340 uA at tt
Rzero first comp {500*res_scale}
Ccomp comp dac {5f*cap_scale} $ 5 fF, because the wide input pair already slows select

* feedback lead
* The zero, (Rlead_top + Rlead_bottom) times both lead capacitors, is 0.40 ns and sits near R_dc C_series of the couplers.
* A step therefore overshoots at dac for about 0.16 ns, and x settles faster than the coupler alone allows. Move the zero with the coupler.
* The capacitor is split between the rails so that a run with uic starts it near mid-rail.
Rlead_top dac lead {4.8k*res_scale}
Rlead_bottom lead lead_cap {3.2k*res_scale}
Clead_top lead_cap vdd {25f*cap_scale}
Clead_bottom lead_cap vss {25f*cap_scale}

* holds select against the kick of the tree and the coupling from lead through the tail
Cselect select vss {10f*cap_scale}

* the couplers' ripple currents cancel in pairs, and this capacitor takes the rest
Cdecouple dac vss {50f*cap_scale}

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
Cw_taps0_31 taps0_31 vss {0.15f*cap_scale*pi_wire_scale}
Cw_select select vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps32_63 taps32_63 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps0_15 taps0_15 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps16_31 taps16_31 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps0_7 taps0_7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps8_15 taps8_15 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps0_3 taps0_3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps4_7 taps4_7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps0_1 taps0_1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps2_3 taps2_3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps4_5 taps4_5 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps6_7 taps6_7 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps8_11 taps8_11 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps12_15 taps12_15 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps8_9 taps8_9 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps10_11 taps10_11 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps12_13 taps12_13 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps14_15 taps14_15 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps16_23 taps16_23 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps24_31 taps24_31 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps16_19 taps16_19 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps20_23 taps20_23 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps16_17 taps16_17 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps18_19 taps18_19 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps20_21 taps20_21 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps22_23 taps22_23 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps24_27 taps24_27 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps28_31 taps28_31 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps24_25 taps24_25 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps26_27 taps26_27 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps28_29 taps28_29 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps30_31 taps30_31 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps32_47 taps32_47 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps48_63 taps48_63 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps32_39 taps32_39 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps40_47 taps40_47 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps32_35 taps32_35 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps36_39 taps36_39 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps32_33 taps32_33 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps34_35 taps34_35 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps36_37 taps36_37 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps38_39 taps38_39 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps40_43 taps40_43 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps44_47 taps44_47 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps40_41 taps40_41 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps42_43 taps42_43 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps44_45 taps44_45 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps46_47 taps46_47 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps48_55 taps48_55 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps56_63 taps56_63 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps48_51 taps48_51 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps52_55 taps52_55 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps48_49 taps48_49 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps50_51 taps50_51 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps52_53 taps52_53 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps54_55 taps54_55 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps56_59 taps56_59 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps60_63 taps60_63 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps56_57 taps56_57 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps58_59 taps58_59 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps60_61 taps60_61 vss {0.15f*cap_scale*pi_wire_scale}
Cw_taps62_63 taps62_63 vss {0.15f*cap_scale*pi_wire_scale}
Cw_bias bias vss {0.15f*cap_scale*pi_wire_scale}
Cw_tail tail vss {0.15f*cap_scale*pi_wire_scale}
Cw_mirror mirror vss {0.15f*cap_scale*pi_wire_scale}
Cw_mirror_stack1 mirror_stack1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_mirror_stack2 mirror_stack2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_mirror_stack3 mirror_stack3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_first_stack1 first_stack1 vss {0.15f*cap_scale*pi_wire_scale}
Cw_first_stack2 first_stack2 vss {0.15f*cap_scale*pi_wire_scale}
Cw_first_stack3 first_stack3 vss {0.15f*cap_scale*pi_wire_scale}
Cw_mirror_input mirror_input vss {0.15f*cap_scale*pi_wire_scale}
Cw_first_input first_input vss {0.15f*cap_scale*pi_wire_scale}
Cw_lead lead vss {0.15f*cap_scale*pi_wire_scale}
Cw_first first vss {0.15f*cap_scale*pi_wire_scale}
Cw_comp comp vss {0.15f*cap_scale*pi_wire_scale}
Cw_lead_cap lead_cap vss {0.15f*cap_scale*pi_wire_scale}
Cw_dac dac vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_dac
