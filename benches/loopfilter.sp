* noscal7 loop filter testbench
.include ../spice/loopfilter.sp
.include ../spice/bias.sp

* supplies
Vdd_lf vdd_lf 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* vcm from the bias block, its current outputs into diode loads
Xbias ibias_pump ibias_ldo vcm vdd_bias 0 0 0 bias
Npump_diode ibias_pump ibias_pump 0 0 nmos_lvt l=20n nfin=3
Nldo_diode ibias_ldo ibias_ldo 0 0 nmos_lvt l=20n nfin=3
Cw_vcm vcm 0 {0.2f*40*wire_scale} $ 40 um

* hold from a controller inverter, falls at 0.7 us
Vhold_in hold_in 0 pulse(0 {vdd} 0.7u 25p 25p 10u 20u)
Nhold_drv_p hold hold_in vdd_lf vdd_lf pmos_lvt l=20n nfin=4
Nhold_drv_n hold hold_in 0 0 nmos_lvt l=20n nfin=3
Cw_hold hold 0 {0.2f*20*wire_scale} $ 20 um

* filter, vctrl with the pump output and ldo input as a 20 fF stand-in
Xlf vctrl vcm hold holdb vdd_lf 0 loopfilter
Cvctrl vctrl 0 20f
Cw_vctrl vctrl 0 {0.2f*30*wire_scale} $ 30 um

* test currents into vctrl
* +/-10 uA for the switch resistance, then +0.2 V and -0.4 V moves of the filter with the switch open
.param tmove={0.2*(62p+3.2p)*cap_scale/40u}
Iprobe 0 vctrl pwl(0 0 0.1u 0 0.101u 10u 0.3u 10u 0.301u -10u 0.5u -10u 0.501u 0)
Iup 0 vctrl pulse(0 40u 0.8u 1n 1n {tmove} 20u)
Idown vctrl 0 pulse(0 40u 2.4u 1n 1n {2*tmove} 20u)

.tran 100p 4.4u

.control
run
let vsw = v(xlf.c1) - v(vcm)
meas tran vsw_plus find vsw at=0.29u
meas tran vsw_minus find vsw at=0.49u
meas tran c1_before find v(xlf.c1) at=0.69u
meas tran c1_after find v(xlf.c1) at=0.75u
meas tran high_start find v(xlf.c1) at=1.3u
meas tran high_end find v(xlf.c1) at=2.3u
meas tran low_start find v(xlf.c1) at=3.3u
meas tran low_end find v(xlf.c1) at=4.3u
meas tran vcm_level find v(vcm) at=4.3u
let switch_ron_ohm = (vsw_plus - vsw_minus)/20u
let c1_step_uv = (c1_after - c1_before)*1e6
let c1_high_mv = (high_start - vcm_level)*1e3
let c1_droop_high_uv = (high_start - high_end)*1e6
let c1_low_mv = (low_start - vcm_level)*1e3
let c1_droop_low_uv = (low_end - low_start)*1e6
print switch_ron_ohm c1_step_uv c1_high_mv c1_droop_high_uv c1_low_mv c1_droop_low_uv
.endc
.end
