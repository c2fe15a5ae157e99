* noscal7 constant-gm bias and vcm buffer
.subckt bias ibias_pump ibias_ldo vcm vdd vss azs azh

* beta multiplier core
* The ratio is 32 because the four core devices carry 10 mV of offset each, whatever their size, and at
* a ratio of 2 the offsets could cancel the whole gate-source difference and leave no nonzero operating point.
Nmir_a ng pg vdd vdd pmos_slvt l=100n nfin=4 $ 100n so a mirror offset moves the current less
Nmir_b pg pg vdd vdd pmos_slvt l=100n nfin=4 $ matches the output mirrors
Nref_a ng ng vss vss nmos_lvt l=100n nfin=1
Nref_b pg ng sr vss nmos_lvt l=100n nfin=32 $ ratio 32, about 90 mV of gate-source difference in weak inversion
Rgm sr vss {23.3k*res_scale} $ sets 10 uA at tt

* start-up
* Nstart_sense copies Nref_a, so the kick lets go when the core carries more than the current of
* Rstart (0.7 uA at tt) and not at the first few nA.
Rstart vdd st {1meg*res_scale}
Nstart_sense st ng vss vss nmos_lvt l=100n nfin=1 $ same as Nref_a
Nstart_kick pg st vss vss nmos_rvt l=20n nfin=1 $ rvt for low leakage into pg when off

* ldo current
Nout_ldo ibias_ldo pg vdd vdd pmos_slvt l=100n nfin=4 $ 10 uA

* vdd/2 reference
Rref_top vdd ref {1meg*res_scale}
Rref_bot ref vss {1meg*res_scale}
* Equal capacitors on both sides make the divider follow vdd/2 through a supply ramp with no
* RC lag, which the band search needs 168 cycles after reset. They also filter the resistors'
* noise above 160 kHz.
Cref_top vdd ref {5p*cap_scale} $ 5p a side keeps the sampling kick to a sixth of the offset
Cref_bot ref vss {5p*cap_scale}

* pump current
* The pump gets vdd/2 across Rvr instead of the constant-gm current. Rvr tracks R1, so I*R1
* and with it the loop gain follow vdd alone and not temperature or process.
Nvr_src fb pv vdd vdd pmos_slvt l=100n nfin=4 $ 100n for matching with the pump diode's lower drain voltage
Nout_pump ibias_pump pv vdd vdd pmos_slvt l=100n nfin=4 $ 10 uA
Rvr fb vss {35.5k*res_scale} $ 10 uA at tt
Cvr pv vdd {1p*cap_scale} $ dominant pole of the current loop

* current loop amplifier
Nvr_tail vtail tb vss vss nmos_lvt l=40n nfin=2 $ 4.5 uA
Nvr_in_fb vd fb vtail vss nmos_slvt l=100n nfin=4
Nvr_in_ref pv ref vtail vss nmos_slvt l=100n nfin=4
Nvr_load_d vd vd vdd vdd pmos_slvt l=100n nfin=1
Nvr_load_o pv vd vdd vdd pmos_slvt l=100n nfin=1

* vcm error amplifier
Ntail_ref tb pg vdd vdd pmos_slvt l=100n nfin=1 $ 2.5 uA
Ntail_diode tb tb vss vss nmos_lvt l=40n nfin=1 $ weak inversion lets the tail saturate at 0.1 V
Ntail tail tb vss vss nmos_lvt l=40n nfin=4 $ 9 uA tail
Nin_fb od fbg tail vss nmos_slvt l=100n nfin=8 $ slvt in weak inversion leaves the tail 0.12 V
Nin_ref g ref tail vss nmos_slvt l=100n nfin=8
Nload_d od od vdd vdd pmos_slvt l=100n nfin=4 $ long load for gain, about 35 with the pair
Nload_g g od vdd vdd pmos_slvt l=100n nfin=4

* lag network
* The series R-C lowers the amplifier gain above a few MHz, so the loop stays stable with
* or without C1 on vcm while the full DC gain sets the 20 ohm output resistance.
Rlag g z {80k*res_scale}
Clag z vss {0.1p*cap_scale}

* offset auto-zero
* Track ties fbg to vcm and both plates of Caz to vcm. Sample moves the bottom plate to ref, so Caz stores
* vcm - ref, the buffer's offset. Hold floats fbg on Caz with the bottom plate back on vcm, so vcm settles at ref.
* azh must rise before azs falls. With both high the loop is open but fbg keeps its level, while with both low
* in the middle of a hold Caz would be shorted.
* The sample draws Caz times the offset from the divider, which moves ref by about a sixth of the offset and
* recovers over its 5 us time constant. The held vcm follows ref, so it carries that kick through the band search.
Nazh_p azhb azh vdd vdd pmos_lvt l=20n nfin=1
Nazh_n azhb azh vss vss nmos_lvt l=20n nfin=1
Nazs_p azsb azs vdd vdd pmos_lvt l=20n nfin=1
Nazs_n azsb azs vss vss nmos_lvt l=20n nfin=1
Nfb_n fbg azhb vcm vss nmos_lvt l=20n nfin=1 $ one lvt fin for little charge and leakage onto the held fbg
Nfb_p fbg azh vcm vdd pmos_lvt l=20n nfin=1
Nsamp_n azb azs ref vss nmos_lvt l=20n nfin=1 $ 7 to 11 kOhm at mid-rail, so Caz settles within a 24-cycle sample
Nsamp_p azb azsb ref vdd pmos_lvt l=20n nfin=1
Ntrack_n azb azsb vcm vss nmos_lvt l=20n nfin=1
Ntrack_p azb azs vcm vdd pmos_lvt l=20n nfin=1
Caz fbg azb {2p*cap_scale} $ 2p so leakage off fbg moves vcm little over a calibration

* class-AB output
* The inverter is biased at its own trip point by the loop. rvt keeps it near weak inversion,
* which gives the most gm per uA and an idle current of 80 to 100 uA across corners.
Nout_p vcm g vdd vdd pmos_rvt l=20n nfin=53 $ 2.6 mS with the nmos at ss
Nout_n vcm g vss vss nmos_rvt l=20n nfin=47
Cvcm vcm vss {15p*cap_scale} $ keeps 50 deg phase margin with the switch open

* wiring
Cw_pg pg vss {0.2f*10*wire_scale} $ 10 um
Cw_ng ng vss {0.15f*wire_scale}
Cw_sr sr vss {0.15f*wire_scale}
Cw_st st vss {0.15f*wire_scale}
Cw_ref ref vss {0.15f*wire_scale}
Cw_tb tb vss {0.15f*wire_scale}
Cw_tail tail vss {0.15f*wire_scale}
Cw_od od vss {0.15f*wire_scale}
Cw_g g vss {0.2f*6*wire_scale} $ 6 um
Cw_z z vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_pv pv vss {0.2f*10*wire_scale} $ 10 um
Cw_vtail vtail vss {0.15f*wire_scale}
Cw_vd vd vss {0.15f*wire_scale}
Cw_fbg fbg vss {0.15f*wire_scale}
Cw_azb azb vss {0.15f*wire_scale}
Cw_azhb azhb vss {0.2f*5*wire_scale} $ 5 um, inverter to the switches at Caz
Cw_azsb azsb vss {0.2f*5*wire_scale} $ 5 um
.ends
