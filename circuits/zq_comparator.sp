.subckt zq_comparator zq_mid ref clk up vdd vss

* clock buffer
Nclkbp clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on the logic's strobe
Nclkbn clkb clk vss vss nmos_lvt l=20n nfin=2
Nclkip clki clkb vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: tail and four precharge gates
Nclkin clki clkb vss vss nmos_lvt l=20n nfin=4 nf=2

* input filters
* equal filters on both inputs take the pair's kickback as a common step, so the replica's and the
* divider's own impedances do not turn it into an offset
Rinmid zq_mid mid_in {2k*res_scale}
Cinmid mid_in vss {100f*cap_scale}
Rinref ref ref_in {2k*res_scale}
Cinref ref_in vss {100f*cap_scale}

* tail and input pair, nmos because both inputs sit at mid-rail
Ntail tail clki vss vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: keeps the pair's sources near ground
Ninmid p mid_in tail vss nmos_slvt l=20n nfin=4 nf=12 $ 48 fins: 3.1 mV sigma for the pair
Ninref n ref_in tail vss nmos_slvt l=20n nfin=4 nf=12

* regeneration
Nlatn1 x y p vss nmos_lvt l=20n nfin=4 nf=4 $ 16 fins: 0.35 of its threshold shift reaches the input
Nlatn2 y x n vss nmos_lvt l=20n nfin=4 nf=4
Nlatp1 x y vdd vdd pmos_lvt l=20n nfin=4 nf=2 $ 8 fins: 0.1 of its threshold shift reaches the input
Nlatp2 y x vdd vdd pmos_lvt l=20n nfin=4 nf=2

* precharge to vdd while clk is low
Nprep p clki vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: clears p within a clock's low phase
Npren n clki vdd vdd pmos_lvt l=20n nfin=2
Nprex x clki vdd vdd pmos_lvt l=20n nfin=2
Nprey y clki vdd vdd pmos_lvt l=20n nfin=2

* buffers, so x and y see equal loads whatever state the latch holds
Nxbp xb x vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: light load on x
Nxbn xb x vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on x
Nybp yb y vdd vdd pmos_lvt l=20n nfin=2
Nybn yb y vss vss nmos_lvt l=20n nfin=2

* nor sr latch, up high once x falls, held through precharge
Nupp1 upp yb vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: two-stack as fast as one n device
Nupp2 up upb upp vdd pmos_lvt l=20n nfin=4
Nupn1 up yb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: clears up one gate after y falls
Nupn2 up upb vss vss nmos_lvt l=20n nfin=2
Nupbp1 upbp xb vdd vdd pmos_lvt l=20n nfin=4
Nupbp2 upb up upbp vdd pmos_lvt l=20n nfin=4
Nupbn1 upb xb vss vss nmos_lvt l=20n nfin=2
Nupbn2 upb up vss vss nmos_lvt l=20n nfin=2

* wire load
Cw_clkb clkb vss {0.15f*cap_scale}
Cw_clki clki vss {0.15f*cap_scale}
Cw_tail tail vss {0.15f*cap_scale}
Cw_p p vss {0.15f*cap_scale}
Cw_n n vss {0.15f*cap_scale}
Cw_x x vss {0.15f*cap_scale}
Cw_y y vss {0.15f*cap_scale}
Cw_xb xb vss {0.15f*cap_scale}
Cw_yb yb vss {0.15f*cap_scale}
Cw_upp upp vss {0.15f*cap_scale}
Cw_upb upb vss {0.15f*cap_scale}
Cw_upbp upbp vss {0.15f*cap_scale}
Cw_mid_in mid_in vss {0.15f*cap_scale}
Cw_ref_in ref_in vss {0.15f*cap_scale}
Cw_up up vss {0.15f*cap_scale}
.ends zq_comparator
