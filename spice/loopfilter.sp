* noscal7 loop filter with hold switch to vcm and a second R1 segment for fractional mode
.subckt loopfilter vctrl vcm hold holdb frac_mode vdd vss

* filter
R1a vctrl r1m {1.5k*res_scale}
R1b r1m c1 {1.5k*res_scale}
C1 c1 vss {62p*cap_scale}
C2 vctrl vss {3.2p*cap_scale}
Cw_c1 c1 vss {0.2f*40*wire_scale} $ 40 um across C1

* holdb driver
Nhold_p holdb hold vdd vdd pmos_lvt l=20n nfin=6 $ drives the 480-fin switch gate with 80 ps edges
Nhold_n holdb hold vss vss nmos_lvt l=20n nfin=4
Cw_holdb holdb vss {0.2f*12*wire_scale} $ 12 um

* hold switch
* lvt rather than slvt because it leaks a quarter as much for the same on-resistance.
Nsw_n c1 hold vcm vss nmos_lvt l=20n nfin=16 m=30 $ 480 fins a side for 24 ohm at mid-rail in ss
Nsw_p c1 holdb vcm vdd pmos_lvt l=20n nfin=16 m=30

* segment switch gate driver
Nseg_inv_p frac_modeb frac_mode vdd vdd pmos_lvt l=20n nfin=2 $ 14 fF of gate, and frac_mode moves only in hold
Nseg_inv_n frac_modeb frac_mode vss vss nmos_lvt l=20n nfin=2
Cw_frac_modeb frac_modeb vss {0.2f*10*wire_scale} $ 10 um

* segment switch, shorts R1b in integer mode
* Both ends sit at the C1 voltage, so the off channel carries no leakage to a rail, and slvt leaks no more than lvt
* here while it needs a third fewer fins. The PMOS is the weaker per fin, so it gets more fins, and the two ends of
* vcm +- 0.1 V come out equal.
Nseg_n r1m frac_modeb c1 vss nmos_slvt l=20n nfin=16 m=15 $ 240 fins, at most 26.5 ohm at ss with the PMOS, 2% of R1
Nseg_p r1m frac_mode c1 vdd pmos_slvt l=20n nfin=16 m=26 $ 416 fins, the fewest in all for 27 ohm in steps of 16
.ends
