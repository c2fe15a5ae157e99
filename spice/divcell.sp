* divcell: TSPC 2/3 divider cell after Vaucher et al., IEEE JSSC, July 2000
.subckt divcell ck mod_in p mod_out ck_out m reset vdd vss

* The prescaler holds ck_out = not q1 and loads q1 = not(q1 or m and p) on each rising
* edge of ck. The end-of-cycle flip-flop loads m = q1 and mod, and the modulus lines are
* active low (mod_out = not m). The next cell is clocked by the rising edge of ck_out,
* so mod_in has at least two ck periods to settle before it is sampled. m is a port only
* so that the last cell of the chain can be parked from outside; nothing else may load it.

* prescaler, input stage
Np1c a1 ck u1 vdd pmos_lvt l=20n nfin=2 $ loop at 4.4 GHz
Np1x u1 ck_out vdd vdd pmos_lvt l=20n nfin=2 $ loop at 4.4 GHz
Np1m u1 mod_out w1 vdd pmos_lvt l=20n nfin=2 $ series pair
Np1p w1 pb vdd vdd pmos_lvt l=20n nfin=2 $ series pair
Nn1x a1 ck_out v1 vss nmos_lvt l=20n nfin=2 $ series with the swallow pair
Nn1m v1 mod_out vss vss nmos_lvt l=20n nfin=2 $ series with x
Nn1p v1 pb vss vss nmos_lvt l=20n nfin=2 $ series with x

* prescaler, precharge stage
Np2c b1 ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nn2a b1 a1 s1 vss nmos_lvt l=20n nfin=2 $ fast fall keeps the ck_out dip small
Nn2c s1 ck vss vss nmos_lvt l=20n nfin=2 $ as above

* prescaler, output stage
* The clock device sits next to the output, because the other order shares charge
* from t1 onto ck_out every time ck falls.
Np3b ck_out b1 vdd vdd pmos_lvt l=20n nfin=2 $ rising edge clocks the next cell
Nn3c ck_out ck t1 vss nmos_lvt l=20n nfin=2 $ next cell's clock load
Nn3b t1 b1 vss vss nmos_lvt l=20n nfin=2 $ next cell's clock load

* end of cycle, input stage
Np4c a2 ck u2 vdd pmos_lvt l=20n nfin=2 $ three in series
Np4x u2 ck_out w2 vdd pmos_lvt l=20n nfin=2 $ three in series
Np4m w2 mod_in vdd vdd pmos_lvt l=20n nfin=2 $ three in series
Nn4x a2 ck_out vss vss nmos_lvt l=20n nfin=1 $ light load on ck_out
Nn4m a2 mod_in vss vss nmos_lvt l=20n nfin=1 $ light load on the modulus line

* end of cycle, precharge stage
Np5c b2 ck vdd vdd pmos_lvt l=20n nfin=2 $ precharge within half a period
Nn5a b2 a2 s2 vss nmos_lvt l=20n nfin=2 $ sets the ck to fdiv delay
Nn5c s2 ck vss vss nmos_lvt l=20n nfin=2 $ as above

* end of cycle, output stage
Np6b m b2 vdd vdd pmos_lvt l=20n nfin=2 $ sets the ck to fdiv delay
Nn6c m ck t2 vss nmos_lvt l=20n nfin=2 $ clock device next to the output
Nn6b t2 b2 vss vss nmos_lvt l=20n nfin=2 $ as above

* modulus output
Np7 mod_out m vdd vdd pmos_lvt l=20n nfin=2 $ previous cell and the fdiv inverter
Nn7 mod_out m vss vss nmos_lvt l=20n nfin=2 $ as above

* program inverse
Np8 pb p vdd vdd pmos_lvt l=20n nfin=1 $ static
Nn8 pb p vss vss nmos_lvt l=20n nfin=1 $ static

* reset
* ck_out and m are driven only while ck is high, so they have no DC path while the clock is held low. Both are
* pulled low in reset, which holds the next cell in precharge and leaves the modulus lines inactive.
Nn9 ck_out reset vss vss nmos_rvt l=20n nfin=1 $ rvt adds little leak to the held level, speed not needed
Nn10 m reset vss vss nmos_rvt l=20n nfin=1 $ as above

* wiring
Cw_a1 a1 vss {0.15f*wire_scale}
Cw_b1 b1 vss {0.15f*wire_scale}
Cw_u1 u1 vss {0.15f*wire_scale}
Cw_w1 w1 vss {0.15f*wire_scale}
Cw_v1 v1 vss {0.15f*wire_scale}
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_t1 t1 vss {0.15f*wire_scale}
Cw_a2 a2 vss {0.15f*wire_scale}
Cw_b2 b2 vss {0.15f*wire_scale}
Cw_u2 u2 vss {0.15f*wire_scale}
Cw_w2 w2 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_t2 t2 vss {0.15f*wire_scale}
Cw_m m vss {0.15f*wire_scale}
Cw_pb pb vss {0.15f*wire_scale}
.ends divcell
