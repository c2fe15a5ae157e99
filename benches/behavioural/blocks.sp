* noscal7 behavioural stand-ins (bench only, not the product)

* Smooth logic level, used instead of hard comparisons so that the solver
* places edges by its own truncation-error control rather than by the step grid.
.func sigmoid(x) = 0.5*(1 + tanh(x))

.subckt refbuf_behavioural ref_in ref vdd vss params: width=0.05 tedge=10p
Bslice sliced vss V = v(vdd,vss)*sigmoid((v(ref_in,vss) - v(vdd,vss)/2)/{width})
Redge sliced ref 1k
Cedge ref vss {tedge/1k}
.ends refbuf_behavioural

.subckt pfd_behavioural ref fdiv ovr_en ovr_up up upb dn dnb vdd vss
+ params: treset=60p tau=4p width=0.05
* Internal logic runs from 0 to 1 V against ground. States sit on 1 pF, so a
* conductance of 1p/tau gives each state its time constant.
.param gstate = {1p/tau}

* input levels
Bref_level ref_level 0 V = sigmoid((v(ref,vss) - v(vdd,vss)/2)/{width})
Bfdiv_level fdiv_level 0 V = sigmoid((v(fdiv,vss) - v(vdd,vss)/2)/{width})
Bovr_en_level ovr_en_level 0 V = sigmoid((v(ovr_en,vss) - v(vdd,vss)/2)/{width})
Bovr_up_level ovr_up_level 0 V = sigmoid((v(ovr_up,vss) - v(vdd,vss)/2)/{width})

* edge-triggered sets, cleared by the delayed AND
Bup_master 0 up_master I = {gstate}*((1 - v(reset))*(1 - v(ref_level))*(1 - v(up_master)) - v(reset)*v(up_master))
Bup_state 0 up_state I = {gstate}*((1 - v(reset))*v(ref_level)*(v(up_master) - v(up_state)) - v(reset)*v(up_state))
Bdn_master 0 dn_master I = {gstate}*((1 - v(reset))*(1 - v(fdiv_level))*(1 - v(dn_master)) - v(reset)*v(dn_master))
Bdn_state 0 dn_state I = {gstate}*((1 - v(reset))*v(fdiv_level)*(v(dn_master) - v(dn_state)) - v(reset)*v(dn_state))
Cup_master up_master 0 1p
Cup_state up_state 0 1p
Cdn_master dn_master 0 1p
Cdn_state dn_state 0 1p

* A held state has no DC path, so each gets a 1 GOhm leak for the operating point.
* Its 1 ms time constant is far beyond any run.
Rup_master up_master 0 1g
Rup_state up_state 0 1g
Rdn_master dn_master 0 1g
Rdn_state dn_state 0 1g

* reset path delay
Bboth both 0 V = v(up_state)*v(dn_state)
Tdelay both 0 reset 0 z0=50 td={treset}
Rterm reset 0 50

* outputs with override
Bup up vss V = v(vdd,vss)*(v(ovr_en_level)*v(ovr_up_level) + (1 - v(ovr_en_level))*v(up_state))
Bdn dn vss V = v(vdd,vss)*(v(ovr_en_level)*(1 - v(ovr_up_level)) + (1 - v(ovr_en_level))*v(dn_state))
Bupb upb vss V = v(vdd,up)
Bdnb dnb vss V = v(vdd,dn)
.ends pfd_behavioural

.subckt pump_behavioural up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias vdd vss
+ params: iunit=1.65u ibias_nominal=10u rdiode=30k headroom=0.05 width=0.05
* bias input
Rdiode ibias vss {rdiode}

* the unit current follows the bias current, and each side fades out within headroom of its rail
Bcode code 0 V = 32*u(v(code5,vss) - v(vdd,vss)/2) + 16*u(v(code4,vss) - v(vdd,vss)/2) + 8*u(v(code3,vss) - v(vdd,vss)/2)
+ + 4*u(v(code2,vss) - v(vdd,vss)/2) + 2*u(v(code1,vss) - v(vdd,vss)/2) + u(v(code0,vss) - v(vdd,vss)/2)
Bunit unit 0 V = {iunit}*v(ibias,vss)/({ibias_nominal}*{rdiode})
Bout vss vctrl I = v(code)*v(unit)*(sigmoid((v(up,vss) - v(vdd,vss)/2)/{width})*min(1, max(0, v(vdd,vctrl)/{headroom}))
+ - sigmoid((v(dn,vss) - v(vdd,vss)/2)/{width})*min(1, max(0, v(vctrl,vss)/{headroom})))
.ends pump_behavioural

.subckt loopfilter_behavioural vctrl vcm hold holdb frac_mode vdd vss
+ params: r1=1.5k c1=62p c2=3.2p ron=20 rsegment=18 width=0.05
R1a vctrl r1m {r1}
R1b r1m c1 {r1}
C1 c1 vss {c1}
C2 vctrl vss {c2}

* segment switch across R1b, closed while frac_mode is low
Bsegment r1m c1 I = v(r1m,c1)*((1 - sigmoid((v(frac_mode,vss) - v(vdd,vss)/2)/{width}))/{rsegment} + 1e-12)

* hold switch and its inverter
Bhold c1 vcm I = v(c1,vcm)*(sigmoid((v(hold,vss) - v(vdd,vss)/2)/{width})/{ron} + 1e-12)
Bholdb holdb vss V = v(vdd,vss)*(1 - sigmoid((v(hold,vss) - v(vdd,vss)/2)/{width}))
.ends loopfilter_behavioural

.subckt ldo_behavioural vctrl vreg ibias vdd vss params: gain=1.25 fpole=150meg dropout=0.05 rdiode=30k
Rdiode ibias vss {rdiode}

* gain, pole, ideal output
Btarget target vss V = min({gain}*v(vctrl,vss), v(vdd,vss) - {dropout})
Rpole target pole 1k
Cpole pole vss {1/(2*3.14159265*fpole*1k)}
Bout vreg vss V = v(pole,vss)
.ends ldo_behavioural

.subckt ring_behavioural vreg band4 band3 band2 band1 band0 n1 n2 n3 vss
+ params: vdd=0.7 fcenter=4g band_center=16 band_step=0.04 kvco=6.4g vcenter=0.4375 fmin=0.5g sharpness=3 rload=180
* The band bits are sliced against the vdd parameter because the ring has no vdd port.
Bband band 0 V = 16*u(v(band4,vss) - {vdd/2}) + 8*u(v(band3,vss) - {vdd/2}) + 4*u(v(band2,vss) - {vdd/2})
+ + 2*u(v(band1,vss) - {vdd/2}) + u(v(band0,vss) - {vdd/2})
* the ring's supply current, so that a regulator on vreg sees a load
Rload vreg vss {rload}

Bfreq freq 0 V = max({fmin}, {fcenter}*pow(1 - {band_step}, v(band) - {band_center}) + {kvco}*(v(vreg,vss) - {vcenter}))

* Phase is integrated in cycles (1 V per cycle) and grows without bound, which double
* precision carries for many microseconds. The integrator has no DC path, so at the
* operating point it is held off and pinned weakly to a quarter cycle before a rising
* edge. An .ic on phase overrides the pin.
Bphase 0 phase I = time > 0 ? 1e-9*v(freq) : -1e-6*(v(phase) + 0.25)
Cphase phase 0 1n

* three phases of an inverter ring, swinging from vss to vreg
Bn1 n1 vss V = v(vreg,vss)*sigmoid({sharpness}*sin(2*pi*v(phase)))
Bn2 n2 vss V = v(vreg,vss)*sigmoid({sharpness}*sin(2*pi*(v(phase) + 1/3)))
Bn3 n3 vss V = v(vreg,vss)*sigmoid({sharpness}*sin(2*pi*(v(phase) - 1/3)))
.ends ring_behavioural

.subckt buffer_behavioural n1 ck_out ck_div vdd vss params: vth=0.22 width=0.05 tedge=10p
Bslice sliced vss V = v(vdd,vss)*sigmoid((v(n1,vss) - {vth})/{width})
Rout sliced ck_out 1k
Cout ck_out vss {tedge/1k}
Rdiv sliced ck_div 1k
Cdiv ck_div vss {tedge/1k}
.ends buffer_behavioural

.subckt divider_behavioural ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd vss params: tau=4p width=0.05 tedge=10p
.param gstate = {1p/tau}
Bratio ratio 0 V = 16*u(v(n4,vss) - v(vdd,vss)/2) + 8*u(v(n3,vss) - v(vdd,vss)/2) + 4*u(v(n2,vss) - v(vdd,vss)/2)
+ + 2*u(v(n1,vss) - v(vdd,vss)/2) + u(v(n0,vss) - v(vdd,vss)/2)

* Counters hold an integer in volts. The master loads the next count while ck_div is
* low and the slave copies it while ck_div is high. The two gates use thresholds at 30 %
* and 70 % of vdd so that they never conduct together, because an overlap lets the
* master chase the slave and corrupts the wrap to zero. ck_en low holds the clock low.
Bck ck 0 V = min(v(ck_div,vss), v(ck_en,vss))
Bck_low ck_low 0 V = sigmoid((0.3*v(vdd,vss) - v(ck))/{width})
Bck_high ck_high 0 V = sigmoid((v(ck) - 0.7*v(vdd,vss))/{width})
Bcount_master 0 count_master I = time > 0 ? {gstate}*v(ck_low)
+ *((nint(v(count)) + 1 > v(ratio) - 0.5 ? 0 : nint(v(count)) + 1) - v(count_master)) : 0
Bcount 0 count I = time > 0 ? {gstate}*v(ck_high)*(v(count_master) - v(count)) : 0
Ccount_master count_master 0 1p
Ccount count 0 1p

Bsixteen_master 0 sixteen_master I = time > 0 ? {gstate}*v(ck_low)
+ *((nint(v(sixteen)) + 1 > 15.5 ? 0 : nint(v(sixteen)) + 1) - v(sixteen_master)) : 0
Bsixteen 0 sixteen I = time > 0 ? {gstate}*v(ck_high)*(v(sixteen_master) - v(sixteen)) : 0
Csixteen_master sixteen_master 0 1p
Csixteen sixteen 0 1p

* The counters stand still at the operating point, where a clock at mid-rail would open both
* gates at once and leave Newton a discontinuous loop. The leaks give them a DC path.
Rcount_master count_master 0 1g
Rcount count 0 1g
Rsixteen_master sixteen_master 0 1g
Rsixteen sixteen 0 1g

* outputs: fdiv high for count 0, fcnt high for counts 0 to 7
Bfdiv fdiv_raw vss V = v(vdd,vss)*sigmoid((0.5 - v(count))/0.05)
Rfdiv fdiv_raw fdiv 1k
Cfdiv fdiv vss {tedge/1k}
Bfcnt fcnt_raw vss V = v(vdd,vss)*sigmoid((7.5 - v(sixteen))/0.05)
Rfcnt fcnt_raw fcnt 1k
Cfcnt fcnt vss {tedge/1k}
.ends divider_behavioural

.subckt bias_behavioural ibias_pump ibias_ldo vcm vdd vss params: ibias=10u rout=10
Ipump vdd ibias_pump {ibias}
Ildo vdd ibias_ldo {ibias}
Bvcm midpoint vss V = v(vdd,vss)/2
Rout midpoint vcm {rout}
.ends bias_behavioural
