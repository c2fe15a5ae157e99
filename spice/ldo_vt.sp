* noscal7 PMOS regulator for the ring supply, threshold-tracking variant
.subckt ldo_vt vctrl vcm vreg ibias vdd vss params: ref_fins=75

* vreg = vref + 140 mV + G*(vctrl - vcm), with G = gm(control pair)/gm(reference pair). The step from slvt
* to rvt in the reference pair grows from 133 to 165 mV between ss, -40 C and ff, 125 C.
* The control pair compares vctrl with vcm and only injects current, so vcm sets the hold point and
* no longer sets vreg there. The reference pair closes the loop on vref, the gate voltage of an rvt
* diode at the ring's threshold plus the slvt-to-rvt step of the pair. Only the reference pair
* carries the loop gain.

* bias
Nbias ibias ibias vss vss nmos_slvt l=40n nfin=4 $ 2.5 uA a fin
Rtail ibias tail_bias {20k*res_scale}
Ctail tail_bias vss {10p*cap_scale}
Ntail_ctrl tail_ctrl tail_bias vss vss nmos_slvt l=40n nfin=145 $ 362 uA, 0.77 of the reference pair, G of 0.63 to 0.78
Ntail_ref tail_ref tail_bias vss vss nmos_slvt l=40n nfin=189 $ 472 uA

* threshold reference
* A copy of the bias current into an rvt diode at about 0.13 uA a fin. In weak inversion its gate
* voltage falls with temperature like the ring's threshold, and the constant-gm current cancels
* most of the process shift of that threshold, as the ring's speed needs.
Ncopy ref_d tail_bias vss vss nmos_slvt l=40n nfin=4 $ 10 uA, same as Nbias
Nref_pd ref_d ref_d vdd vdd pmos_slvt l=100n nfin=4 $ long for mirror accuracy
Nref_po vt ref_d vdd vdd pmos_slvt l=100n nfin=4
Nvt vt vt vss vss nmos_rvt l=20n nfin={ref_fins} $ 0.13 uA a fin, for the temperature slope of the ring threshold
Rref vt vref {20k*res_scale}
Cref vref vss {10p*cap_scale}

* vcm input filter
Rvcm vcm vcm_filtered {2k*res_scale}
Cvcm vcm_filtered vss {100p*cap_scale}

* control pair, equal devices so vctrl = vcm injects nothing
Nin_ctrl gate vctrl tail_ctrl vss nmos_slvt l=40n nfin=363
Nfb_ctrl d1 vcm_filtered tail_ctrl vss nmos_slvt l=40n nfin=363

* reference pair
Nin_ref gate vref tail_ref vss nmos_slvt l=40n nfin=472
Nfb_ref d1 sense tail_ref vss nmos_rvt l=40n nfin=472

* load mirror
Nload_d d1 d1 vdd vdd pmos_slvt l=40n nfin=104
Nload_o gate d1 vdd vdd pmos_slvt l=40n nfin=104
Rgain gate d1 {3k*res_scale}

* pass device
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=800

* sense line, opened by the ldo testbench for the loop gain
Rsense vreg sense {1*res_scale}

* output decoupling
Cdec vreg vss {60p*cap_scale}

* wires
Cw_tail_ctrl tail_ctrl vss {0.15f*wire_scale}
Cw_tail_ref tail_ref vss {0.15f*wire_scale}
Cw_tail_bias tail_bias vss {0.15f*wire_scale}
Cw_vcm_filtered vcm_filtered vss {0.15f*wire_scale}
Cw_ref_d ref_d vss {0.15f*wire_scale}
Cw_vt vt vss {0.15f*wire_scale}
Cw_vref vref vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_sense sense vss {0.2f*10*wire_scale} $ 10 um
Cw_gate gate vss {0.2f*10*wire_scale} $ 10 um to the pass device
.ends ldo_vt
