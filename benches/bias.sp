* noscal7 bias testbench
.include ../spice/bias.sp
.include ../spice/loopfilter.sp
.include ../spice/ldo.sp

* supplies
Vdd_bias vdd_bias 0 {vdd}
Vdd_lf vdd_lf 0 {vdd}

* bias into the pump and ldo input devices
Xbias ibias_pump ibias_ldo vcm vdd_bias 0 0 0 bias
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

* loop filter, vctrl with the pump and ldo input as a 20 fF stand-in
Xlf vctrl vcm hold holdb vdd_lf 0 loopfilter
Cvctrl vctrl 0 20f
Cw_vctrl vctrl 0 {0.2f*30*wire_scale} $ 30 um
.ic v(xlf.c1)=0 v(vctrl)=0

* step of -0.1 V on the filter while the switch is open
.param step_width={0.1*(62p+3.2p)*cap_scale/20u}
Istep vctrl 0 pulse(0 20u 1.05u 1n 1n {step_width} 10u)

* load steps of +40 uA and -40 uA drawn from vcm
Iload vcm 0 pwl(0 0 2.2u 0 2.201u 40u 3.2u 40u 3.201u -40u)

* cold start
* A second copy sees the supply ramp from 0 V in 1 us with hold asserted throughout, as in
* reset and the wait that follows it. Reset is released at 1 us and the first band trial is
* counted 168 reference cycles later, at 1.672 us.
Vdd_ramp vdd_ramp 0 pwl(0 0 1u {vdd})
Xbias_cold cold_pump cold_ldo vcm_cold vdd_ramp 0 0 0 bias
Vsense_cold cold_pump cold_diode 0
Ncold_pump cold_diode cold_diode 0 0 nmos_lvt l=40n nfin=6
Cw_cold_pump cold_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_cold_ldo cold_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm_cold vcm_cold 0 {0.2f*40*wire_scale} $ 40 um
Nhold_cold_p hold_cold 0 vdd_ramp vdd_ramp pmos_lvt l=20n nfin=4
Nhold_cold_n hold_cold 0 0 0 nmos_lvt l=20n nfin=3
Cw_hold_cold hold_cold 0 {0.2f*20*wire_scale} $ 20 um
Xlf_cold vctrl_cold vcm_cold hold_cold holdb_cold vdd_ramp 0 loopfilter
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

* slew and settling into C1
meas tran vcm_final find v(vcm) at=0.95u
let slew_error = abs(v(xlf.c1) - vcm_final)
meas tran slew_t when slew_error=10m cross=LAST from=0 to=0.95u
meas tran vcm_settled find v(vcm) at=2.15u
let settle_error = abs(v(xlf.c1) - vcm_settled)
meas tran settle_t when settle_error=1m cross=LAST from=1.6u to=2.15u
let vcm_slew_ns = slew_t*1e9
let vcm_settle_ns = (settle_t - 1.6u)*1e9

* output resistance and power
meas tran vcm_plus find v(vcm) at=3.15u
meas tran vcm_minus find v(vcm) at=4.15u
meas tran idd_avg avg i(Vdd_bias) from=1.9u to=2.1u
let vcm_rout_ohm = (vcm_minus - vcm_plus)/80u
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
print vreg_shift_settled_mv
.endc
.end
