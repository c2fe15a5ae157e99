* noscal7 three-stage ring oscillator and band bank
.subckt ring vreg band4 band3 band2 band1 band0 n1 n2 n3 vss

* inverters
* We keep minimum length. At 40 nm the threshold rises and Kvco grows by 15 % for the same
* range, and 250 fins a device already give a large gate area against flicker noise.
Nmp1 n1 n3 vreg vreg pmos_slvt l=20n nfin=250 $ sets the 2.5 mA drawn at 4 GHz
Nmn1 n1 n3 vss vss nmos_slvt l=20n nfin=250
Nmp2 n2 n1 vreg vreg pmos_slvt l=20n nfin=250
Nmn2 n2 n1 vss vss nmos_slvt l=20n nfin=250
Nmp3 n3 n2 vreg vreg pmos_slvt l=20n nfin=250
Nmn3 n3 n2 vss vss nmos_slvt l=20n nfin=250

* fixed MOS load
* The base load is gate capacitance rather than an ideal capacitor, so it tracks the inverters
* over process and temperature and narrows the ss-to-ff spread the bank has to cover.
Ncp1 vreg n1 vreg vreg pmos_slvt l=40n nfin=2200 $ 0.2 pF when inverted, paired for equal rise and fall
Ncn1 vss n1 vss vss nmos_slvt l=40n nfin=2200
Ncp2 vreg n2 vreg vreg pmos_slvt l=40n nfin=2200
Ncn2 vss n2 vss vss nmos_slvt l=40n nfin=2200
Ncp3 vreg n3 vreg vreg pmos_slvt l=40n nfin=2200
Ncn3 vss n3 vss vss nmos_slvt l=40n nfin=2200

* band bank on n1
Cb4_1 n1 b4_1 {384f*cap_scale} $ 24 fF unit, 6.5 % band 0 step at tt
Cb3_1 n1 b3_1 {192f*cap_scale}
Cb2_1 n1 b2_1 {96f*cap_scale}
Cb1_1 n1 b1_1 {48f*cap_scale}
Cb0_1 n1 b0_1 {24f*cap_scale}
Nsw4_1 b4_1 band4 vss vss nmos_slvt l=20n nfin=960 $ 60 fins a unit, Ron*C = 2 ps
Nsw3_1 b3_1 band3 vss vss nmos_slvt l=20n nfin=480
Nsw2_1 b2_1 band2 vss vss nmos_slvt l=20n nfin=240
Nsw1_1 b1_1 band1 vss vss nmos_slvt l=20n nfin=120
Nsw0_1 b0_1 band0 vss vss nmos_slvt l=20n nfin=60

* band bank on n2
Cb4_2 n2 b4_2 {384f*cap_scale}
Cb3_2 n2 b3_2 {192f*cap_scale}
Cb2_2 n2 b2_2 {96f*cap_scale}
Cb1_2 n2 b1_2 {48f*cap_scale}
Cb0_2 n2 b0_2 {24f*cap_scale}
Nsw4_2 b4_2 band4 vss vss nmos_slvt l=20n nfin=960
Nsw3_2 b3_2 band3 vss vss nmos_slvt l=20n nfin=480
Nsw2_2 b2_2 band2 vss vss nmos_slvt l=20n nfin=240
Nsw1_2 b1_2 band1 vss vss nmos_slvt l=20n nfin=120
Nsw0_2 b0_2 band0 vss vss nmos_slvt l=20n nfin=60

* band bank on n3
Cb4_3 n3 b4_3 {384f*cap_scale}
Cb3_3 n3 b3_3 {192f*cap_scale}
Cb2_3 n3 b2_3 {96f*cap_scale}
Cb1_3 n3 b1_3 {48f*cap_scale}
Cb0_3 n3 b0_3 {24f*cap_scale}
Nsw4_3 b4_3 band4 vss vss nmos_slvt l=20n nfin=960
Nsw3_3 b3_3 band3 vss vss nmos_slvt l=20n nfin=480
Nsw2_3 b2_3 band2 vss vss nmos_slvt l=20n nfin=240
Nsw1_3 b1_3 band1 vss vss nmos_slvt l=20n nfin=120
Nsw0_3 b0_3 band0 vss vss nmos_slvt l=20n nfin=60

* wires
Cw_n1 n1 vss {0.2f*10*wire_scale} $ 10 um along the bank
Cw_n2 n2 vss {0.2f*10*wire_scale} $ 10 um along the bank
Cw_n3 n3 vss {0.2f*10*wire_scale} $ 10 um along the bank
Cw_b4_1 b4_1 vss {0.15f*wire_scale}
Cw_b3_1 b3_1 vss {0.15f*wire_scale}
Cw_b2_1 b2_1 vss {0.15f*wire_scale}
Cw_b1_1 b1_1 vss {0.15f*wire_scale}
Cw_b0_1 b0_1 vss {0.15f*wire_scale}
Cw_b4_2 b4_2 vss {0.15f*wire_scale}
Cw_b3_2 b3_2 vss {0.15f*wire_scale}
Cw_b2_2 b2_2 vss {0.15f*wire_scale}
Cw_b1_2 b1_2 vss {0.15f*wire_scale}
Cw_b0_2 b0_2 vss {0.15f*wire_scale}
Cw_b4_3 b4_3 vss {0.15f*wire_scale}
Cw_b3_3 b3_3 vss {0.15f*wire_scale}
Cw_b2_3 b2_3 vss {0.15f*wire_scale}
Cw_b1_3 b1_3 vss {0.15f*wire_scale}
Cw_b0_3 b0_3 vss {0.15f*wire_scale}
.ends ring
