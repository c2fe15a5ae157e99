* divider: programmable divide-by-8 to 31 with divide-by-16 tap
.subckt divider_clock ck_div ck_en ck vdd vss
Np24a ck_b ck_div vdd vdd pmos_lvt l=20n nfin=2 $ NAND2, ck_div next to the output for speed
Np24b ck_b ck_en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nn24a ck_b ck_div z24 vss nmos_lvt l=20n nfin=3 $ series pair, about one inverter of 1.5 fins
Nn24b z24 ck_en vss vss nmos_lvt l=20n nfin=3 $ as above
Np25 ck ck_b vdd vdd pmos_lvt l=20n nfin=4 $ 21 clock fins of the chain and ripple, 4.4 GHz edges
Nn25 ck ck_b vss vss nmos_lvt l=20n nfin=3 $ as above
Cw_ck_b ck_b vss {0.15f*wire_scale}
Cw_z24 z24 vss {0.15f*wire_scale}
.ends divider_clock

.subckt divider ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd vss

* clock gate and reset
* While ck_en is low the gated clock is held low, and reset pulls every hold node that the gated clock does
* not reach (each cell's ck_out and m, the ripple outputs) low. Every stage then sits in precharge with its
* clock low, so every node has a DC level. The gate costs two stage delays between ck_div and fdiv.
xclock ck_div ck_en ck vdd vss divider_clock
Np26 reset ck_en vdd vdd pmos_lvt l=20n nfin=2 $ 12 reset gates and the wire, off well before the first gated edge
Nn26 reset ck_en vss vss nmos_lvt l=20n nfin=2 $ as above

* 2/3 chain
x0 ck mod1 n0 mod0 ck1 reset vdd vss divcell
x1 ck1 mod2 n1 mod1 ck2 reset vdd vss divcell
x2 ck2 mod2x n2 mod2 ck3 reset vdd vss divcell
x3 ck3 vss n3 mod3 ck4 reset vdd vss divcell

* range extension
* With n4 low, mod2x is held active and the chain ends at x2 (N = 8 to 15). x3 keeps
* toggling, which costs little at ck_div/8.
Np9a ext n4 vdd vdd pmos_lvt l=20n nfin=1 $ runs at ck_div/8 or slower
Np9b ext mod3 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nn9a ext n4 z9 vss nmos_lvt l=20n nfin=1 $ as above
Nn9b z9 mod3 vss vss nmos_lvt l=20n nfin=1 $ as above
Np10 mod2x ext vdd vdd pmos_lvt l=20n nfin=1 $ one modulus input
Nn10 mod2x ext vss vss nmos_lvt l=20n nfin=1 $ one modulus input

* output to the PFD
* fdiv rises one flip-flop delay after the gated clock whatever N is, because m of x0 is
* clocked by it directly. The pulse is one ck_div period wide, so fdiv must reach the rail
* well within it. It drives 30 um of wire to the PFD (12 fF with doubled wires), which is
* why it gets a three-stage buffer rather than a single inverter on mod0.
Np11a drive1 mod0 vdd vdd pmos_lvt l=20n nfin=2 $ keeps mod0 light, because x0 feeds it back into its own prescaler
Nn11a drive1 mod0 vss vss nmos_lvt l=20n nfin=2 $ as above
Np11b drive2 drive1 vdd vdd pmos_lvt l=20n nfin=4 $ fanout 2.5 into the output stage
Nn11b drive2 drive1 vss vss nmos_lvt l=20n nfin=4 $ as above
Np11 fdiv drive2 vdd vdd pmos_lvt l=20n nfin=10 $ 30 um of doubled wire and the PFD, 44 ps 10-90% at ss
Nn11 fdiv drive2 vss vss nmos_lvt l=20n nfin=10 $ as above

* divide-by-16 ripple
* Each stage toggles on the rising edge of the one before, so fcnt keeps 50% duty at every N.
Np12c ra1 ck ru1 vdd pmos_lvt l=20n nfin=1 $ light load on the clock
Np12d ru1 r1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn12d ra1 r1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np13c rb1 ck vdd vdd pmos_lvt l=20n nfin=1 $ light load on the clock
Nn13a rb1 ra1 rs1 vss nmos_lvt l=20n nfin=1 $ minimum
Nn13c rs1 ck vss vss nmos_lvt l=20n nfin=1 $ light load on the clock
Np14b r1 rb1 vdd vdd pmos_lvt l=20n nfin=2 $ next stage clock
Nn14c r1 ck rt1 vss nmos_lvt l=20n nfin=2 $ next stage clock
Nn14b rt1 rb1 vss vss nmos_lvt l=20n nfin=2 $ next stage clock
Nn14r r1 reset vss vss nmos_rvt l=20n nfin=1 $ holds the next stage in precharge, rvt for little leak

Np15c ra2 r1 ru2 vdd pmos_lvt l=20n nfin=1 $ minimum
Np15d ru2 r2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn15d ra2 r2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np16c rb2 r1 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn16a rb2 ra2 rs2 vss nmos_lvt l=20n nfin=1 $ minimum
Nn16c rs2 r1 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np17b r2 rb2 vdd vdd pmos_lvt l=20n nfin=2 $ next stage clock
Nn17c r2 r1 rt2 vss nmos_lvt l=20n nfin=2 $ next stage clock
Nn17b rt2 rb2 vss vss nmos_lvt l=20n nfin=2 $ next stage clock
Nn17r r2 reset vss vss nmos_rvt l=20n nfin=1 $ as above

Np18c ra3 r2 ru3 vdd pmos_lvt l=20n nfin=1 $ minimum
Np18d ru3 r3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn18d ra3 r3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np19c rb3 r2 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn19a rb3 ra3 rs3 vss nmos_lvt l=20n nfin=1 $ minimum
Nn19c rs3 r2 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np20b r3 rb3 vdd vdd pmos_lvt l=20n nfin=2 $ next stage clock
Nn20c r3 r2 rt3 vss nmos_lvt l=20n nfin=2 $ next stage clock
Nn20b rt3 rb3 vss vss nmos_lvt l=20n nfin=2 $ next stage clock
Nn20r r3 reset vss vss nmos_rvt l=20n nfin=1 $ as above

Np21c ra4 r3 ru4 vdd pmos_lvt l=20n nfin=1 $ minimum
Np21d ru4 fcnt vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn21d ra4 fcnt vss vss nmos_lvt l=20n nfin=1 $ minimum
Np22c rb4 r3 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn22a rb4 ra4 rs4 vss nmos_lvt l=20n nfin=1 $ minimum
Nn22c rs4 r3 vss vss nmos_lvt l=20n nfin=1 $ minimum
Np23b fcnt rb4 vdd vdd pmos_lvt l=20n nfin=2 $ fcnt load and 10 um of wire
Nn23c fcnt r3 rt4 vss nmos_lvt l=20n nfin=2 $ fcnt load and 10 um of wire
Nn23b rt4 rb4 vss vss nmos_lvt l=20n nfin=2 $ fcnt load and 10 um of wire
Nn23r fcnt reset vss vss nmos_rvt l=20n nfin=1 $ fcnt low in reset, rvt for little leak

* wiring
Cw_ck ck vss {0.2f*4*wire_scale} $ 4 um, gate to x0 and the ripple
Cw_ck1 ck1 vss {0.2f*2*wire_scale} $ 2 um
Cw_ck2 ck2 vss {0.2f*2*wire_scale} $ 2 um
Cw_ck3 ck3 vss {0.2f*2*wire_scale} $ 2 um
Cw_ck4 ck4 vss {0.15f*wire_scale}
Cw_reset reset vss {0.2f*6*wire_scale} $ 6 um, along the chain and the ripple
Cw_mod0 mod0 vss {0.15f*wire_scale}
Cw_drive1 drive1 vss {0.15f*wire_scale}
Cw_drive2 drive2 vss {0.15f*wire_scale}
Cw_mod1 mod1 vss {0.2f*2*wire_scale} $ 2 um
Cw_mod2 mod2 vss {0.2f*2*wire_scale} $ 2 um
Cw_mod3 mod3 vss {0.15f*wire_scale}
Cw_mod2x mod2x vss {0.2f*2*wire_scale} $ 2 um
Cw_ext ext vss {0.15f*wire_scale}
Cw_z9 z9 vss {0.15f*wire_scale}
Cw_ra1 ra1 vss {0.15f*wire_scale}
Cw_rb1 rb1 vss {0.15f*wire_scale}
Cw_ru1 ru1 vss {0.15f*wire_scale}
Cw_rs1 rs1 vss {0.15f*wire_scale}
Cw_rt1 rt1 vss {0.15f*wire_scale}
Cw_r1 r1 vss {0.15f*wire_scale}
Cw_ra2 ra2 vss {0.15f*wire_scale}
Cw_rb2 rb2 vss {0.15f*wire_scale}
Cw_ru2 ru2 vss {0.15f*wire_scale}
Cw_rs2 rs2 vss {0.15f*wire_scale}
Cw_rt2 rt2 vss {0.15f*wire_scale}
Cw_r2 r2 vss {0.15f*wire_scale}
Cw_ra3 ra3 vss {0.15f*wire_scale}
Cw_rb3 rb3 vss {0.15f*wire_scale}
Cw_ru3 ru3 vss {0.15f*wire_scale}
Cw_rs3 rs3 vss {0.15f*wire_scale}
Cw_rt3 rt3 vss {0.15f*wire_scale}
Cw_r3 r3 vss {0.15f*wire_scale}
Cw_ra4 ra4 vss {0.15f*wire_scale}
Cw_rb4 rb4 vss {0.15f*wire_scale}
Cw_ru4 ru4 vss {0.15f*wire_scale}
Cw_rs4 rs4 vss {0.15f*wire_scale}
Cw_rt4 rt4 vss {0.15f*wire_scale}
.ends divider
