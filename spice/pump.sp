* noscal7 charge pump with 6-bit current DAC
.subckt pump up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias vdd vss

* bias input
Nbias ibias ibias vss vss nmos_lvt l=40n nfin=6 $ 10 uA over 6 fins gives the 1.67 uA LSB per fin

* dn sinks, one fin per LSB
* l=40n because longer devices gain no output resistance in this model
Nsink0 nd0 ibias vss vss nmos_lvt l=40n nfin=1
Nsink1 nd1 ibias vss vss nmos_lvt l=40n nfin=2
Nsink2 nd2 ibias vss vss nmos_lvt l=40n nfin=4
Nsink3 nd3 ibias vss vss nmos_lvt l=40n nfin=8
Nsink4 nd4 ibias vss vss nmos_lvt l=40n nfin=16
Nsink5 nd5 ibias vss vss nmos_lvt l=40n nfin=32

* dn code switches
* lvt rather than slvt because 63 off fins of slvt leak about a third of an LSB at 125 C
Nen0 ncom code0 nd0 vss nmos_lvt l=20n nfin=1 $ same fins as the weight, about 12 mV drop
Nen1 ncom code1 nd1 vss nmos_lvt l=20n nfin=2
Nen2 ncom code2 nd2 vss nmos_lvt l=20n nfin=4
Nen3 ncom code3 nd3 vss nmos_lvt l=20n nfin=8
Nen4 ncom code4 nd4 vss nmos_lvt l=20n nfin=16
Nen5 ncom code5 nd5 vss nmos_lvt l=20n nfin=32

* up sources, one fin per LSB
Nsrc0 pcom pg0 vdd vdd pmos_lvt l=40n nfin=1
Nsrc1 pcom pg1 vdd vdd pmos_lvt l=40n nfin=2
Nsrc2 pcom pg2 vdd vdd pmos_lvt l=40n nfin=4
Nsrc3 pcom pg3 vdd vdd pmos_lvt l=40n nfin=8
Nsrc4 pcom pg4 vdd vdd pmos_lvt l=40n nfin=16
Nsrc5 pcom pg5 vdd vdd pmos_lvt l=40n nfin=32

* up code switches
* The gate of each source goes to pbias or to vdd. This needs no inverted code bit and
* keeps a series switch out of the 0.25 V of headroom at the top of the range.
Npass0 pg0 code0 pbias vss nmos_slvt l=20n nfin=1 $ carries no dc current
Npass1 pg1 code1 pbias vss nmos_slvt l=20n nfin=1
Npass2 pg2 code2 pbias vss nmos_slvt l=20n nfin=1
Npass3 pg3 code3 pbias vss nmos_slvt l=20n nfin=1
Npass4 pg4 code4 pbias vss nmos_slvt l=20n nfin=1
Npass5 pg5 code5 pbias vss nmos_slvt l=20n nfin=1
Noff0 pg0 code0 vdd vdd pmos_slvt l=20n nfin=1
Noff1 pg1 code1 vdd vdd pmos_slvt l=20n nfin=1
Noff2 pg2 code2 vdd vdd pmos_slvt l=20n nfin=1
Noff3 pg3 code3 vdd vdd pmos_slvt l=20n nfin=1
Noff4 pg4 code4 vdd vdd pmos_slvt l=20n nfin=1
Noff5 pg5 code5 vdd vdd pmos_slvt l=20n nfin=1

* steering
* The switches see little gate drive at the far end of the range, where they act as cascodes.
* At code 63 with R at 0.8 (about 120 uA) 24 UP fins left pcom 150 mV under vdd at vctrl 0.45 V, and the
* sources fell 6% short of DN. Both pairs are twice that width to give the sources their drain voltage back.
Nup vctrl upb pcom vdd pmos_slvt l=20n nfin=48 $ code 63 at vctrl 0.45 V, ss and 125 C
Nupx dummy up pcom vdd pmos_slvt l=20n nfin=48
Ndn vctrl dn ncom vss nmos_slvt l=20n nfin=24 $ code 63 at vctrl 0.25 V
Ndnx dummy dnb ncom vss nmos_slvt l=20n nfin=24

* replica leg
* The switch replicas match the current density of the steering switches at code 27.
Nrepp rp pbias vdd vdd pmos_lvt l=40n nfin=4 $ 6.7 uA
Nrepsp rmid vss rp vdd pmos_slvt l=20n nfin=6 $ 6.7 uA, the density of Nup at code 27
Nrepsn rmid vdd rn vss nmos_slvt l=20n nfin=4 $ likewise for Ndn
Nrepn rn ibias vss vss nmos_lvt l=40n nfin=4
Crep rmid vss {100f*cap_scale} $ dominant pole of the pbias loop

* pbias servo
* We hold rmid at vctrl by trimming the diode current that sets pbias, so every up source
* delivers the dn current at the actual vctrl. Diode loads keep pbias a low-impedance node.
Ntail1 t1 ibias vss vss nmos_lvt l=40n nfin=2 $ 3.3 uA
Nin1a a1 rmid t1 vss nmos_slvt l=20n nfin=4 $ weak inversion for headroom at vctrl 0.25 V
Nin1b pbias vctrl t1 vss nmos_slvt l=20n nfin=4
Nadio a1 a1 vdd vdd pmos_lvt l=40n nfin=1 $ balances the drain voltages of the pair
Npdio pbias pbias vdd vdd pmos_lvt l=40n nfin=1 $ same density as the up sources

* dummy buffer
* The tail covers the full code-27 current, so the idle side stays within about 60 mV of
* vctrl when the pump is forced one way during calibration.
Ntail2 t2 ibias vss vss nmos_lvt l=40n nfin=42 $ 70 uA
Nin2a m2 vctrl t2 vss nmos_slvt l=20n nfin=48 $ wide pair for tail headroom at vctrl 0.25 V
Nin2b dummy dummy t2 vss nmos_slvt l=20n nfin=48
Nld2a m2 m2 vdd vdd pmos_lvt l=40n nfin=16
Nld2b dummy m2 vdd vdd pmos_lvt l=40n nfin=16

* wires
Cw_ncom ncom vss {0.2f*4*wire_scale} $ 4 um
Cw_pcom pcom vss {0.2f*4*wire_scale} $ 4 um
Cw_dummy dummy vss {0.2f*3*wire_scale} $ 3 um
Cw_pbias pbias vss {0.2f*5*wire_scale} $ 5 um
Cw_ibias ibias vss {0.2f*5*wire_scale} $ 5 um
Cw_rmid rmid vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_t1 t1 vss {0.15f*wire_scale}
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_m2 m2 vss {0.15f*wire_scale}
Cw_nd0 nd0 vss {0.15f*wire_scale}
Cw_nd1 nd1 vss {0.15f*wire_scale}
Cw_nd2 nd2 vss {0.15f*wire_scale}
Cw_nd3 nd3 vss {0.15f*wire_scale}
Cw_nd4 nd4 vss {0.15f*wire_scale}
Cw_nd5 nd5 vss {0.15f*wire_scale}
Cw_pg0 pg0 vss {0.15f*wire_scale}
Cw_pg1 pg1 vss {0.15f*wire_scale}
Cw_pg2 pg2 vss {0.15f*wire_scale}
Cw_pg3 pg3 vss {0.15f*wire_scale}
Cw_pg4 pg4 vss {0.15f*wire_scale}
Cw_pg5 pg5 vss {0.15f*wire_scale}
.ends pump
