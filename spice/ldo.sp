* noscal7 PMOS regulator for the ring supply
.subckt ldo vctrl vreg ibias vdd vss

* bias
Nbias ibias ibias vss vss nmos_slvt l=40n nfin=4 $ 2.5 uA a fin, same density as the tail
Ntail tail ibias vss vss nmos_slvt l=40n nfin=108 $ 27:1, about 250 uA with the tail near 0.15 V

* error amplifier
* Input noise, 25 C: gm = 3.7 mS a side at gm/Id = 29 and gamma = 0.68, loads at 0.38 of that gm,
* gives 2*4kT*gamma*(1 + 0.38)/gm = (2.9 nV)^2 per Hz above the 1/f corner.
Nin_fb d1 fb tail vss nmos_slvt l=40n nfin=240 $ weak inversion for gm/Id and for tail headroom at vctrl = 0.23 V
Nin_ctrl gate vctrl tail vss nmos_slvt l=40n nfin=240
Nload_d d1 d1 vdd vdd pmos_slvt l=40n nfin=32 $ low gm for noise, and d1 stays above 0.3 V at ss
Nload_o gate d1 vdd vdd pmos_slvt l=40n nfin=32

* Rgain lowers the amplifier gain so the gate pole stays well above the loop crossover.
* Without it the vreg step overshoots by 30 to 50 percent at tt and ff.
Rgain gate d1 {12k*res_scale}

* pass device
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=800 $ 5 mA with 0.1 V dropout and the gate at 0.3 V

* feedback divider, G = 1.25
* The capacitors keep the divider flat at high frequency and shunt its 8 nV/rtHz above 4 MHz.
Rtop vreg fb {5k*res_scale}
Rbot fb vss {20k*res_scale}
Ctop vreg fb {8p*cap_scale}
Cbot fb vss {2p*cap_scale}

* output decoupling, sets the dominant pole
Cdec vreg vss {60p*cap_scale}

* wires
Cw_tail tail vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_gate gate vss {0.2f*10*wire_scale} $ 10 um to the pass device
.ends ldo
