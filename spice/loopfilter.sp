* noscal7 loop filter with hold switch to vcm
.subckt loopfilter vctrl vcm hold holdb vdd vss

* filter
R1 vctrl c1 {1.5k*res_scale}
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
.ends
