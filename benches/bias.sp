* noscal7 bias testbench
.include ../spice/bias.sp
.include ../spice/loopfilter.sp
.include ../spice/ldo.sp

* supplies
Vdd_bias vdd_bias 0 {vdd}
Vdd_lf vdd_lf 0 {vdd}

* bias into the pump and ldo input devices
Xbias ibias_pump ibias_ldo vcm vdd_bias 0 azs azh bias
Vsense_pump ibias_pump pump_diode 0
Npump_diode pump_diode pump_diode 0 0 nmos_lvt l=40n nfin=6
Vsense_ldo ibias_ldo ldo_diode 0
Nldo_diode ldo_diode ldo_diode 0 0 nmos_slvt l=40n nfin=4
Cw_pump ibias_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_ldo ibias_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm vcm 0 {0.2f*40*wire_scale} $ 40 um

* hold from a controller inverter, low from 1.0 to 1.6 us for the settling step
Vhold_in hold_in 0 pulse(0 {vdd} 1.0u 25p 25p 0.6u 10u)
Nhold_drv_p hold hold_in vdd_lf vdd_lf pmos_lvt l=20n nfin=4
Nhold_drv_n hold hold_in 0 0 nmos_lvt l=20n nfin=3
Cw_hold hold 0 {0.2f*20*wire_scale} $ 20 um

* auto-zero controls through 1 kOhm with 50 ps edges, one 4 ns reference cycle apart
* Reset is released at 0, so the buffer tracks for 60 cycles of the 160-cycle wait, samples for 100 and holds
* from 640 ns. hold opens at 1.0 us and the buffer tracks again. hold closes at 1.6 us for the short wait after
* a write of N, 24 cycles of track and 24 of sample, and the buffer holds from 1.792 us to the end.
Vazs_drive azs_drive 0 pwl(0 0 240n 0 240.05n {vdd} 644n {vdd} 644.05n 0 1.696u 0 1.69605u {vdd} 1.796u {vdd}
+ 1.79605u 0)
Razs azs_drive azs 1k
Cw_azs azs 0 {0.2f*30*wire_scale} $ 30 um
Vazh_drive azh_drive 0 pwl(0 0 640n 0 640.05n {vdd} 1u {vdd} 1.00005u 0 1.792u 0 1.79205u {vdd})
Razh azh_drive azh 1k
Cw_azh azh 0 {0.2f*30*wire_scale} $ 30 um

* loop filter in integer mode, vctrl with the pump and ldo input as a 20 fF stand-in
Xlf vctrl vcm hold holdb 0 vdd_lf 0 loopfilter
Cvctrl vctrl 0 20f
Cw_vctrl vctrl 0 {0.2f*30*wire_scale} $ 30 um
.ic v(xlf.c1)=0 v(vctrl)=0

* step of -0.1 V on the filter while the switch is open
.param step_width={0.1*(62p+3.2p)*cap_scale/20u}
Istep vctrl 0 pulse(0 20u 1.05u 1n 1n {step_width} 10u)

* load steps of +40 uA and -40 uA drawn from vcm
Iload vcm 0 pwl(0 0 2.2u 0 2.201u 40u 3.2u 40u 3.201u -40u)

* unloaded copy
* A held vcm drifts in simulation, because the configuration's rshunt draws current off the floating fbg.
* This copy runs the same sequence without the load steps, and its drift is taken out of the output resistance.
Vdd_quiet vdd_quiet 0 {vdd}
Xbias_quiet quiet_pump quiet_ldo vcm_quiet vdd_quiet 0 azs azh bias
Nquiet_pump quiet_pump quiet_pump 0 0 nmos_lvt l=40n nfin=6
Nquiet_ldo quiet_ldo quiet_ldo 0 0 nmos_slvt l=40n nfin=4
Cw_quiet_pump quiet_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_quiet_ldo quiet_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm_quiet vcm_quiet 0 {0.2f*40*wire_scale} $ 40 um
Nhold_quiet_p hold_quiet hold_in vdd_lf vdd_lf pmos_lvt l=20n nfin=4
Nhold_quiet_n hold_quiet hold_in 0 0 nmos_lvt l=20n nfin=3
Cw_hold_quiet hold_quiet 0 {0.2f*20*wire_scale} $ 20 um
Xlf_quiet vctrl_quiet vcm_quiet hold_quiet holdb_quiet 0 vdd_lf 0 loopfilter
Cvctrl_quiet vctrl_quiet 0 20f
Cw_vctrl_quiet vctrl_quiet 0 {0.2f*30*wire_scale} $ 30 um
.ic v(xlf_quiet.c1)=0 v(vctrl_quiet)=0
Istep_quiet vctrl_quiet 0 pulse(0 20u 1.05u 1n 1n {step_width} 10u)

* cold start
* A third copy sees the supply ramp from 0 V in 1 us with hold asserted throughout, as in
* reset and the wait that follows it. Reset is released at 1 us and the first band trial is
* counted 168 reference cycles later, at 1.672 us. The buffer tracks through the ramp and for
* 60 cycles after it, samples from 1.24 us and holds from 1.64 us. The gain calibration and the
* division end 778 cycles after reset, at 4.11 us, so the buffer is still holding at the last read.
Vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
Xbias_cold cold_pump cold_ldo vcm_cold vdd_ramp 0 azs_cold azh_cold bias
Vazs_cold_drive azs_cold_drive 0 pwl(0 0 1.24u 0 1.24005u {vdd} 1.644u {vdd} 1.64405u 0)
Razs_cold azs_cold_drive azs_cold 1k
Cw_azs_cold azs_cold 0 {0.2f*30*wire_scale} $ 30 um
Vazh_cold_drive azh_cold_drive 0 pwl(0 0 1.64u 0 1.64005u {vdd})
Razh_cold azh_cold_drive azh_cold 1k
Cw_azh_cold azh_cold 0 {0.2f*30*wire_scale} $ 30 um
Vsense_cold cold_pump cold_diode 0
Ncold_pump cold_diode cold_diode 0 0 nmos_lvt l=40n nfin=6
Cw_cold_pump cold_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_cold_ldo cold_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm_cold vcm_cold 0 {0.2f*40*wire_scale} $ 40 um
Nhold_cold_p hold_cold 0 vdd_ramp vdd_ramp pmos_lvt l=20n nfin=4
Nhold_cold_n hold_cold 0 0 0 nmos_lvt l=20n nfin=3
Cw_hold_cold hold_cold 0 {0.2f*20*wire_scale} $ 20 um
Xlf_cold vctrl_cold vcm_cold hold_cold holdb_cold 0 vdd_ramp 0 loopfilter
* The regulator's vcm filter is far slower than the wait, so its switch must bypass it while hold is high.
* A resistor of the ring's mean current at vcm stands in for the ring.
Xldo_cold vctrl_cold vcm_cold vreg_cold cold_ldo hold_cold vdd_ramp 0 ldo
Rring_cold vreg_cold 0 190
Cw_vreg_cold vreg_cold 0 {0.2f*10*wire_scale} $ 10 um
Cvctrl_cold vctrl_cold 0 20f
Cw_vctrl_cold vctrl_cold 0 {0.2f*30*wire_scale} $ 30 um

.csparam vdd={vdd}
.csparam res_scale={res_scale}
* A 1 ns maximum step moved no figure's voltage by more than 0.1 uV and no time by more than 0.03 ns
* against 100 ps at tt, ss and ff, for an eighth of the CPU time.
* The late reads stay where they are. The vdd/2 reference settles with a time constant of 1 us times
* res_scale and cap_scale, and at ss the cold-start value still moves by 7 uV between 3.5 and 4.1 us.
.tran 100p 4.2u 0 1n

.control
run

* currents and I_LSB*R1
meas tran vcm_v find v(vcm) at=2.1u
meas tran ibias_pump_ua_raw find i(Vsense_pump) at=2.1u
meas tran ibias_ldo_ua_raw find i(Vsense_ldo) at=2.1u
let ibias_pump_ua = ibias_pump_ua_raw*1e6
let ibias_ldo_ua = ibias_ldo_ua_raw*1e6
let ibias_r1_mv = ibias_pump_ua_raw*1.5k*res_scale*1e3
* The pump mirrors ibias_pump at 1:6 a fin, so I_LSB*R1 is 2.5 mV at the design value of 10 uA.
let ilsb_r1_mv = ibias_r1_mv/6
let ir1_ratio = ilsb_r1_mv/2.5

* vcm against the divider node, tracking with hold open and holding
let ref_error = v(vcm) - v(xbias.ref)
meas tran track_error find ref_error at=1.59u
meas tran hold_error find ref_error at=2.1u
let vcm_track_error_mv = track_error*1e3
let vcm_hold_error_mv = hold_error*1e3

* slew and settling into C1
meas tran vcm_final find v(vcm) at=0.95u
let slew_error = abs(v(xlf.c1) - vcm_final)
meas tran slew_t when slew_error=10m cross=LAST from=0 to=0.95u
* The short wait's track phase ends at 1.696 us. The hold that follows moves vcm by the buffer's own offset,
* which is not the settling of C1, so C1 is judged against vcm at the end of the track phase.
meas tran vcm_settled find v(vcm) at=1.69u
let settle_error = abs(v(xlf.c1) - vcm_settled)
meas tran settle_t when settle_error=1m cross=LAST from=1.6u to=1.69u
let vcm_slew_ns = slew_t*1e9
let vcm_settle_ns = (settle_t - 1.6u)*1e9

* output resistance in hold, less the unloaded copy's drift over the same microsecond
meas tran vcm_plus find v(vcm) at=3.15u
meas tran vcm_minus find v(vcm) at=4.15u
meas tran quiet_plus find v(vcm_quiet) at=3.15u
meas tran quiet_minus find v(vcm_quiet) at=4.15u
let vcm_drift_uv_per_us = (quiet_minus - quiet_plus)*1e6
let vcm_rout_ohm = ((vcm_minus - vcm_plus) - (quiet_minus - quiet_plus))/80u

meas tran idd_avg avg i(Vdd_bias) from=1.9u to=2.1u
let power_uw = -idd_avg*vdd*1e6

* cold start, judged on vctrl and on vcm
meas tran cold_final find v(vctrl_cold) at=4.1u
meas tran cold_vcm_trial find v(vcm_cold) at=1.672u
meas tran cold_vctrl_trial find v(vctrl_cold) at=1.672u
let cold_error = abs(v(vctrl_cold) - cold_final)
meas tran cold_t when cold_error=5m cross=LAST from=0 to=4.1u
let vcm_error_first_trial_mv = max(abs(cold_vcm_trial - cold_final), abs(cold_vctrl_trial - cold_final))*1e3
let vcm_cold_settle_ns = cold_t*1e9
let vcm_cold_offset_mv = (cold_final - vcm_v)*1e3
meas tran cold_pump_trial find i(Vsense_cold) at=1.672u
let ibias_pump_cold_ua = cold_pump_trial*1e6
meas tran cold_vreg_trial find v(vreg_cold) at=1.672u
meas tran cold_vreg_final find v(vreg_cold) at=4.1u
let vreg_error_first_trial_mv = abs(cold_vreg_trial - cold_vreg_final)*1e3
let vreg_shift_settled_mv = (cold_vreg_final - cold_final)*1e3

* At vctrl = vcm the regulator sits 75 to 95 mV above vcm. A regulator that has not come up by the end of the
* run would make the error at the first trial look small, so it stops the run.
if vreg_shift_settled_mv < 50 or vreg_shift_settled_mv > 120
  echo error: the cold-start regulator is not regulating at 4.1 us
  quit 1
end

print ibias_pump_ua ibias_ldo_ua ibias_r1_mv ir1_ratio vcm_v vcm_slew_ns vcm_settle_ns vcm_rout_ohm power_uw
print vcm_error_first_trial_mv vcm_cold_settle_ns vcm_cold_offset_mv ibias_pump_cold_ua vreg_error_first_trial_mv
print vreg_shift_settled_mv vcm_track_error_mv vcm_hold_error_mv vcm_drift_uv_per_us
.endc
.end
