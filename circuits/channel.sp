.subckt channel a1_near v_near a2_near a1_far v_far a2_far vss

* ladder section, fitted with the bulk delay taken out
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

* coupling to the victim
.param cm=11.4f   $ 0.04 of csec
.param kl=0.145   $ fext -30 dB at 6 GHz from each aggressor

.param tbulk=240p   $ 300 ps group delay at 6 GHz with the ladder

* the ladder capacitance is the wire, so no separate wire load is placed on its nodes

* aggressor a1
C_a1_0 a1_near vss {0.5*(csec-cm)*cap_scale}
R_a1_0d1 a1_near a1_0d1 {2*rdiel1*res_scale}
C_a1_0d1 a1_0d1 vss {0.5*cdiel1*cap_scale}
R_a1_0d2 a1_near a1_0d2 {2*rdiel2*res_scale}
C_a1_0d2 a1_0d2 vss {0.5*cdiel2*cap_scale}
R_a1_0d3 a1_near a1_0d3 {2*rdiel3*res_scale}
C_a1_0d3 a1_0d3 vss {0.5*cdiel3*cap_scale}

L_a1_1 a1_near a1_1l {lsec}
R_a1_1 a1_1l a1_1r {rdc*res_scale}
R_a1_1s1 a1_1r a1_1s1 {rskin1*res_scale}
L_a1_1s1 a1_1r a1_1s1 {lskin1}
R_a1_1s2 a1_1s1 a1_1s2 {rskin2*res_scale}
L_a1_1s2 a1_1s1 a1_1s2 {lskin2}
R_a1_1s3 a1_1s2 a1_1 {rskin3*res_scale}
L_a1_1s3 a1_1s2 a1_1 {lskin3}
C_a1_1 a1_1 vss {(csec-cm)*cap_scale}
R_a1_1d1 a1_1 a1_1d1 {rdiel1*res_scale}
C_a1_1d1 a1_1d1 vss {cdiel1*cap_scale}
R_a1_1d2 a1_1 a1_1d2 {rdiel2*res_scale}
C_a1_1d2 a1_1d2 vss {cdiel2*cap_scale}
R_a1_1d3 a1_1 a1_1d3 {rdiel3*res_scale}
C_a1_1d3 a1_1d3 vss {cdiel3*cap_scale}

L_a1_2 a1_1 a1_2l {lsec}
R_a1_2 a1_2l a1_2r {rdc*res_scale}
R_a1_2s1 a1_2r a1_2s1 {rskin1*res_scale}
L_a1_2s1 a1_2r a1_2s1 {lskin1}
R_a1_2s2 a1_2s1 a1_2s2 {rskin2*res_scale}
L_a1_2s2 a1_2s1 a1_2s2 {lskin2}
R_a1_2s3 a1_2s2 a1_2 {rskin3*res_scale}
L_a1_2s3 a1_2s2 a1_2 {lskin3}
C_a1_2 a1_2 vss {(csec-cm)*cap_scale}
R_a1_2d1 a1_2 a1_2d1 {rdiel1*res_scale}
C_a1_2d1 a1_2d1 vss {cdiel1*cap_scale}
R_a1_2d2 a1_2 a1_2d2 {rdiel2*res_scale}
C_a1_2d2 a1_2d2 vss {cdiel2*cap_scale}
R_a1_2d3 a1_2 a1_2d3 {rdiel3*res_scale}
C_a1_2d3 a1_2d3 vss {cdiel3*cap_scale}

L_a1_3 a1_2 a1_3l {lsec}
R_a1_3 a1_3l a1_3r {rdc*res_scale}
R_a1_3s1 a1_3r a1_3s1 {rskin1*res_scale}
L_a1_3s1 a1_3r a1_3s1 {lskin1}
R_a1_3s2 a1_3s1 a1_3s2 {rskin2*res_scale}
L_a1_3s2 a1_3s1 a1_3s2 {lskin2}
R_a1_3s3 a1_3s2 a1_3 {rskin3*res_scale}
L_a1_3s3 a1_3s2 a1_3 {lskin3}
C_a1_3 a1_3 vss {(csec-cm)*cap_scale}
R_a1_3d1 a1_3 a1_3d1 {rdiel1*res_scale}
C_a1_3d1 a1_3d1 vss {cdiel1*cap_scale}
R_a1_3d2 a1_3 a1_3d2 {rdiel2*res_scale}
C_a1_3d2 a1_3d2 vss {cdiel2*cap_scale}
R_a1_3d3 a1_3 a1_3d3 {rdiel3*res_scale}
C_a1_3d3 a1_3d3 vss {cdiel3*cap_scale}

L_a1_4 a1_3 a1_4l {lsec}
R_a1_4 a1_4l a1_4r {rdc*res_scale}
R_a1_4s1 a1_4r a1_4s1 {rskin1*res_scale}
L_a1_4s1 a1_4r a1_4s1 {lskin1}
R_a1_4s2 a1_4s1 a1_4s2 {rskin2*res_scale}
L_a1_4s2 a1_4s1 a1_4s2 {lskin2}
R_a1_4s3 a1_4s2 a1_4 {rskin3*res_scale}
L_a1_4s3 a1_4s2 a1_4 {lskin3}
C_a1_4 a1_4 vss {(csec-cm)*cap_scale}
R_a1_4d1 a1_4 a1_4d1 {rdiel1*res_scale}
C_a1_4d1 a1_4d1 vss {cdiel1*cap_scale}
R_a1_4d2 a1_4 a1_4d2 {rdiel2*res_scale}
C_a1_4d2 a1_4d2 vss {cdiel2*cap_scale}
R_a1_4d3 a1_4 a1_4d3 {rdiel3*res_scale}
C_a1_4d3 a1_4d3 vss {cdiel3*cap_scale}

L_a1_5 a1_4 a1_5l {lsec}
R_a1_5 a1_5l a1_5r {rdc*res_scale}
R_a1_5s1 a1_5r a1_5s1 {rskin1*res_scale}
L_a1_5s1 a1_5r a1_5s1 {lskin1}
R_a1_5s2 a1_5s1 a1_5s2 {rskin2*res_scale}
L_a1_5s2 a1_5s1 a1_5s2 {lskin2}
R_a1_5s3 a1_5s2 a1_5 {rskin3*res_scale}
L_a1_5s3 a1_5s2 a1_5 {lskin3}
C_a1_5 a1_5 vss {(csec-cm)*cap_scale}
R_a1_5d1 a1_5 a1_5d1 {rdiel1*res_scale}
C_a1_5d1 a1_5d1 vss {cdiel1*cap_scale}
R_a1_5d2 a1_5 a1_5d2 {rdiel2*res_scale}
C_a1_5d2 a1_5d2 vss {cdiel2*cap_scale}
R_a1_5d3 a1_5 a1_5d3 {rdiel3*res_scale}
C_a1_5d3 a1_5d3 vss {cdiel3*cap_scale}

L_a1_6 a1_5 a1_6l {lsec}
R_a1_6 a1_6l a1_6r {rdc*res_scale}
R_a1_6s1 a1_6r a1_6s1 {rskin1*res_scale}
L_a1_6s1 a1_6r a1_6s1 {lskin1}
R_a1_6s2 a1_6s1 a1_6s2 {rskin2*res_scale}
L_a1_6s2 a1_6s1 a1_6s2 {lskin2}
R_a1_6s3 a1_6s2 a1_6 {rskin3*res_scale}
L_a1_6s3 a1_6s2 a1_6 {lskin3}
C_a1_6 a1_6 vss {0.5*(csec-cm)*cap_scale}
R_a1_6d1 a1_6 a1_6d1 {2*rdiel1*res_scale}
C_a1_6d1 a1_6d1 vss {0.5*cdiel1*cap_scale}
R_a1_6d2 a1_6 a1_6d2 {2*rdiel2*res_scale}
C_a1_6d2 a1_6d2 vss {0.5*cdiel2*cap_scale}
R_a1_6d3 a1_6 a1_6d3 {2*rdiel3*res_scale}
C_a1_6d3 a1_6d3 vss {0.5*cdiel3*cap_scale}

* victim
C_v_0 v_near vss {0.5*(csec-2*cm)*cap_scale}
R_v_0d1 v_near v_0d1 {2*rdiel1*res_scale}
C_v_0d1 v_0d1 vss {0.5*cdiel1*cap_scale}
R_v_0d2 v_near v_0d2 {2*rdiel2*res_scale}
C_v_0d2 v_0d2 vss {0.5*cdiel2*cap_scale}
R_v_0d3 v_near v_0d3 {2*rdiel3*res_scale}
C_v_0d3 v_0d3 vss {0.5*cdiel3*cap_scale}

L_v_1 v_near v_1l {lsec}
R_v_1 v_1l v_1r {rdc*res_scale}
R_v_1s1 v_1r v_1s1 {rskin1*res_scale}
L_v_1s1 v_1r v_1s1 {lskin1}
R_v_1s2 v_1s1 v_1s2 {rskin2*res_scale}
L_v_1s2 v_1s1 v_1s2 {lskin2}
R_v_1s3 v_1s2 v_1 {rskin3*res_scale}
L_v_1s3 v_1s2 v_1 {lskin3}
C_v_1 v_1 vss {(csec-2*cm)*cap_scale}
R_v_1d1 v_1 v_1d1 {rdiel1*res_scale}
C_v_1d1 v_1d1 vss {cdiel1*cap_scale}
R_v_1d2 v_1 v_1d2 {rdiel2*res_scale}
C_v_1d2 v_1d2 vss {cdiel2*cap_scale}
R_v_1d3 v_1 v_1d3 {rdiel3*res_scale}
C_v_1d3 v_1d3 vss {cdiel3*cap_scale}

L_v_2 v_1 v_2l {lsec}
R_v_2 v_2l v_2r {rdc*res_scale}
R_v_2s1 v_2r v_2s1 {rskin1*res_scale}
L_v_2s1 v_2r v_2s1 {lskin1}
R_v_2s2 v_2s1 v_2s2 {rskin2*res_scale}
L_v_2s2 v_2s1 v_2s2 {lskin2}
R_v_2s3 v_2s2 v_2 {rskin3*res_scale}
L_v_2s3 v_2s2 v_2 {lskin3}
C_v_2 v_2 vss {(csec-2*cm)*cap_scale}
R_v_2d1 v_2 v_2d1 {rdiel1*res_scale}
C_v_2d1 v_2d1 vss {cdiel1*cap_scale}
R_v_2d2 v_2 v_2d2 {rdiel2*res_scale}
C_v_2d2 v_2d2 vss {cdiel2*cap_scale}
R_v_2d3 v_2 v_2d3 {rdiel3*res_scale}
C_v_2d3 v_2d3 vss {cdiel3*cap_scale}

L_v_3 v_2 v_3l {lsec}
R_v_3 v_3l v_3r {rdc*res_scale}
R_v_3s1 v_3r v_3s1 {rskin1*res_scale}
L_v_3s1 v_3r v_3s1 {lskin1}
R_v_3s2 v_3s1 v_3s2 {rskin2*res_scale}
L_v_3s2 v_3s1 v_3s2 {lskin2}
R_v_3s3 v_3s2 v_3 {rskin3*res_scale}
L_v_3s3 v_3s2 v_3 {lskin3}
C_v_3 v_3 vss {(csec-2*cm)*cap_scale}
R_v_3d1 v_3 v_3d1 {rdiel1*res_scale}
C_v_3d1 v_3d1 vss {cdiel1*cap_scale}
R_v_3d2 v_3 v_3d2 {rdiel2*res_scale}
C_v_3d2 v_3d2 vss {cdiel2*cap_scale}
R_v_3d3 v_3 v_3d3 {rdiel3*res_scale}
C_v_3d3 v_3d3 vss {cdiel3*cap_scale}

L_v_4 v_3 v_4l {lsec}
R_v_4 v_4l v_4r {rdc*res_scale}
R_v_4s1 v_4r v_4s1 {rskin1*res_scale}
L_v_4s1 v_4r v_4s1 {lskin1}
R_v_4s2 v_4s1 v_4s2 {rskin2*res_scale}
L_v_4s2 v_4s1 v_4s2 {lskin2}
R_v_4s3 v_4s2 v_4 {rskin3*res_scale}
L_v_4s3 v_4s2 v_4 {lskin3}
C_v_4 v_4 vss {(csec-2*cm)*cap_scale}
R_v_4d1 v_4 v_4d1 {rdiel1*res_scale}
C_v_4d1 v_4d1 vss {cdiel1*cap_scale}
R_v_4d2 v_4 v_4d2 {rdiel2*res_scale}
C_v_4d2 v_4d2 vss {cdiel2*cap_scale}
R_v_4d3 v_4 v_4d3 {rdiel3*res_scale}
C_v_4d3 v_4d3 vss {cdiel3*cap_scale}

L_v_5 v_4 v_5l {lsec}
R_v_5 v_5l v_5r {rdc*res_scale}
R_v_5s1 v_5r v_5s1 {rskin1*res_scale}
L_v_5s1 v_5r v_5s1 {lskin1}
R_v_5s2 v_5s1 v_5s2 {rskin2*res_scale}
L_v_5s2 v_5s1 v_5s2 {lskin2}
R_v_5s3 v_5s2 v_5 {rskin3*res_scale}
L_v_5s3 v_5s2 v_5 {lskin3}
C_v_5 v_5 vss {(csec-2*cm)*cap_scale}
R_v_5d1 v_5 v_5d1 {rdiel1*res_scale}
C_v_5d1 v_5d1 vss {cdiel1*cap_scale}
R_v_5d2 v_5 v_5d2 {rdiel2*res_scale}
C_v_5d2 v_5d2 vss {cdiel2*cap_scale}
R_v_5d3 v_5 v_5d3 {rdiel3*res_scale}
C_v_5d3 v_5d3 vss {cdiel3*cap_scale}

L_v_6 v_5 v_6l {lsec}
R_v_6 v_6l v_6r {rdc*res_scale}
R_v_6s1 v_6r v_6s1 {rskin1*res_scale}
L_v_6s1 v_6r v_6s1 {lskin1}
R_v_6s2 v_6s1 v_6s2 {rskin2*res_scale}
L_v_6s2 v_6s1 v_6s2 {lskin2}
R_v_6s3 v_6s2 v_6 {rskin3*res_scale}
L_v_6s3 v_6s2 v_6 {lskin3}
C_v_6 v_6 vss {0.5*(csec-2*cm)*cap_scale}
R_v_6d1 v_6 v_6d1 {2*rdiel1*res_scale}
C_v_6d1 v_6d1 vss {0.5*cdiel1*cap_scale}
R_v_6d2 v_6 v_6d2 {2*rdiel2*res_scale}
C_v_6d2 v_6d2 vss {0.5*cdiel2*cap_scale}
R_v_6d3 v_6 v_6d3 {2*rdiel3*res_scale}
C_v_6d3 v_6d3 vss {0.5*cdiel3*cap_scale}

* aggressor a2
C_a2_0 a2_near vss {0.5*(csec-cm)*cap_scale}
R_a2_0d1 a2_near a2_0d1 {2*rdiel1*res_scale}
C_a2_0d1 a2_0d1 vss {0.5*cdiel1*cap_scale}
R_a2_0d2 a2_near a2_0d2 {2*rdiel2*res_scale}
C_a2_0d2 a2_0d2 vss {0.5*cdiel2*cap_scale}
R_a2_0d3 a2_near a2_0d3 {2*rdiel3*res_scale}
C_a2_0d3 a2_0d3 vss {0.5*cdiel3*cap_scale}

L_a2_1 a2_near a2_1l {lsec}
R_a2_1 a2_1l a2_1r {rdc*res_scale}
R_a2_1s1 a2_1r a2_1s1 {rskin1*res_scale}
L_a2_1s1 a2_1r a2_1s1 {lskin1}
R_a2_1s2 a2_1s1 a2_1s2 {rskin2*res_scale}
L_a2_1s2 a2_1s1 a2_1s2 {lskin2}
R_a2_1s3 a2_1s2 a2_1 {rskin3*res_scale}
L_a2_1s3 a2_1s2 a2_1 {lskin3}
C_a2_1 a2_1 vss {(csec-cm)*cap_scale}
R_a2_1d1 a2_1 a2_1d1 {rdiel1*res_scale}
C_a2_1d1 a2_1d1 vss {cdiel1*cap_scale}
R_a2_1d2 a2_1 a2_1d2 {rdiel2*res_scale}
C_a2_1d2 a2_1d2 vss {cdiel2*cap_scale}
R_a2_1d3 a2_1 a2_1d3 {rdiel3*res_scale}
C_a2_1d3 a2_1d3 vss {cdiel3*cap_scale}

L_a2_2 a2_1 a2_2l {lsec}
R_a2_2 a2_2l a2_2r {rdc*res_scale}
R_a2_2s1 a2_2r a2_2s1 {rskin1*res_scale}
L_a2_2s1 a2_2r a2_2s1 {lskin1}
R_a2_2s2 a2_2s1 a2_2s2 {rskin2*res_scale}
L_a2_2s2 a2_2s1 a2_2s2 {lskin2}
R_a2_2s3 a2_2s2 a2_2 {rskin3*res_scale}
L_a2_2s3 a2_2s2 a2_2 {lskin3}
C_a2_2 a2_2 vss {(csec-cm)*cap_scale}
R_a2_2d1 a2_2 a2_2d1 {rdiel1*res_scale}
C_a2_2d1 a2_2d1 vss {cdiel1*cap_scale}
R_a2_2d2 a2_2 a2_2d2 {rdiel2*res_scale}
C_a2_2d2 a2_2d2 vss {cdiel2*cap_scale}
R_a2_2d3 a2_2 a2_2d3 {rdiel3*res_scale}
C_a2_2d3 a2_2d3 vss {cdiel3*cap_scale}

L_a2_3 a2_2 a2_3l {lsec}
R_a2_3 a2_3l a2_3r {rdc*res_scale}
R_a2_3s1 a2_3r a2_3s1 {rskin1*res_scale}
L_a2_3s1 a2_3r a2_3s1 {lskin1}
R_a2_3s2 a2_3s1 a2_3s2 {rskin2*res_scale}
L_a2_3s2 a2_3s1 a2_3s2 {lskin2}
R_a2_3s3 a2_3s2 a2_3 {rskin3*res_scale}
L_a2_3s3 a2_3s2 a2_3 {lskin3}
C_a2_3 a2_3 vss {(csec-cm)*cap_scale}
R_a2_3d1 a2_3 a2_3d1 {rdiel1*res_scale}
C_a2_3d1 a2_3d1 vss {cdiel1*cap_scale}
R_a2_3d2 a2_3 a2_3d2 {rdiel2*res_scale}
C_a2_3d2 a2_3d2 vss {cdiel2*cap_scale}
R_a2_3d3 a2_3 a2_3d3 {rdiel3*res_scale}
C_a2_3d3 a2_3d3 vss {cdiel3*cap_scale}

L_a2_4 a2_3 a2_4l {lsec}
R_a2_4 a2_4l a2_4r {rdc*res_scale}
R_a2_4s1 a2_4r a2_4s1 {rskin1*res_scale}
L_a2_4s1 a2_4r a2_4s1 {lskin1}
R_a2_4s2 a2_4s1 a2_4s2 {rskin2*res_scale}
L_a2_4s2 a2_4s1 a2_4s2 {lskin2}
R_a2_4s3 a2_4s2 a2_4 {rskin3*res_scale}
L_a2_4s3 a2_4s2 a2_4 {lskin3}
C_a2_4 a2_4 vss {(csec-cm)*cap_scale}
R_a2_4d1 a2_4 a2_4d1 {rdiel1*res_scale}
C_a2_4d1 a2_4d1 vss {cdiel1*cap_scale}
R_a2_4d2 a2_4 a2_4d2 {rdiel2*res_scale}
C_a2_4d2 a2_4d2 vss {cdiel2*cap_scale}
R_a2_4d3 a2_4 a2_4d3 {rdiel3*res_scale}
C_a2_4d3 a2_4d3 vss {cdiel3*cap_scale}

L_a2_5 a2_4 a2_5l {lsec}
R_a2_5 a2_5l a2_5r {rdc*res_scale}
R_a2_5s1 a2_5r a2_5s1 {rskin1*res_scale}
L_a2_5s1 a2_5r a2_5s1 {lskin1}
R_a2_5s2 a2_5s1 a2_5s2 {rskin2*res_scale}
L_a2_5s2 a2_5s1 a2_5s2 {lskin2}
R_a2_5s3 a2_5s2 a2_5 {rskin3*res_scale}
L_a2_5s3 a2_5s2 a2_5 {lskin3}
C_a2_5 a2_5 vss {(csec-cm)*cap_scale}
R_a2_5d1 a2_5 a2_5d1 {rdiel1*res_scale}
C_a2_5d1 a2_5d1 vss {cdiel1*cap_scale}
R_a2_5d2 a2_5 a2_5d2 {rdiel2*res_scale}
C_a2_5d2 a2_5d2 vss {cdiel2*cap_scale}
R_a2_5d3 a2_5 a2_5d3 {rdiel3*res_scale}
C_a2_5d3 a2_5d3 vss {cdiel3*cap_scale}

L_a2_6 a2_5 a2_6l {lsec}
R_a2_6 a2_6l a2_6r {rdc*res_scale}
R_a2_6s1 a2_6r a2_6s1 {rskin1*res_scale}
L_a2_6s1 a2_6r a2_6s1 {lskin1}
R_a2_6s2 a2_6s1 a2_6s2 {rskin2*res_scale}
L_a2_6s2 a2_6s1 a2_6s2 {lskin2}
R_a2_6s3 a2_6s2 a2_6 {rskin3*res_scale}
L_a2_6s3 a2_6s2 a2_6 {lskin3}
C_a2_6 a2_6 vss {0.5*(csec-cm)*cap_scale}
R_a2_6d1 a2_6 a2_6d1 {2*rdiel1*res_scale}
C_a2_6d1 a2_6d1 vss {0.5*cdiel1*cap_scale}
R_a2_6d2 a2_6 a2_6d2 {2*rdiel2*res_scale}
C_a2_6d2 a2_6d2 vss {0.5*cdiel2*cap_scale}
R_a2_6d3 a2_6 a2_6d3 {2*rdiel3*res_scale}
C_a2_6d3 a2_6d3 vss {0.5*cdiel3*cap_scale}

* coupling
C_a1_v_0 a1_near v_near {0.5*cm*cap_scale}
C_a2_v_0 a2_near v_near {0.5*cm*cap_scale}
C_a1_v_1 a1_1 v_1 {cm*cap_scale}
C_a2_v_1 a2_1 v_1 {cm*cap_scale}
C_a1_v_2 a1_2 v_2 {cm*cap_scale}
C_a2_v_2 a2_2 v_2 {cm*cap_scale}
C_a1_v_3 a1_3 v_3 {cm*cap_scale}
C_a2_v_3 a2_3 v_3 {cm*cap_scale}
C_a1_v_4 a1_4 v_4 {cm*cap_scale}
C_a2_v_4 a2_4 v_4 {cm*cap_scale}
C_a1_v_5 a1_5 v_5 {cm*cap_scale}
C_a2_v_5 a2_5 v_5 {cm*cap_scale}
C_a1_v_6 a1_6 v_6 {0.5*cm*cap_scale}
C_a2_v_6 a2_6 v_6 {0.5*cm*cap_scale}
K_a1_v_1 L_a1_1 L_v_1 {kl}
K_a2_v_1 L_a2_1 L_v_1 {kl}
K_a1_v_2 L_a1_2 L_v_2 {kl}
K_a2_v_2 L_a2_2 L_v_2 {kl}
K_a1_v_3 L_a1_3 L_v_3 {kl}
K_a2_v_3 L_a2_3 L_v_3 {kl}
K_a1_v_4 L_a1_4 L_v_4 {kl}
K_a2_v_4 L_a2_4 L_v_4 {kl}
K_a1_v_5 L_a1_5 L_v_5 {kl}
K_a2_v_5 L_a2_5 L_v_5 {kl}
K_a1_v_6 L_a1_6 L_v_6 {kl}
K_a2_v_6 L_a2_6 L_v_6 {kl}

* bulk delay, whose capacitance follows cap_scale like the ladder's
T_a1 a1_6 vss a1_far vss z0={40/sqrt(cap_scale)} td={tbulk*sqrt(cap_scale)} rel=10
T_v v_6 vss v_far vss z0={40/sqrt(cap_scale)} td={tbulk*sqrt(cap_scale)} rel=10
T_a2 a2_6 vss a2_far vss z0={40/sqrt(cap_scale)} td={tbulk*sqrt(cap_scale)} rel=10

.ends channel
