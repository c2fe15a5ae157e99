* noscal7 regulator testbench with the ring as load

.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ring.sp

* KLU gives wrong .noise results in this ngspice, so the bench uses the sparse solver.
.option sparse

* supplies
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* Corner scales of the passives, printed with the figures because one row moves them away from the corner
Vres_scale res_scale 0 {res_scale}
Vcap_scale cap_scale 0 {cap_scale}

* Each regulator has its own bias block, loaded on its pump output by the pump's input mirror.
Xbias1 ibias_pump1 ibias_ldo1 vcm1 vdd_bias 0 0 0 bias
Npump1 ibias_pump1 ibias_pump1 0 0 nmos_lvt l=40n nfin=6
Vibias ibias_ldo1 ibias1 0
Xbias2 ibias_pump2 ibias2 vcm2 vdd 0 0 0 bias
Npump2 ibias_pump2 ibias_pump2 0 0 nmos_lvt l=40n nfin=6
Xbias3 ibias_pump3 ibias3 vcm3 vdd 0 0 0 bias
Npump3 ibias_pump3 ibias_pump3 0 0 nmos_lvt l=40n nfin=6

* Regulator and ring at band 8 (about 3.5 GHz at vcm). vctrl sits 25 mV below vcm, at vcm and 25 mV above,
* then at the top of the control range while the regulator's supply ramps down to find the dropout.
Vctrl vctrl 0 pwl(0 {vdd/2-0.025} 5n {vdd/2-0.025} 5.01n {vdd/2} 10n {vdd/2} 10.01n {vdd/2+0.025}
+ 15n {vdd/2+0.025} 15.5n {vdd/2+0.1})
Vdd_ldo vdd_ldo 0 pwl(0 {vdd} 18n {vdd} 30n {vdd-0.3})
Xldo vctrl vcm1 vreg ibias1 0 vdd_ldo 0 ldo
Vsense vreg vreg_ring 0
Xring vreg_ring 0 vdd 0 0 0 n1 n2 n3 0 ring
Cbuf n1 0 3f $ stand-in for the buffer input
Iprobe 0 vreg dc 0 ac 0 $ drives vreg for the ring's admittance

* wires
Cw_vctrl vctrl 0 {0.2f*40*wire_scale} $ 40 um
Cw_vcm1 vcm1 0 {0.2f*30*wire_scale} $ 30 um
Cw_ibias1 ibias1 0 {0.2f*30*wire_scale} $ 30 um
Cw_vreg vreg 0 {0.2f*10*wire_scale} $ 10 um
Cw_n1 n1 0 {0.2f*5*wire_scale} $ 5 um
Cw_n2 n2 0 {0.15f*wire_scale}
Cw_n3 n3 0 {0.15f*wire_scale}

* Two RC sections take the ring ripple off vreg before the step is read.
Rfilter1 vreg vfilter1 1k
Cfilter1 vfilter1 0 30f
Rfilter2 vfilter1 vfilter2 1k
Cfilter2 vfilter2 0 30f

* The operating point leaves the ring at its balance point, so a short pulse starts it.
Ikick 0 n1 pulse(0 500u 0 10p 10p 40p 1)

* Linear stand-in for the ring
* .ac and .noise cannot use the running ring, so the second and third regulators drive a resistor of
* vreg over the ring's mean current and the ring's capacitance at vreg. The control block sets both from
* the transient and from the ring's admittance at its operating point.
.param ring_r=180 ring_c=1p
Vctrl2 vctrl2 0 dc {vdd/2} ac 0
Xldo2 vctrl2 vcm2 vreg2 ibias2 0 vdd 0 ldo
Rring2 vreg2 0 {ring_r}
Cring2 vreg2 0 {ring_c}
Cw_vctrl2 vctrl2 0 {0.2f*40*wire_scale}
Cw_vreg2 vreg2 0 {0.2f*10*wire_scale}

* Loop gain
* The third regulator's sense line is opened in the control block after the transient, which crawls with the
* loop open. A 1 H inductor closes the loop at DC and 1 F injects the test signal at the feedback gates, so
* the loop gain is -v(vreg3)/v(xldo3.sense).
Vctrl3 vctrl3 0 dc {vdd/2}
Xldo3 vctrl3 vcm3 vreg3 ibias3 0 vdd 0 ldo
Rring3 vreg3 0 {ring_r}
Cring3 vreg3 0 {ring_c}
Cw_vctrl3 vctrl3 0 {0.2f*40*wire_scale}
Cw_vreg3 vreg3 0 {0.2f*10*wire_scale}
Lbreak vreg3 xldo3.sense 1
Cinject inject xldo3.sense 1
Vinject inject 0 dc 0 ac 0

.control
* ascii rawfiles of the noise contributors for the post script
set filetype=ascii
* transient with the ring running
* The open-loop copy's 1 H and 1 F stopped the transient at its first step at ff with the passives at the other
* extremes, so they are made negligible for the transient and restored for the loop gain.
alter lbreak 1e-12
alter cinject 1e-18
* A 3.5 ps step keeps 50 steps a cycle up to 5.7 GHz (band 8 reads at most 5.6 GHz, ff at -40 C). The dropout
* falls between 22.2 and 23.5 ns at every corner, so the run stops at 26 ns, partway down the supply ramp.
tran 3.5p 26n
alter lbreak 1
alter cinject 1
meas tran t_low_start when v(n1)=v(n2) cross=1 td=2.5n
meas tran t_low_end when v(n1)=v(n2) cross=9 td=2.5n
meas tran t_mid_start when v(n1)=v(n2) cross=1 td=7.5n
meas tran t_mid_end when v(n1)=v(n2) cross=9 td=7.5n
meas tran t_high_start when v(n1)=v(n2) cross=1 td=12.5n
meas tran t_high_end when v(n1)=v(n2) cross=9 td=12.5n
meas tran vreg_0 avg v(vfilter2) from=8.5n to=10n
meas tran vreg_1 avg v(vfilter2) from=13.5n to=15n
meas tran vreg_peak max v(vfilter2) from=10n to=15n
meas tran vcm_0 avg v(vcm1) from=8.5n to=10n
meas tran ring_current avg i(vsense) from=8.5n to=10n
meas tran ldo_current avg i(vdd_ldo) from=8.5n to=10n
meas tran ibias_ldo avg i(vibias) from=8.5n to=10n
meas tran vreg_top avg v(vfilter2) from=17n to=18n
let vreg_lost = vreg_top - 0.01
meas tran t_dropout when v(vfilter2)=$&vreg_lost fall=1 td=18n
meas tran vdd_at_dropout find v(vdd_ldo) at=t_dropout
meas tran vreg_at_dropout find v(vfilter2) at=t_dropout
meas tran ring_current_top avg i(vsense) from=17n to=18n
meas tran vdd_max avg v(vdd_ldo) from=8.5n to=10n
meas tran res_scale_run avg v(res_scale) from=0 to=1n
meas tran cap_scale_run avg v(cap_scale) from=0 to=1n
let rgain_ohm = @r.xldo.rgain[resistance]
let cdec_pf = 1e12*@c.xldo.cdec[capacitance]
print rgain_ohm cdec_pf

* Each frequency is timed over four periods that must end inside their own vctrl level.
if t_low_end > 5e-9 or t_mid_end > 10e-9 or t_high_end > 15e-9
  echo error: a ring frequency window runs past its level
  quit 1
end
let f_low = 4e-9/(t_low_end - t_low_start)
let f_mid = 4e-9/(t_mid_end - t_mid_start)
let f_high = 4e-9/(t_high_end - t_high_start)
let kvco_ghz_per_v = (f_high - f_low)/0.05
let ring_ghz = f_mid
let ring_ma = 1e3*ring_current
let ring_top_ma = 1e3*ring_current_top
let vreg_at_vcm = vreg_0
let vcm_v = vcm_0
let ldo_step_gain = (vreg_1 - vreg_0)/0.025
let overshoot_pct = 100*(vreg_peak - vreg_1)/(vreg_1 - vreg_0)
let dropout = vdd_at_dropout - vreg_at_dropout
let ldo_ibias_ua = 1e6*ibias_ldo
let ldo_amp_ua = 1e6*(-ldo_current - ring_current)
let ldo_power_uw = vdd_max*ldo_amp_ua
let ring_r_ohm = vreg_0/ring_current
set ring_r = $&ring_r_ohm
print f_low f_mid f_high kvco_ghz_per_v ring_ma ring_top_ma vreg_at_vcm vcm_v ldo_step_gain overshoot_pct
print dropout ldo_ibias_ua ldo_amp_ua ldo_power_uw ring_r_ohm

alter @r.xldo3.rsense[resistance] = 1e12

* ring capacitance at vreg from its admittance at the operating point
alter iprobe acmag = 1
ac lin 1 100Meg 100Meg
let ring_admittance = i(vsense)/v(vreg_ring)
let ring_c_ff = 1e15*imag(ring_admittance)/(2*pi*100e6)
let ring_c_f = 1e-15*ring_c_ff
print ring_c_ff
set ring_c = $&ring_c_f
alter iprobe acmag = 0
alter rring2 = $ring_r
alter rring3 = $ring_r
alter cring2 = $ring_c
alter cring3 = $ring_c

* closed-loop response vreg/vctrl and loop gain
alter vctrl2 acmag = 1
alter vinject acmag = 1
ac dec 40 10k 10G
let response = mag(v(vreg2))
let ldo_gain = response[0]
let response_3db = ldo_gain/sqrt(2)
meas ac ldo_bw_hz when response=response_3db fall=1
meas ac response_peak max response
let ldo_bw_mhz = 1e-6*ldo_bw_hz
let ldo_peaking_db = 20*log10(response_peak/ldo_gain)
let loop_gain = -v(vreg3)/v(xldo3.sense)
let loop_gain_db = db(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac ldo_dc_loop_gain_db find loop_gain_db at=10k
meas ac crossover_hz when loop_gain_db=0 fall=1
meas ac phase_at_crossover find loop_phase at=crossover_hz
let ldo_crossover_mhz = 1e-6*crossover_hz
let ldo_pm_deg = 180 + phase_at_crossover
print ldo_gain ldo_bw_mhz ldo_peaking_db ldo_dc_loop_gain_db ldo_crossover_mhz ldo_pm_deg
set dc_gain = $&ldo_gain

* noise at vreg referred to vctrl through the DC gain
alter vinject acmag = 0
noise v(vreg2) vctrl2 lin 1 1Meg 1Meg 1
write contributors_1mhz.raw
let noise_1mhz_nv = 1e9*onoise_spectrum/$dc_gain
print noise_1mhz_nv
noise v(vreg2) vctrl2 lin 1 3Meg 3Meg 1
write contributors_3mhz.raw
let noise_3mhz_nv = 1e9*onoise_spectrum/$dc_gain
print noise_3mhz_nv
noise v(vreg2) vctrl2 lin 1 10Meg 10Meg 1
write contributors_10mhz.raw
let noise_10mhz_nv = 1e9*onoise_spectrum/$dc_gain
print noise_10mhz_nv
noise v(vreg2) vctrl2 lin 1 30Meg 30Meg
let noise_30mhz_nv = 1e9*onoise_spectrum/$dc_gain
print noise_30mhz_nv
.endc

.end
