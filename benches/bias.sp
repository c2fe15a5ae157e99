* noscal7 bias testbench
.include ../spice/bias.sp
.include ../spice/loopfilter.sp

* supplies
Vdd_bias vdd_bias 0 {vdd}
Vdd_lf vdd_lf 0 {vdd}

* bias into diode loads
Xbias ibias_pump ibias_ldo vcm vdd_bias 0 bias
Vsense_pump ibias_pump pump_diode 0
Npump_diode pump_diode pump_diode 0 0 nmos_lvt l=20n nfin=3
Vsense_ldo ibias_ldo ldo_diode 0
Nldo_diode ldo_diode ldo_diode 0 0 nmos_lvt l=20n nfin=3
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

.csparam vdd={vdd}
.csparam res_scale={res_scale}
.tran 100p 4.2u

.control
run
meas tran vcm_v find v(vcm) at=2.1u
meas tran ibias_pump_ua_raw find i(Vsense_pump) at=2.1u
meas tran ibias_ldo_ua_raw find i(Vsense_ldo) at=2.1u
meas tran vcm_final find v(vcm) at=0.95u
let slew_error = abs(v(xlf.c1) - vcm_final)
meas tran slew_t when slew_error=10m cross=LAST from=0 to=0.95u
meas tran vcm_settled find v(vcm) at=2.15u
let settle_error = abs(v(xlf.c1) - vcm_settled)
meas tran settle_t when settle_error=1m cross=LAST from=1.6u to=2.15u
meas tran vcm_plus find v(vcm) at=3.15u
meas tran vcm_minus find v(vcm) at=4.15u
meas tran idd_avg avg i(Vdd_bias) from=1.9u to=2.1u
let ibias_pump_ua = ibias_pump_ua_raw*1e6
let ibias_ldo_ua = ibias_ldo_ua_raw*1e6
let vcm_slew_ns = slew_t*1e9
let vcm_settle_ns = (settle_t - 1.6u)*1e9
let vcm_rout_ohm = (vcm_minus - vcm_plus)/80u
let power_uw = -idd_avg*vdd*1e6
let ibias_r1_mv = ibias_pump_ua_raw*1.5k*res_scale*1e3
print ibias_pump_ua ibias_ldo_ua ibias_r1_mv vcm_v vcm_slew_ns vcm_settle_ns vcm_rout_ohm power_uw
.endc
.end
