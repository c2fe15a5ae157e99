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
Ncp1 vreg n1 vreg vreg pmos_slvt l=40n nfin=1130 $ band 0 at 4.4 GHz with vcm - 75 mV at ss, -40 C, paired for equal rise and fall
Ncn1 vss n1 vss vss nmos_slvt l=40n nfin=1130
Ncp2 vreg n2 vreg vreg pmos_slvt l=40n nfin=1130
Ncn2 vss n2 vss vss nmos_slvt l=40n nfin=1130
Ncp3 vreg n3 vreg vreg pmos_slvt l=40n nfin=1130
Ncn3 vss n3 vss vss nmos_slvt l=40n nfin=1130

* band code on the ring supply
* The PMOS bank switches need the code inverted and at vreg, so their gates swing exactly to their
* sources. The inputs come from the controller at vdd, which is above vreg, so these stay off or on fully.
Nip4 bandb4 band4 vreg vreg pmos_slvt l=20n nfin=4 $ static
Nin4 bandb4 band4 vss vss nmos_slvt l=20n nfin=4
Nip3 bandb3 band3 vreg vreg pmos_slvt l=20n nfin=4 $ static
Nin3 bandb3 band3 vss vss nmos_slvt l=20n nfin=4
Nip2 bandb2 band2 vreg vreg pmos_slvt l=20n nfin=4 $ static
Nin2 bandb2 band2 vss vss nmos_slvt l=20n nfin=4
Nip1 bandb1 band1 vreg vreg pmos_slvt l=20n nfin=4 $ static
Nin1 bandb1 band1 vss vss nmos_slvt l=20n nfin=4
Nip0 bandb0 band0 vreg vreg pmos_slvt l=20n nfin=4 $ static
Nin0 bandb0 band0 vss vss nmos_slvt l=20n nfin=4

* band bank
* The bank is gate capacitance too, paired like the base load and switched to its own rail on each
* side. An ideal bank moved 20 % with the passive corner on top of the ring's own spread, so band 31 at
* ff, -40 C sat 50 % above its tt value while band 0 moved 18 %, and the cover with the vcm offset
* could not hold at both ends within 8 % steps.
* An open switch leaves its bank node to a one-fin hold device, which pulls bn towards vreg and bp
* towards vss. When hot, the larger open switches leak more than one fin can carry. At ss, 125 C with
* every bit off, the 2016-fin PMOS switch leaks about 17 uA and holds its bp node near vreg instead of
* at 0 V, so that capacitor inverts over part of the ring's swing and band 0 runs about 0.7 % slower
* than with rvt switches. The hold is kept weak all the same. A node held hard stays still at the ring
* frequency, so its open unit loads the ring in full, and holding the nodes hard to the rails took
* band 0 from 7.84 to 4.17 GHz. With no hold at all, the nodes charged from the ring for tens of ns
* after a band change, and band 0 crept up by 0.1 % over 20 ns at ss, -40 C.
* on n1
Nbn4_1 bn4_1 n1 bn4_1 vss nmos_slvt l=40n nfin=2976 $ 186 fins a unit, band 31 under 2.7 GHz with vcm + 75 mV at ff, -40 C
Nbp4_1 bp4_1 n1 bp4_1 vreg pmos_slvt l=40n nfin=2976
Nsn4_1 bn4_1 band4 vss vss nmos_slvt l=20n nfin=1008 $ 63 fins a unit
Nsp4_1 bp4_1 bandb4 vreg vreg pmos_slvt l=20n nfin=2016 $ twice the NMOS, because its gate drive is only vreg
Nhn4_1 bn4_1 band4 vreg vreg pmos_slvt l=20n nfin=1 $ hold, on while the switch is off
Nhp4_1 bp4_1 bandb4 vss vss nmos_slvt l=20n nfin=1 $ as above
Nbn3_1 bn3_1 n1 bn3_1 vss nmos_slvt l=40n nfin=1488
Nbp3_1 bp3_1 n1 bp3_1 vreg pmos_slvt l=40n nfin=1488
Nsn3_1 bn3_1 band3 vss vss nmos_slvt l=20n nfin=504
Nsp3_1 bp3_1 bandb3 vreg vreg pmos_slvt l=20n nfin=1008
Nhn3_1 bn3_1 band3 vreg vreg pmos_slvt l=20n nfin=1
Nhp3_1 bp3_1 bandb3 vss vss nmos_slvt l=20n nfin=1
Nbn2_1 bn2_1 n1 bn2_1 vss nmos_slvt l=40n nfin=744
Nbp2_1 bp2_1 n1 bp2_1 vreg pmos_slvt l=40n nfin=744
Nsn2_1 bn2_1 band2 vss vss nmos_slvt l=20n nfin=252
Nsp2_1 bp2_1 bandb2 vreg vreg pmos_slvt l=20n nfin=504
Nhn2_1 bn2_1 band2 vreg vreg pmos_slvt l=20n nfin=1
Nhp2_1 bp2_1 bandb2 vss vss nmos_slvt l=20n nfin=1
Nbn1_1 bn1_1 n1 bn1_1 vss nmos_slvt l=40n nfin=372
Nbp1_1 bp1_1 n1 bp1_1 vreg pmos_slvt l=40n nfin=372
Nsn1_1 bn1_1 band1 vss vss nmos_slvt l=20n nfin=126
Nsp1_1 bp1_1 bandb1 vreg vreg pmos_slvt l=20n nfin=252
Nhn1_1 bn1_1 band1 vreg vreg pmos_slvt l=20n nfin=1
Nhp1_1 bp1_1 bandb1 vss vss nmos_slvt l=20n nfin=1
Nbn0_1 bn0_1 n1 bn0_1 vss nmos_slvt l=40n nfin=186
Nbp0_1 bp0_1 n1 bp0_1 vreg pmos_slvt l=40n nfin=186
Nsn0_1 bn0_1 band0 vss vss nmos_slvt l=20n nfin=63
Nsp0_1 bp0_1 bandb0 vreg vreg pmos_slvt l=20n nfin=126
Nhn0_1 bn0_1 band0 vreg vreg pmos_slvt l=20n nfin=1
Nhp0_1 bp0_1 bandb0 vss vss nmos_slvt l=20n nfin=1

* on n2
Nbn4_2 bn4_2 n2 bn4_2 vss nmos_slvt l=40n nfin=2976
Nbp4_2 bp4_2 n2 bp4_2 vreg pmos_slvt l=40n nfin=2976
Nsn4_2 bn4_2 band4 vss vss nmos_slvt l=20n nfin=1008
Nsp4_2 bp4_2 bandb4 vreg vreg pmos_slvt l=20n nfin=2016
Nhn4_2 bn4_2 band4 vreg vreg pmos_slvt l=20n nfin=1
Nhp4_2 bp4_2 bandb4 vss vss nmos_slvt l=20n nfin=1
Nbn3_2 bn3_2 n2 bn3_2 vss nmos_slvt l=40n nfin=1488
Nbp3_2 bp3_2 n2 bp3_2 vreg pmos_slvt l=40n nfin=1488
Nsn3_2 bn3_2 band3 vss vss nmos_slvt l=20n nfin=504
Nsp3_2 bp3_2 bandb3 vreg vreg pmos_slvt l=20n nfin=1008
Nhn3_2 bn3_2 band3 vreg vreg pmos_slvt l=20n nfin=1
Nhp3_2 bp3_2 bandb3 vss vss nmos_slvt l=20n nfin=1
Nbn2_2 bn2_2 n2 bn2_2 vss nmos_slvt l=40n nfin=744
Nbp2_2 bp2_2 n2 bp2_2 vreg pmos_slvt l=40n nfin=744
Nsn2_2 bn2_2 band2 vss vss nmos_slvt l=20n nfin=252
Nsp2_2 bp2_2 bandb2 vreg vreg pmos_slvt l=20n nfin=504
Nhn2_2 bn2_2 band2 vreg vreg pmos_slvt l=20n nfin=1
Nhp2_2 bp2_2 bandb2 vss vss nmos_slvt l=20n nfin=1
Nbn1_2 bn1_2 n2 bn1_2 vss nmos_slvt l=40n nfin=372
Nbp1_2 bp1_2 n2 bp1_2 vreg pmos_slvt l=40n nfin=372
Nsn1_2 bn1_2 band1 vss vss nmos_slvt l=20n nfin=126
Nsp1_2 bp1_2 bandb1 vreg vreg pmos_slvt l=20n nfin=252
Nhn1_2 bn1_2 band1 vreg vreg pmos_slvt l=20n nfin=1
Nhp1_2 bp1_2 bandb1 vss vss nmos_slvt l=20n nfin=1
Nbn0_2 bn0_2 n2 bn0_2 vss nmos_slvt l=40n nfin=186
Nbp0_2 bp0_2 n2 bp0_2 vreg pmos_slvt l=40n nfin=186
Nsn0_2 bn0_2 band0 vss vss nmos_slvt l=20n nfin=63
Nsp0_2 bp0_2 bandb0 vreg vreg pmos_slvt l=20n nfin=126
Nhn0_2 bn0_2 band0 vreg vreg pmos_slvt l=20n nfin=1
Nhp0_2 bp0_2 bandb0 vss vss nmos_slvt l=20n nfin=1

* on n3
Nbn4_3 bn4_3 n3 bn4_3 vss nmos_slvt l=40n nfin=2976
Nbp4_3 bp4_3 n3 bp4_3 vreg pmos_slvt l=40n nfin=2976
Nsn4_3 bn4_3 band4 vss vss nmos_slvt l=20n nfin=1008
Nsp4_3 bp4_3 bandb4 vreg vreg pmos_slvt l=20n nfin=2016
Nhn4_3 bn4_3 band4 vreg vreg pmos_slvt l=20n nfin=1
Nhp4_3 bp4_3 bandb4 vss vss nmos_slvt l=20n nfin=1
Nbn3_3 bn3_3 n3 bn3_3 vss nmos_slvt l=40n nfin=1488
Nbp3_3 bp3_3 n3 bp3_3 vreg pmos_slvt l=40n nfin=1488
Nsn3_3 bn3_3 band3 vss vss nmos_slvt l=20n nfin=504
Nsp3_3 bp3_3 bandb3 vreg vreg pmos_slvt l=20n nfin=1008
Nhn3_3 bn3_3 band3 vreg vreg pmos_slvt l=20n nfin=1
Nhp3_3 bp3_3 bandb3 vss vss nmos_slvt l=20n nfin=1
Nbn2_3 bn2_3 n3 bn2_3 vss nmos_slvt l=40n nfin=744
Nbp2_3 bp2_3 n3 bp2_3 vreg pmos_slvt l=40n nfin=744
Nsn2_3 bn2_3 band2 vss vss nmos_slvt l=20n nfin=252
Nsp2_3 bp2_3 bandb2 vreg vreg pmos_slvt l=20n nfin=504
Nhn2_3 bn2_3 band2 vreg vreg pmos_slvt l=20n nfin=1
Nhp2_3 bp2_3 bandb2 vss vss nmos_slvt l=20n nfin=1
Nbn1_3 bn1_3 n3 bn1_3 vss nmos_slvt l=40n nfin=372
Nbp1_3 bp1_3 n3 bp1_3 vreg pmos_slvt l=40n nfin=372
Nsn1_3 bn1_3 band1 vss vss nmos_slvt l=20n nfin=126
Nsp1_3 bp1_3 bandb1 vreg vreg pmos_slvt l=20n nfin=252
Nhn1_3 bn1_3 band1 vreg vreg pmos_slvt l=20n nfin=1
Nhp1_3 bp1_3 bandb1 vss vss nmos_slvt l=20n nfin=1
Nbn0_3 bn0_3 n3 bn0_3 vss nmos_slvt l=40n nfin=186
Nbp0_3 bp0_3 n3 bp0_3 vreg pmos_slvt l=40n nfin=186
Nsn0_3 bn0_3 band0 vss vss nmos_slvt l=20n nfin=63
Nsp0_3 bp0_3 bandb0 vreg vreg pmos_slvt l=20n nfin=126
Nhn0_3 bn0_3 band0 vreg vreg pmos_slvt l=20n nfin=1
Nhp0_3 bp0_3 bandb0 vss vss nmos_slvt l=20n nfin=1

* wires
Cw_n1 n1 vss {0.2f*10*wire_scale} $ 10 um along the bank
Cw_n2 n2 vss {0.2f*10*wire_scale} $ 10 um along the bank
Cw_n3 n3 vss {0.2f*10*wire_scale} $ 10 um along the bank
Cw_bandb4 bandb4 vss {0.2f*30*wire_scale} $ 30 um to the switches
Cw_bandb3 bandb3 vss {0.2f*30*wire_scale} $ 30 um to the switches
Cw_bandb2 bandb2 vss {0.2f*30*wire_scale} $ 30 um to the switches
Cw_bandb1 bandb1 vss {0.2f*30*wire_scale} $ 30 um to the switches
Cw_bandb0 bandb0 vss {0.2f*30*wire_scale} $ 30 um to the switches
Cw_bn4_1 bn4_1 vss {0.15f*wire_scale}
Cw_bp4_1 bp4_1 vss {0.15f*wire_scale}
Cw_bn3_1 bn3_1 vss {0.15f*wire_scale}
Cw_bp3_1 bp3_1 vss {0.15f*wire_scale}
Cw_bn2_1 bn2_1 vss {0.15f*wire_scale}
Cw_bp2_1 bp2_1 vss {0.15f*wire_scale}
Cw_bn1_1 bn1_1 vss {0.15f*wire_scale}
Cw_bp1_1 bp1_1 vss {0.15f*wire_scale}
Cw_bn0_1 bn0_1 vss {0.15f*wire_scale}
Cw_bp0_1 bp0_1 vss {0.15f*wire_scale}
Cw_bn4_2 bn4_2 vss {0.15f*wire_scale}
Cw_bp4_2 bp4_2 vss {0.15f*wire_scale}
Cw_bn3_2 bn3_2 vss {0.15f*wire_scale}
Cw_bp3_2 bp3_2 vss {0.15f*wire_scale}
Cw_bn2_2 bn2_2 vss {0.15f*wire_scale}
Cw_bp2_2 bp2_2 vss {0.15f*wire_scale}
Cw_bn1_2 bn1_2 vss {0.15f*wire_scale}
Cw_bp1_2 bp1_2 vss {0.15f*wire_scale}
Cw_bn0_2 bn0_2 vss {0.15f*wire_scale}
Cw_bp0_2 bp0_2 vss {0.15f*wire_scale}
Cw_bn4_3 bn4_3 vss {0.15f*wire_scale}
Cw_bp4_3 bp4_3 vss {0.15f*wire_scale}
Cw_bn3_3 bn3_3 vss {0.15f*wire_scale}
Cw_bp3_3 bp3_3 vss {0.15f*wire_scale}
Cw_bn2_3 bn2_3 vss {0.15f*wire_scale}
Cw_bp2_3 bp2_3 vss {0.15f*wire_scale}
Cw_bn1_3 bn1_3 vss {0.15f*wire_scale}
Cw_bp1_3 bp1_3 vss {0.15f*wire_scale}
Cw_bn0_3 bn0_3 vss {0.15f*wire_scale}
Cw_bp0_3 bp0_3 vss {0.15f*wire_scale}
.ends ring
