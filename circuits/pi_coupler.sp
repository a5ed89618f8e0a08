.subckt pi_coupler ramp dac x vdd vss
* r_dc c_series 0.5 ns at the slow passives
Cseries ramp x {210f*cap_scale}
Rdc dac x {1.8k*res_scale}
Cw_x x vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_coupler
