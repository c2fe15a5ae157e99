* noscal7 ring output buffer
.subckt buffer n1 ck_out ck_div vdd vss

* ac coupling and self-biased slicer
* Rf carries no average current, so the slicer settles where avg(ac) equals avg(s1) and cuts
* the ring waveform near its mean at every vreg. Its trip point must stay close to vdd/2,
* because 10 mV of offset there moves the duty cycle by about 0.7 %.
Cc n1 ac {3f*cap_scale} $ the ring node sees under 1 fF in large signal
Rf s1 ac {500k*res_scale} $ settles in about 1 ns with 40 mV of ripple on ac
Nn1 s1 ac vss vss nmos_slvt l=20n nfin=3 $ 3:4 holds the trip point within 5 mV of vdd/2
Np1 s1 ac vdd vdd pmos_slvt l=20n nfin=4

* phase splitter
Nn2 s2 s1 vss vss nmos_slvt l=20n nfin=2 $ light load on s1
Np2 s2 s1 vdd vdd pmos_slvt l=20n nfin=3
Nn3 p s2 vss vss nmos_slvt l=20n nfin=2 $ drives the merger and ck_div
Np3 p s2 vdd vdd pmos_slvt l=20n nfin=3
Nn4 n s1 vss vss nmos_slvt l=20n nfin=1 $ single stage, kept small to land with the p edge
Np4 n s1 vdd vdd pmos_slvt l=20n nfin=2

* edge merger
* The merger drives n from p in one direction only. A cross-coupled pair here made the
* operating point fail to converge in some mismatch samples.
Nn5 n p vss vss nmos_slvt l=20n nfin=1 $ near Nn4 in strength, so n takes the mean of both edges
Np5 n p vdd vdd pmos_slvt l=20n nfin=1

* output drivers
Nn6 d n vss vss nmos_slvt l=20n nfin=7 $ fanout of four into the final stage
Np6 d n vdd vdd pmos_slvt l=20n nfin=8
Nn7 ck_out d vss vss nmos_slvt l=20n nfin=28 $ 50 fF ADC clock load, 22 ps edges
Np7 ck_out d vdd vdd pmos_slvt l=20n nfin=30 $ balances rise and fall at tt
Nn8 ck_div p vss vss nmos_slvt l=20n nfin=3 $ divider clock and 15 um of wire
Np8 ck_div p vdd vdd pmos_slvt l=20n nfin=4

* wires
Cw_ac ac vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_p p vss {0.15f*wire_scale}
Cw_n n vss {0.15f*wire_scale}
Cw_d d vss {0.15f*wire_scale}
.ends buffer
