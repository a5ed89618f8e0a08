.subckt pi_coupler ramp dac x vdd vss
Cseries ramp x {210f*cap_scale}
Rdc dac x {2.2k*res_scale}
Cw_x x vss {0.15f*cap_scale*pi_wire_scale}
.ends pi_coupler
