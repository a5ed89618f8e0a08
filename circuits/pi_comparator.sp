.subckt pi_comparator x vth_ctl_p vth_ctl_n polarity pwm vdd vss

* input inverter, starved by the threshold loop
Nhead head vth_ctl_p vdd vdd pmos_rvt l=20n nfin=4 nf=28 $ 112 fins: twice the input, more current and less offset, no load on x
Nin_p first x head vdd pmos_rvt l=20n nfin=4 nf=14 $ 56 fins each: offset sigma about 1.6 mV with head and foot, 9.5 fF at x
Nin_n first x foot vss nmos_rvt l=20n nfin=4 nf=14 $ 56 fins, see in_p
Nfoot foot vth_ctl_n vss vss nmos_rvt l=20n nfin=4 nf=28 $ 112 fins, see head

* restoring stages
Nsharp_p sharp first vdd vdd pmos_lvt l=20n nfin=2 $ minimum, light load on first
Nsharp_n sharp first vss vss nmos_lvt l=20n nfin=2 $ minimum
Nsplit_p split sharp vdd vdd pmos_lvt l=20n nfin=2 $ minimum
Nsplit_n split sharp vss vss nmos_lvt l=20n nfin=2 $ minimum

* true and complement with equal delay: the falling-input path runs through the inverter and the
* rising-input one through the pass gate, and with a minimum inverter the falling input came 3.0 ps (tt),
* 5.7 ps (ss) and 2.0 ps (ff) later at equal 2 mV/ps slopes, which moved every boundary into an odd
* quadrant against the even ones (doc/failures/pi_quadrant-boundary-asymmetry.rst)
Ninv_p inverted split vdd vdd pmos_lvt l=20n nfin=5 $ 5 fins: the two paths within 1.7 ps at tt, ss and ff
Ninv_n inverted split vss vss nmos_lvt l=20n nfin=5 $ as inv_p
Npass_n passed vdd split vss nmos_lvt l=20n nfin=2 $ pass gate sized against the inverter delay
Npass_p passed vss split vdd pmos_lvt l=20n nfin=2 $ pass gate sized against the inverter delay

* polarity select, two tristate inverters
Npol_p polarity_b polarity vdd vdd pmos_lvt l=20n nfin=2 $ static level
Npol_n polarity_b polarity vss vss nmos_lvt l=20n nfin=2 $ static level
Nrise_pe rise_p polarity vdd vdd pmos_lvt l=20n nfin=4 $ stacked pull-up, doubled
Nrise_pi pwm passed rise_p vdd pmos_lvt l=20n nfin=4 $ stacked pull-up, doubled
Nrise_ni pwm passed rise_n vss nmos_lvt l=20n nfin=4 $ stacked pull-down, doubled
Nrise_ne rise_n polarity_b vss vss nmos_lvt l=20n nfin=4 $ stacked pull-down, doubled
Nfall_pe fall_p polarity_b vdd vdd pmos_lvt l=20n nfin=4 $ as rise
Nfall_pi pwm inverted fall_p vdd pmos_lvt l=20n nfin=4 $ as rise
Nfall_ni pwm inverted fall_n vss nmos_lvt l=20n nfin=4 $ as rise
Nfall_ne fall_n polarity vss vss nmos_lvt l=20n nfin=4 $ as rise

* wire load
Cw_head head vss {0.15f*cap_scale*pi_wire_scale}
Cw_foot foot vss {0.15f*cap_scale*pi_wire_scale}
Cw_first first vss {0.15f*cap_scale*pi_wire_scale}
Cw_sharp sharp vss {0.15f*cap_scale*pi_wire_scale}
Cw_split split vss {0.15f*cap_scale*pi_wire_scale}
Cw_inverted inverted vss {0.15f*cap_scale*pi_wire_scale}
Cw_passed passed vss {0.15f*cap_scale*pi_wire_scale}
Cw_polarity_b polarity_b vss {0.15f*cap_scale*pi_wire_scale}
Cw_rise_p rise_p vss {0.15f*cap_scale*pi_wire_scale}
Cw_rise_n rise_n vss {0.15f*cap_scale*pi_wire_scale}
Cw_fall_p fall_p vss {0.15f*cap_scale*pi_wire_scale}
Cw_fall_n fall_n vss {0.15f*cap_scale*pi_wire_scale}
Cw_pwm pwm vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_comparator
