.subckt channel_line near far vss

* ladder section, the same as the victim's in channel
.param lsec=284p   $ with the skin branches, 40 ohm and 10 ps a section
.param csec=285f   $ with the dielectric branches, 40 ohm and 10 ps a section
.param rdc=0.333   $ 2 ohm dc over the line

* skin branches, 4.3 dB at 6 GHz rising as sqrt(f)
.param rskin1=1.09 lskin1=2.83n   $ corner 62 MHz
.param rskin2=2.04 lskin2=202p    $ corner 1.6 GHz
.param rskin3=13.5 lskin3=201p    $ corner 11 GHz

* dielectric branches, 2.5 dB at 6 GHz rising with f
.param rdiel1=1.41k cdiel1=334f   $ corner 340 MHz
.param rdiel2=1.07k cdiel2=87.7f  $ corner 1.7 GHz
.param rdiel3=766 cdiel3=44.4f    $ corner 4.7 GHz

.param tbulk=240p   $ 300 ps group delay at 6 GHz with the ladder

* the ladder capacitance is the wire, so no separate wire load is placed on its nodes

C_line_0 near vss {0.5*csec*cap_scale}
R_line_0d1 near line_0d1 {2*rdiel1*res_scale}
C_line_0d1 line_0d1 vss {0.5*cdiel1*cap_scale}
R_line_0d2 near line_0d2 {2*rdiel2*res_scale}
C_line_0d2 line_0d2 vss {0.5*cdiel2*cap_scale}
R_line_0d3 near line_0d3 {2*rdiel3*res_scale}
C_line_0d3 line_0d3 vss {0.5*cdiel3*cap_scale}

L_line_1 near line_1l {lsec}
R_line_1 line_1l line_1r {rdc*res_scale}
R_line_1s1 line_1r line_1s1 {rskin1*res_scale}
L_line_1s1 line_1r line_1s1 {lskin1}
R_line_1s2 line_1s1 line_1s2 {rskin2*res_scale}
L_line_1s2 line_1s1 line_1s2 {lskin2}
R_line_1s3 line_1s2 line_1 {rskin3*res_scale}
L_line_1s3 line_1s2 line_1 {lskin3}
C_line_1 line_1 vss {csec*cap_scale}
R_line_1d1 line_1 line_1d1 {rdiel1*res_scale}
C_line_1d1 line_1d1 vss {cdiel1*cap_scale}
R_line_1d2 line_1 line_1d2 {rdiel2*res_scale}
C_line_1d2 line_1d2 vss {cdiel2*cap_scale}
R_line_1d3 line_1 line_1d3 {rdiel3*res_scale}
C_line_1d3 line_1d3 vss {cdiel3*cap_scale}

L_line_2 line_1 line_2l {lsec}
R_line_2 line_2l line_2r {rdc*res_scale}
R_line_2s1 line_2r line_2s1 {rskin1*res_scale}
L_line_2s1 line_2r line_2s1 {lskin1}
R_line_2s2 line_2s1 line_2s2 {rskin2*res_scale}
L_line_2s2 line_2s1 line_2s2 {lskin2}
R_line_2s3 line_2s2 line_2 {rskin3*res_scale}
L_line_2s3 line_2s2 line_2 {lskin3}
C_line_2 line_2 vss {csec*cap_scale}
R_line_2d1 line_2 line_2d1 {rdiel1*res_scale}
C_line_2d1 line_2d1 vss {cdiel1*cap_scale}
R_line_2d2 line_2 line_2d2 {rdiel2*res_scale}
C_line_2d2 line_2d2 vss {cdiel2*cap_scale}
R_line_2d3 line_2 line_2d3 {rdiel3*res_scale}
C_line_2d3 line_2d3 vss {cdiel3*cap_scale}

L_line_3 line_2 line_3l {lsec}
R_line_3 line_3l line_3r {rdc*res_scale}
R_line_3s1 line_3r line_3s1 {rskin1*res_scale}
L_line_3s1 line_3r line_3s1 {lskin1}
R_line_3s2 line_3s1 line_3s2 {rskin2*res_scale}
L_line_3s2 line_3s1 line_3s2 {lskin2}
R_line_3s3 line_3s2 line_3 {rskin3*res_scale}
L_line_3s3 line_3s2 line_3 {lskin3}
C_line_3 line_3 vss {csec*cap_scale}
R_line_3d1 line_3 line_3d1 {rdiel1*res_scale}
C_line_3d1 line_3d1 vss {cdiel1*cap_scale}
R_line_3d2 line_3 line_3d2 {rdiel2*res_scale}
C_line_3d2 line_3d2 vss {cdiel2*cap_scale}
R_line_3d3 line_3 line_3d3 {rdiel3*res_scale}
C_line_3d3 line_3d3 vss {cdiel3*cap_scale}

L_line_4 line_3 line_4l {lsec}
R_line_4 line_4l line_4r {rdc*res_scale}
R_line_4s1 line_4r line_4s1 {rskin1*res_scale}
L_line_4s1 line_4r line_4s1 {lskin1}
R_line_4s2 line_4s1 line_4s2 {rskin2*res_scale}
L_line_4s2 line_4s1 line_4s2 {lskin2}
R_line_4s3 line_4s2 line_4 {rskin3*res_scale}
L_line_4s3 line_4s2 line_4 {lskin3}
C_line_4 line_4 vss {csec*cap_scale}
R_line_4d1 line_4 line_4d1 {rdiel1*res_scale}
C_line_4d1 line_4d1 vss {cdiel1*cap_scale}
R_line_4d2 line_4 line_4d2 {rdiel2*res_scale}
C_line_4d2 line_4d2 vss {cdiel2*cap_scale}
R_line_4d3 line_4 line_4d3 {rdiel3*res_scale}
C_line_4d3 line_4d3 vss {cdiel3*cap_scale}

L_line_5 line_4 line_5l {lsec}
R_line_5 line_5l line_5r {rdc*res_scale}
R_line_5s1 line_5r line_5s1 {rskin1*res_scale}
L_line_5s1 line_5r line_5s1 {lskin1}
R_line_5s2 line_5s1 line_5s2 {rskin2*res_scale}
L_line_5s2 line_5s1 line_5s2 {lskin2}
R_line_5s3 line_5s2 line_5 {rskin3*res_scale}
L_line_5s3 line_5s2 line_5 {lskin3}
C_line_5 line_5 vss {csec*cap_scale}
R_line_5d1 line_5 line_5d1 {rdiel1*res_scale}
C_line_5d1 line_5d1 vss {cdiel1*cap_scale}
R_line_5d2 line_5 line_5d2 {rdiel2*res_scale}
C_line_5d2 line_5d2 vss {cdiel2*cap_scale}
R_line_5d3 line_5 line_5d3 {rdiel3*res_scale}
C_line_5d3 line_5d3 vss {cdiel3*cap_scale}

L_line_6 line_5 line_6l {lsec}
R_line_6 line_6l line_6r {rdc*res_scale}
R_line_6s1 line_6r line_6s1 {rskin1*res_scale}
L_line_6s1 line_6r line_6s1 {lskin1}
R_line_6s2 line_6s1 line_6s2 {rskin2*res_scale}
L_line_6s2 line_6s1 line_6s2 {lskin2}
R_line_6s3 line_6s2 line_6 {rskin3*res_scale}
L_line_6s3 line_6s2 line_6 {lskin3}
C_line_6 line_6 vss {0.5*csec*cap_scale}
R_line_6d1 line_6 line_6d1 {2*rdiel1*res_scale}
C_line_6d1 line_6d1 vss {0.5*cdiel1*cap_scale}
R_line_6d2 line_6 line_6d2 {2*rdiel2*res_scale}
C_line_6d2 line_6d2 vss {0.5*cdiel2*cap_scale}
R_line_6d3 line_6 line_6d3 {2*rdiel3*res_scale}
C_line_6d3 line_6d3 vss {0.5*cdiel3*cap_scale}

* bulk delay, whose capacitance follows cap_scale like the ladder's
T_line line_6 vss far vss z0={40/sqrt(cap_scale)} td={tbulk*sqrt(cap_scale)} rel=10

.ends channel_line
