* noscal7 slvt, lvt and rvt diodes on the bias block's regulator current, and the tracking regulator

.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ldo_vt.sp

Vdd vdd 0 {vdd}

* One bias block for each diode, so each diode carries the regulator's own current
Xb1 p1 d_s4 c1 vdd 0 0 0 bias
Xb2 p2 q2 c2 vdd 0 0 0 bias
Vsense q2 d_s10 0
Xb3 p3 d_s40 c3 vdd 0 0 0 bias
Xb4 p4 d_l10 c4 vdd 0 0 0 bias
Xb5 p5 d_r10 c5 vdd 0 0 0 bias
Xb6 p6 d_r40 c6 vdd 0 0 0 bias
N1 d_s4 d_s4 0 0 nmos_slvt l=20n nfin=4
N2 d_s10 d_s10 0 0 nmos_slvt l=20n nfin=10
N3 d_s40 d_s40 0 0 nmos_slvt l=20n nfin=40
N4 d_l10 d_l10 0 0 nmos_lvt l=20n nfin=10
N5 d_r10 d_r10 0 0 nmos_rvt l=20n nfin=10
N6 d_r40 d_r40 0 0 nmos_rvt l=20n nfin=40
Np1 p1 p1 0 0 nmos_lvt l=40n nfin=6 $ pump bias inputs
Np2 p2 p2 0 0 nmos_lvt l=40n nfin=6
Np3 p3 p3 0 0 nmos_lvt l=40n nfin=6
Np4 p4 p4 0 0 nmos_lvt l=40n nfin=6
Np5 p5 p5 0 0 nmos_lvt l=40n nfin=6
Np6 p6 p6 0 0 nmos_lvt l=40n nfin=6

* Tracking regulator on a resistor that draws the ring's current at about 3.5 GHz, and three more with
* other reference diodes
Xb7 p7 ib7 c7 vdd 0 0 0 bias
Np7 p7 p7 0 0 nmos_lvt l=40n nfin=6
Vctrl vctrl 0 {vdd/2}
Xldo vctrl c7 vreg ib7 vdd 0 ldo_vt
Rload vreg 0 180
Xb8 p8 ib8 c8 vdd 0 0 0 bias
Np8 p8 p8 0 0 nmos_lvt l=40n nfin=6
Xldo60 vctrl c8 vreg60 ib8 vdd 0 ldo_vt ref_fins=60
Rload60 vreg60 0 180
Xb9 p9 ib9 c9 vdd 0 0 0 bias
Np9 p9 p9 0 0 nmos_lvt l=40n nfin=6
Xldo90 vctrl c9 vreg90 ib9 vdd 0 ldo_vt ref_fins=90
Rload90 vreg90 0 180
Xb10 p10 ib10 c10 vdd 0 0 0 bias
Np10 p10 p10 0 0 nmos_lvt l=40n nfin=6
Xldo120 vctrl c10 vreg120 ib10 vdd 0 ldo_vt ref_fins=120
Rload120 vreg120 0 180

* Regulator as built, for the settled supply pushing beside the tracking one
Xb11 p11 ib11 c11 vdd 0 0 0 bias
Np11 p11 p11 0 0 nmos_lvt l=40n nfin=6
Xldo_built vctrl c11 vreg_built ib11 0 vdd 0 ldo $ hold low, as in lock
Rload_built vreg_built 0 180

.control
op
let lo = v(vdd)/2 - 0.1
let hi = v(vdd)/2 + 0.1001
let vreg_mid = v(vreg)
let vref_v = v(xldo.vref)
let vshift_ref_mv = 1e3*(v(xldo.sense) - v(xldo.vref))
let tail_ref_v = v(xldo.tail_ref)
let tail_ctrl_v = v(xldo.tail_ctrl)
let gate_v = v(xldo.gate)
let vreg_mid60 = v(vreg60)
let vreg_mid90 = v(vreg90)
let vreg_mid120 = v(vreg120)
print vreg_mid60 vreg_mid90 vreg_mid120
let vreg_built = v(vreg_built)
print vreg_built
print vreg_mid vref_v vshift_ref_mv tail_ref_v tail_ctrl_v gate_v
let ibias_ua = 1e6*i(vsense)
let vgs_s4 = v(d_s4)
let vgs_s10 = v(d_s10)
let vgs_s40 = v(d_s40)
let vgs_l10 = v(d_l10)
let vgs_r10 = v(d_r10)
let vgs_r40 = v(d_r40)
let vcm_v = v(c1)
print ibias_ua vgs_s4 vgs_s10 vgs_s40 vgs_l10 vgs_r10 vgs_r40 vcm_v
* Gain from vctrl at mid-rail, as the secant over +/- 60 mV that the gain calibration sees, and from
* 60 to 100 mV above, where a control pair that runs out of linear range flattens the ring's tuning curve
dc vctrl $&lo $&hi 0.01
let ldo_gain = (v(vreg)[11] - v(vreg)[9])/0.02
let ldo_gain_secant = (v(vreg)[16] - v(vreg)[4])/0.12
let ldo_gain_top = (v(vreg)[20] - v(vreg)[16])/0.04
print ldo_gain ldo_gain_secant ldo_gain_top

* Settled supply pushing at vreg, vctrl held where it was and vcm following vdd/2
let supply = v(vdd)[0]
let supply_high = 1.01*supply
let supply_step = 0.01*supply
dc vdd $&supply $&supply_high $&supply_step
let push_vt_mv = 1e3*(v(vreg)[1] - v(vreg)[0])
let push_built_mv = 1e3*(v(vreg_built)[1] - v(vreg_built)[0])
print push_vt_mv push_built_mv
.endc
.end
