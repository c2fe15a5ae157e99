* noscal7 PMOS regulator for the ring supply
.subckt ldo vctrl vcm vreg ibias hold vdd vss

* vreg = vcm + 85 mV + G*(vctrl - vcm). G is 0.78 to 0.85 over the corners, set mostly by the 10:3 tail ratio
* of the two input pairs.
* The level shift is the threshold step from slvt to lvt in the vctrl pair (61 mV) and from slvt to rvt in
* the vcm pair (129 mV). Both hold within 1 mV at tt, ss and ff and over the tail current, so no feedback
* divider is needed. Unequal fin counts would add a shift that follows the bias current and its noise.

* bias
* The RC keeps the bias block's current noise out of the tails, which would otherwise move the level shift.
* Only the bias current charges Ctail after a cold start, so Ctail stays small and Rtail sets the 10 us time
* constant (its own noise at 1 MHz falls as 1/sqrt(R)). A switch bypasses Rtail while hold is high, so the
* tails are settled at the first band trial.
Nbias ibias ibias vss vss nmos_slvt l=40n nfin=4 $ 2.5 uA a fin
Rtail ibias tail_bias {1meg*res_scale}
Ctail tail_bias vss {10p*cap_scale}
Ntail_bypass ibias hold tail_bias vss nmos_lvt l=20n nfin=4 $ the node sits near 0.25 V, so an nmos alone passes it
Ntail_ctrl tail_ctrl tail_bias vss vss nmos_slvt l=40n nfin=512 $ 1.28 mA
Ntail_cm tail_cm tail_bias vss vss nmos_slvt l=40n nfin=156 $ 390 uA

* vcm input filter
* vcm carries tens of nV/rtHz from the bias block, and a quarter of it would reach vreg. The 2 us filter
* would still be settling at the first band trial after a cold start, so the switch bypasses it while hold
* is high and it is settled at the release.
Rvcm vcm vcm_filtered {20k*res_scale}
Cvcm vcm_filtered vss {100p*cap_scale}
Nhold_p holdb hold vdd vdd pmos_lvt l=20n nfin=2
Nhold_n holdb hold vss vss nmos_lvt l=20n nfin=2
Nbypass_n vcm hold vcm_filtered vss nmos_lvt l=20n nfin=12 $ settles the 100 pF well within the wait after reset
Nbypass_p vcm holdb vcm_filtered vdd pmos_lvt l=20n nfin=12

* vctrl pair
Nin_ctrl gate vctrl tail_ctrl vss nmos_slvt l=40n nfin=1280 $ weak inversion for gm/Id and tail headroom
Nfb_ctrl d1 sense tail_ctrl vss nmos_lvt l=40n nfin=1280

* vcm pair
Nin_cm gate vcm_filtered tail_cm vss nmos_slvt l=40n nfin=392
Nfb_cm d1 sense tail_cm vss nmos_rvt l=40n nfin=392

* load mirror
Nload_d d1 d1 vdd vdd pmos_slvt l=40n nfin=208 $ strong inversion, low gm for noise
Nload_o gate d1 vdd vdd pmos_slvt l=40n nfin=208

* Rgain lowers the amplifier gain so the gate pole stays well above the loop crossover.
Rgain gate d1 {1.5k*res_scale} $ the first cut's gain, 3 kOhm at half the current

* pass device
Npass vreg gate vdd vdd pmos_slvt l=20n nfin=800 $ 5 mA with 0.1 V dropout and the gate at 0.3 V

* Separate sense line from vreg to the feedback gates. The ldo testbench opens it to measure the loop gain.
Rsense vreg sense {1*res_scale}

* output decoupling, sets the dominant pole
Cdec vreg vss {60p*cap_scale}

* wires
Cw_tail_ctrl tail_ctrl vss {0.15f*wire_scale}
Cw_tail_cm tail_cm vss {0.15f*wire_scale}
Cw_tail_bias tail_bias vss {0.15f*wire_scale}
Cw_vcm_filtered vcm_filtered vss {0.15f*wire_scale}
Cw_holdb holdb vss {0.15f*wire_scale}
Cw_d1 d1 vss {0.15f*wire_scale}
Cw_sense sense vss {0.2f*10*wire_scale} $ 10 um
Cw_gate gate vss {0.2f*10*wire_scale} $ 10 um to the pass device
.ends ldo
