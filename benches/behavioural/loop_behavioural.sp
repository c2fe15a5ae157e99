* noscal7 loop on behavioural stand-ins, phase-step response at N = 16

.include blocks.sp

.param vdd=0.7
.param tref=4n
.param ref_delay=1.04n
.param phase_step=100p
.param step_time={ref_delay + 5*tref + 3n}
.param tstop=360n

* supplies and controller levels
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
Vcode1 code1 0 {vdd}
Vcode0 code0 0 {vdd}
Vratio4 ratio4 0 {vdd}
Vratio3 ratio3 0 0
Vratio2 ratio2 0 0
Vratio1 ratio1 0 0
Vratio0 ratio0 0 0
Vhold hold 0 0
Vovr_en ovr_en 0 0
Vovr_up ovr_up 0 0

* Reference with a phase step. The switch-over falls in the low half of both
* sources, so ref_in has no glitch.
Vref_early ref_early 0 pulse(0 {vdd} {ref_delay} 20p 20p {tref/2 - 20p} {tref})
Vref_late ref_late 0 pulse(0 {vdd} {ref_delay + phase_step} 20p 20p {tref/2 - 20p} {tref})
Bref ref_in 0 V = time < {step_time} ? v(ref_early) : v(ref_late)

* loop
Xrefbuf ref_in ref vdd 0 refbuf_behavioural
Xpfd ref fdiv ovr_en ovr_up up upb dn dnb vdd 0 pfd_behavioural
Xpump up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias_pump vdd 0 pump_behavioural
Xfilter vctrl vcm hold holdb 0 vdd 0 loopfilter_behavioural ron=100
Xldo vctrl vreg ibias_ldo vdd 0 ldo_behavioural
Xring vreg band4 band3 band2 band1 band0 n1 n2 n3 0 ring_behavioural
Xbuffer n1 ck_out ck_div vdd 0 buffer_behavioural
Xdivider ck_div vdd ratio4 ratio3 ratio2 ratio1 ratio0 fdiv fcnt vdd 0 divider_behavioural
Xbias ibias_pump ibias_ldo vcm vdd 0 bias_behavioural rout=100

* Locked state at 4.0 GHz. The ring starts 4.1 cycles before the divider wraps,
* and ref_delay puts the first reference edge on that first divider edge.
.ic v(vctrl)=0.35 v(xfilter.c1)=0.35 v(xring.phase)=-4.1
.ic v(xdivider.count)=11 v(xdivider.count_master)=12
.ic v(xdivider.sixteen)=0 v(xdivider.sixteen_master)=1

* Default tolerances leave about 1 ps of timing noise on the edges, so they are tightened.
.options reltol=3e-4 trtol=1 noinit
.tran 1p {tstop} 0 10p

.control
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.dat v(ref) v(fdiv) v(vctrl) v(n1)
shell python3 phase_error.py loop_behavioural.dat
.endc

.end
