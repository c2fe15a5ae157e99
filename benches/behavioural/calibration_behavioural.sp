* noscal7 loop-gain calibration on behavioural stand-ins, hold asserted, pump forced UP then DN

.include blocks.sp

.param vdd=0.7
.param tref=4n
.param phase_time=80n
.param ron_hold=100
.param rout_vcm=100

* supplies and controller levels, test code 24, N = 16, band 16
Vdd vdd 0 {vdd}
Vband4 band4 0 {vdd}
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vcode5 code5 0 0
Vcode4 code4 0 {vdd}
Vcode3 code3 0 {vdd}
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Vratio4 ratio4 0 {vdd}
Vratio3 ratio3 0 0
Vratio2 ratio2 0 0
Vratio1 ratio1 0 0
Vratio0 ratio0 0 0
Vhold hold 0 {vdd}
Vovr_en ovr_en 0 {vdd}
Vovr_up ovr_up 0 pwl(0 {vdd} {phase_time} {vdd} {phase_time + 20p} 0)

Vref ref_in 0 pulse(0 {vdd} 1n 20p 20p {tref/2 - 20p} {tref})

* loop
Xrefbuf ref_in ref vdd 0 refbuf_behavioural
Xpfd ref fdiv ovr_en ovr_up up upb dn dnb vdd 0 pfd_behavioural
Xpump up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias_pump vdd 0 pump_behavioural
Xfilter vctrl vcm hold holdb 0 vdd 0 loopfilter_behavioural ron={ron_hold}
Xldo vctrl vreg ibias_ldo vdd 0 ldo_behavioural
Xring vreg band4 band3 band2 band1 band0 n1 n2 n3 0 ring_behavioural
Xbuffer n1 ck_out ck_div vdd 0 buffer_behavioural
Xdivider ck_div vdd ratio4 ratio3 ratio2 ratio1 ratio0 fdiv fcnt vdd 0 divider_behavioural
Xbias ibias_pump ibias_ldo vcm vdd 0 bias_behavioural rout={rout_vcm}

.ic v(vctrl)=0.35 v(xfilter.c1)=0.35 v(xring.phase)=-0.1
.ic v(xdivider.count)=15 v(xdivider.count_master)=0
.ic v(xdivider.sixteen)=0 v(xdivider.sixteen_master)=1

.options reltol=3e-4 trtol=1 noinit
.tran 1p {2*phase_time} 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata calibration_behavioural.dat v(ovr_up) v(vctrl) v(n1) v(fcnt)
shell python3 calibration.py calibration_behavioural.dat
.endc

.end
