* noscal7 top level
.subckt noscal7 ref_in band4 band3 band2 band1 band0 code5 code4 code3 code2 code1 code0
+ n4 n3 n2 n1 n0 hold ovr_en ovr_up ck_en azs azh frac_mode ck_out fcnt vdd vss

* reference path and detector
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fdiv ovr_en ovr_up up upb dn dnb vdd vss pfd

* pump, filter and bias
xpump up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias_pump vdd vss pump
xlf vctrl vcm hold holdb frac_mode vdd vss loopfilter
xbias ibias_pump ibias_ldo vcm vdd vss azs azh bias

* oscillator
xldo vctrl vcm vreg ibias_ldo hold vdd vss ldo
xring vreg band4 band3 band2 band1 band0 ring_n1 ring_n2 ring_n3 vss ring
xbuf ring_n1 ck_out ck_div vdd vss buffer

* feedback
xdiv ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd vss divider

* estimated wire loads between blocks
Cw_ref ref vss {0.2f*20*wire_scale} $ 20 um, refbuf to pfd
Cw_fdiv fdiv vss {0.2f*30*wire_scale} $ 30 um, divider to pfd
Cw_up up vss {0.2f*8*wire_scale} $ 8 um, pfd to pump
Cw_upb upb vss {0.2f*8*wire_scale} $ 8 um
Cw_dn dn vss {0.2f*8*wire_scale} $ 8 um
Cw_dnb dnb vss {0.2f*8*wire_scale} $ 8 um
Cw_vctrl vctrl vss {0.2f*40*wire_scale} $ 40 um, pump to filter and ldo
Cw_vcm vcm vss {0.2f*30*wire_scale} $ 30 um, bias to filter switch
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_hold hold vss {0.2f*30*wire_scale} $ 30 um, filter switch to ldo
Cw_ibp ibias_pump vss {0.2f*30*wire_scale} $ 30 um
Cw_ibl ibias_ldo vss {0.2f*30*wire_scale} $ 30 um
Cw_vreg vreg vss {0.2f*10*wire_scale} $ 10 um, ldo to ring
Cw_n1 ring_n1 vss {0.2f*5*wire_scale} $ 5 um, ring to buffer
Cw_n2 ring_n2 vss {0.15f*wire_scale}
Cw_n3 ring_n3 vss {0.15f*wire_scale}
Cw_ckdiv ck_div vss {0.2f*15*wire_scale} $ 15 um, buffer to divider
Cw_cken ck_en vss {0.2f*30*wire_scale} $ 30 um, controller to divider
Cw_azs azs vss {0.2f*30*wire_scale} $ 30 um, controller to bias
Cw_azh azh vss {0.2f*30*wire_scale} $ 30 um
Cw_frac_mode frac_mode vss {0.2f*30*wire_scale} $ 30 um, controller to filter switch
.ends noscal7
