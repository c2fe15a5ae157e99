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

* filter in integer mode, vctrl with the pump output and ldo input as a 20 fF stand-in
Xlf vctrl vcm hold holdb 0 vdd_lf 0 loopfilter
Cvctrl vctrl 0 20f
Cw_vctrl vctrl 0 {0.2f*30*wire_scale} $ 30 um

* test currents into vctrl
* +/-10 uA for the hold switch's resistance, then +0.2 V and -0.4 V moves of the filter with it open
.param tmove={0.2*(62p+3.2p)*cap_scale/40u}
Iprobe 0 vctrl pwl(0 0 0.1u 0 0.101u 10u 0.3u 10u 0.301u -10u 0.5u -10u 0.501u 0)
Iup 0 vctrl pulse(0 40u 0.8u 1n 1n {tmove} 20u)
Idown vctrl 0 pulse(0 40u 2.4u 1n 1n {2*tmove} 20u)

* a filter with hold open, C1 and the hold switch's vcm side held at the sweeps' level, vctrl fed by a probe
Vmode mode_drive 0 0
Rmode mode_drive mode 1k
Vlevel level 0 0.35
Xmodes vctrl_modes level 0 holdb_modes mode vdd_lf 0 loopfilter
Vc1_modes xmodes.c1 level 0
Imodes 0 vctrl_modes 0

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
meas tran supply find v(vdd_lf) at=4.3u
let switch_ron_ohm = (vsw_plus - vsw_minus)/20u
let c1_step_uv = (c1_after - c1_before)*1e6
let c1_high_mv = (high_start - vcm_level)*1e3
let c1_droop_high_uv = (high_start - high_end)*1e6
let c1_low_mv = (low_start - vcm_level)*1e3
let c1_droop_low_uv = (low_end - low_start)*1e6
print switch_ron_ohm c1_step_uv c1_high_mv c1_droop_high_uv c1_low_mv c1_droop_low_uv

* R1 over vcm +- 0.1 V, from probes of +10 uA and -10 uA
let range_low = vcm_level - 0.1
let range_high = vcm_level + 0.11
set range_low = "$&range_low"
set range_high = "$&range_high"
set supply = "$&supply"
alter imodes dc=10u
dc vlevel $range_low $range_high 0.05
let rising = v(vctrl_modes)
let rising_middle = v(xmodes.r1m)
alter imodes dc=-10u
dc vlevel $range_low $range_high 0.05
let r1_int = (dc1.rising - v(vctrl_modes))/20u
let segment_switch = (dc1.rising_middle - v(xmodes.r1m))/20u
alter vmode dc=$supply
alter imodes dc=10u
dc vlevel $range_low $range_high 0.05
let rising = v(vctrl_modes)
alter imodes dc=-10u
dc vlevel $range_low $range_high 0.05
let r1_frac = (dc3.rising - v(vctrl_modes))/20u
let r1_int_ohm = dc2.r1_int[2]
let r1_frac_ohm = r1_frac[2]
let segment_switch_ohm = vecmax(dc2.segment_switch)
let segment_switch_low_ohm = dc2.segment_switch[0]
let segment_switch_high_ohm = dc2.segment_switch[4]
print r1_int_ohm r1_frac_ohm segment_switch_ohm segment_switch_low_ohm segment_switch_high_ohm

* leakage into the filter at the ends of the range, positive into the filter
* The open hold switch sees no drain-source voltage, so what is read is the segment switch's leakage and that of
* the hold switch through its gates and body. The configuration's 1 GOhm shunt on every node would carry about
* 0.35 nA a node, more than that, so these sweeps run without it.
option rshunt=1e15
alter imodes dc=0
dc vlevel $range_low $range_high 0.05
let leak_frac = i(vc1_modes)*1e12
alter vmode dc=0
dc vlevel $range_low $range_high 0.05
let leak_frac_low_pa = dc5.leak_frac[0]
let leak_frac_high_pa = dc5.leak_frac[4]
let leak_int_low_pa = i(vc1_modes)[0]*1e12
let leak_int_high_pa = i(vc1_modes)[4]*1e12
print leak_int_low_pa leak_int_high_pa leak_frac_low_pa leak_frac_high_pa
.endc
.end
