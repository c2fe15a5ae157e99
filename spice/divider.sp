* divider: programmable divide-by-8 to 31 with divide-by-16 tap
.subckt divider_clock ck_div ck_en ck vdd vss
Np24a ck_b ck_div vdd vdd pmos_lvt l=20n nfin=2 $ NAND2, ck_div next to the output for speed
Np24b ck_b ck_en vdd vdd pmos_lvt l=20n nfin=1 $ static
Nn24a ck_b ck_div z24 vss nmos_lvt l=20n nfin=3 $ series pair, about one inverter of 1.5 fins
Nn24b z24 ck_en vss vss nmos_lvt l=20n nfin=3 $ as above
Np25 ck ck_b vdd vdd pmos_lvt l=20n nfin=4 $ 25 clock fins of x0, the ripple and load, 4.4 GHz edges
Nn25 ck ck_b vss vss nmos_lvt l=20n nfin=3 $ as above
Cw_ck_b ck_b vss {0.15f*wire_scale}
Cw_z24 z24 vss {0.15f*wire_scale}
.ends divider_clock

.subckt divider ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd vss

* clock gate and reset
* While ck_en is low the gated clock is held low, and reset pulls every hold node that the gated clock does
* not reach (each cell's ck_out and m, the ripple outputs, load) low, except those of a parked x3. Every stage
* then sits in precharge with its clock low and every latch is open, so every node has a DC level. The gate
* costs two stage delays between ck_div and fdiv.
xclock ck_div ck_en ck vdd vss divider_clock
Np26 reset ck_en vdd vdd pmos_lvt l=20n nfin=2 $ 15 reset gates and the wire, off well before the first gated edge
Nn26 reset ck_en vss vss nmos_lvt l=20n nfin=2 $ as above

* 2/3 chain
x0 ck mod1 p0 mod0 ck1 end0 reset vdd vss divcell
x1 ck1 mod2 p1 mod1 ck2 end1 reset vdd vss divcell
x2 ck2 mod2x p2 mod2 ck3 end2 reset vdd vss divcell
x3 ck3x vss p3 mod3 ck4 end3 reset3 vdd vss divcell

* program register
* Counted in input periods from the edge that raises fdiv, the cells read their bits at -6 (x3), -2 (x2),
* 0 (x1) and +1 (x0) for the cycle that this edge starts, and n4 through mod2x at every x2 edge of the cycle.
* The bits therefore load when load falls, two periods after that edge: x0 has read at +1, the earliest
* read for the next cycle comes at +3 (x3 after a cycle of 9), and n_div, which the controller sets up to
* 400 ps after fdiv rises, is settled about 100 ps before 500 ps at 4.0 GHz. p0 and p4 go through master and slave,
* because x0 reads at the edge that opens the masters. p1 to p3 need only the master, which opens after
* their last read. In reset every latch is transparent, so the first cycle after reset divides by the pins.
Np30c load_a ck load_u vdd pmos_lvt l=20n nfin=1 $ light load on the clock
Np30d load_u drive2 vdd vdd pmos_lvt l=20n nfin=1 $ load samples drive2 inverted, which is fdiv one period late
Nn30d load_a drive2 vss vss nmos_lvt l=20n nfin=1 $ as above
Np31c load_b ck vdd vdd pmos_lvt l=20n nfin=1 $ light load on the clock
Nn31a load_b load_a load_s vss nmos_lvt l=20n nfin=1 $ minimum
Nn31c load_s ck vss vss nmos_lvt l=20n nfin=1 $ light load on the clock
Np32b load load_b vdd vdd pmos_lvt l=20n nfin=1 $ two gates
Nn32c load ck load_t vss nmos_lvt l=20n nfin=1 $ as above
Nn32b load_t load_b vss vss nmos_lvt l=20n nfin=1 $ as above
Nn32r load reset vss vss nmos_rvt l=20n nfin=1 $ low in reset as the chain's m, rvt for little leak

* latch enables
* The masters open only after the slaves have closed (slave_enb high gates master_enb), so a bit set up to
* 400 ps after fdiv can't run through to x0 or to range while load rises.
Np33a slave_en load vdd vdd pmos_lvt l=20n nfin=1 $ NAND2, four latch gates and an inverter
Np33b slave_en ck_en vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nn33a slave_en load z33 vss nmos_lvt l=20n nfin=1 $ as above
Nn33b z33 ck_en vss vss nmos_lvt l=20n nfin=1 $ as above
Np34 slave_enb slave_en vdd vdd pmos_lvt l=20n nfin=1 $ four latch gates and the NOR
Nn34 slave_enb slave_en vss vss nmos_lvt l=20n nfin=1 $ as above
Np35a u35 reset vdd vdd pmos_lvt l=20n nfin=2 $ NOR2, series pair
Np35b master_enb slave_enb u35 vdd pmos_lvt l=20n nfin=2 $ as above
Nn35a master_enb reset vss vss nmos_lvt l=20n nfin=1 $ as above
Nn35b master_enb slave_enb vss vss nmos_lvt l=20n nfin=1 $ as above
Np36 master_en master_enb vdd vdd pmos_lvt l=20n nfin=2 $ ten latch gates
Nn36 master_en master_enb vss vss nmos_lvt l=20n nfin=2 $ as above

* p0, master and slave
Nn40a p0m_x master_en n0 vss nmos_lvt l=20n nfin=1 $ every latch at minimum, loaded once a divider cycle
Np40a p0m_x master_enb n0 vdd pmos_lvt l=20n nfin=1 $ minimum
Np40b p0m_y p0m_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn40b p0m_y p0m_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np40c p0m_f p0m_y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn40c p0m_f p0m_y vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn40d p0m_x master_enb p0m_f vss nmos_lvt l=20n nfin=1 $ minimum
Np40d p0m_x master_en p0m_f vdd pmos_lvt l=20n nfin=1 $ minimum
Nn41a p0_x slave_en p0m_y vss nmos_lvt l=20n nfin=1 $ minimum
Np41a p0_x slave_enb p0m_y vdd pmos_lvt l=20n nfin=1 $ minimum
Np41b p0 p0_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn41b p0 p0_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np41c p0b p0 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn41c p0b p0 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn41d p0_x slave_enb p0b vss nmos_lvt l=20n nfin=1 $ minimum
Np41d p0_x slave_en p0b vdd pmos_lvt l=20n nfin=1 $ minimum

* p1 to p3
Nn42a p1_x master_en n1 vss nmos_lvt l=20n nfin=1 $ minimum
Np42a p1_x master_enb n1 vdd pmos_lvt l=20n nfin=1 $ minimum
Np42b p1b p1_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn42b p1b p1_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np42c p1 p1b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn42c p1 p1b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn42d p1_x master_enb p1 vss nmos_lvt l=20n nfin=1 $ minimum
Np42d p1_x master_en p1 vdd pmos_lvt l=20n nfin=1 $ minimum

Nn43a p2_x master_en n2 vss nmos_lvt l=20n nfin=1 $ minimum
Np43a p2_x master_enb n2 vdd pmos_lvt l=20n nfin=1 $ minimum
Np43b p2b p2_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn43b p2b p2_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np43c p2 p2b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn43c p2 p2b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn43d p2_x master_enb p2 vss nmos_lvt l=20n nfin=1 $ minimum
Np43d p2_x master_en p2 vdd pmos_lvt l=20n nfin=1 $ minimum

Nn44a p3_x master_en n3 vss nmos_lvt l=20n nfin=1 $ minimum
Np44a p3_x master_enb n3 vdd pmos_lvt l=20n nfin=1 $ minimum
Np44b p3b p3_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn44b p3b p3_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np44c p3 p3b vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn44c p3 p3b vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn44d p3_x master_enb p3 vss nmos_lvt l=20n nfin=1 $ minimum
Np44d p3_x master_en p3 vdd pmos_lvt l=20n nfin=1 $ minimum

* p4, master and slave
Nn45a p4m_x master_en n4 vss nmos_lvt l=20n nfin=1 $ minimum
Np45a p4m_x master_enb n4 vdd pmos_lvt l=20n nfin=1 $ minimum
Np45b p4m_y p4m_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn45b p4m_y p4m_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np45c p4m_f p4m_y vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn45c p4m_f p4m_y vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn45d p4m_x master_enb p4m_f vss nmos_lvt l=20n nfin=1 $ minimum
Np45d p4m_x master_en p4m_f vdd pmos_lvt l=20n nfin=1 $ minimum
Nn46a p4_x slave_en p4m_y vss nmos_lvt l=20n nfin=1 $ minimum
Np46a p4_x slave_enb p4m_y vdd pmos_lvt l=20n nfin=1 $ minimum
Np46b p4 p4_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn46b p4 p4_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np46c p4b p4 vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn46c p4b p4 vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn46d p4_x slave_enb p4b vss nmos_lvt l=20n nfin=1 $ minimum
Np46d p4_x slave_en p4b vdd pmos_lvt l=20n nfin=1 $ minimum

* range of the running cycle
* range is p4 as it was while fdiv was high, so it changes about one period after fdiv rises. x2 reads it
* through mod2x from two periods after that edge (a cycle of 16) to six periods before the next.
Np37a u37 reset vdd vdd pmos_lvt l=20n nfin=1 $ NOR2, one latch
Np37b range_enb fdiv u37 vdd pmos_lvt l=20n nfin=1 $ as above
Nn37a range_enb reset vss vss nmos_lvt l=20n nfin=1 $ as above
Nn37b range_enb fdiv vss vss nmos_lvt l=20n nfin=1 $ as above
Np38 range_en range_enb vdd vdd pmos_lvt l=20n nfin=1 $ one latch
Nn38 range_en range_enb vss vss nmos_lvt l=20n nfin=1 $ as above
Nn47a range_x range_en p4 vss nmos_lvt l=20n nfin=1 $ minimum
Np47a range_x range_enb p4 vdd pmos_lvt l=20n nfin=1 $ minimum
Np47b rangeb range_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn47b rangeb range_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np47c range rangeb vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn47c range rangeb vss vss nmos_lvt l=20n nfin=1 $ minimum
Nn47d range_x range_enb range vss nmos_lvt l=20n nfin=1 $ minimum
Np47d range_x range_en range vdd pmos_lvt l=20n nfin=1 $ minimum

* range extension
* With range low, mod2x is held active and the chain ends at x2 (N = 8 to 15).
Np9a ext range vdd vdd pmos_lvt l=20n nfin=1 $ runs at ck_div/8 or slower
Np9b ext mod3 vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nn9a ext range z9 vss nmos_lvt l=20n nfin=1 $ as above
Nn9b z9 mod3 vss vss nmos_lvt l=20n nfin=1 $ as above
Np10 mod2x ext vdd vdd pmos_lvt l=20n nfin=1 $ one modulus input
Nn10 mod2x ext vss vss nmos_lvt l=20n nfin=1 $ one modulus input

* x3 parking
* While p4 and range are both low, x3 is parked with its clock low, ck4 high and m high, the state that a
* cycle of 16 or more leaves it in before its edge six periods ahead of fdiv. p4 releases it two periods into
* the last short cycle, and it takes its first edge from x2 six periods before that cycle ends, in step with
* the chain. The clock gate's latch is open only while ck3 is low, so x3 never sees a shortened clock pulse.
Np48a extend p4b vdd vdd pmos_lvt l=20n nfin=1 $ NAND2, p4 or range
Np48b extend rangeb vdd vdd pmos_lvt l=20n nfin=1 $ as above
Nn48a extend p4b z48 vss nmos_lvt l=20n nfin=1 $ as above
Nn48b z48 rangeb vss vss nmos_lvt l=20n nfin=1 $ as above
Np49 ck3b ck3 vdd vdd pmos_lvt l=20n nfin=1 $ two latch gates
Nn49 ck3b ck3 vss vss nmos_lvt l=20n nfin=1 $ as above
Nn50a held_x ck3b extend vss nmos_lvt l=20n nfin=1 $ minimum
Np50a held_x ck3 extend vdd pmos_lvt l=20n nfin=1 $ minimum
Np50b heldb held_x vdd vdd pmos_lvt l=20n nfin=1 $ minimum
Nn50b heldb held_x vss vss nmos_lvt l=20n nfin=1 $ minimum
Np50c held heldb vdd vdd pmos_lvt l=20n nfin=1 $ clock gate and the two park devices
Nn50c held heldb vss vss nmos_lvt l=20n nfin=1 $ as above
Nn50d held_x ck3 held vss nmos_lvt l=20n nfin=1 $ minimum
Np50d held_x ck3b held vdd pmos_lvt l=20n nfin=1 $ minimum
Np51a ck3x_b ck3 vdd vdd pmos_lvt l=20n nfin=2 $ NAND2 into the x3 clock driver
Np51b ck3x_b held vdd vdd pmos_lvt l=20n nfin=1 $ static
Nn51a ck3x_b ck3 z51 vss nmos_lvt l=20n nfin=2 $ series pair
Nn51b z51 held vss vss nmos_lvt l=20n nfin=2 $ as above
Np52 ck3x ck3x_b vdd vdd pmos_lvt l=20n nfin=3 $ 16 clock fins of x3
Nn52 ck3x ck3x_b vss vss nmos_lvt l=20n nfin=2 $ as above
Np53a ck4 held vdd vdd pmos_lvt l=20n nfin=1 $ park, x3 clock held low so nothing drives ck4
Np53b end3 held vdd vdd pmos_lvt l=20n nfin=1 $ park, as above for m
Np54a u54 ck_en vdd vdd pmos_lvt l=20n nfin=1 $ NOR2, reset of x3 only where it is not parked
Np54b reset3 heldb u54 vdd pmos_lvt l=20n nfin=1 $ as above
Nn54a reset3 ck_en vss vss nmos_lvt l=20n nfin=1 $ as above
Nn54b reset3 heldb vss vss nmos_lvt l=20n nfin=1 $ as above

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
Cw_end0 end0 vss {0.15f*wire_scale}
Cw_end1 end1 vss {0.15f*wire_scale}
Cw_end2 end2 vss {0.15f*wire_scale}
Cw_end3 end3 vss {0.15f*wire_scale}
Cw_reset3 reset3 vss {0.15f*wire_scale}
Cw_ck3x ck3x vss {0.2f*2*wire_scale} $ 2 um
Cw_load load vss {0.15f*wire_scale}
Cw_slave_en slave_en vss {0.2f*wire_scale} $ 1 um
Cw_slave_enb slave_enb vss {0.2f*wire_scale} $ 1 um
Cw_master_en master_en vss {0.2f*3*wire_scale} $ 3 um, along the register
Cw_master_enb master_enb vss {0.2f*3*wire_scale} $ 3 um, along the register
Cw_range_en range_en vss {0.15f*wire_scale}
Cw_range_enb range_enb vss {0.15f*wire_scale}
Cw_p0 p0 vss {0.2f*2*wire_scale} $ 2 um to the cells
Cw_p1 p1 vss {0.2f*2*wire_scale} $ 2 um
Cw_p2 p2 vss {0.2f*2*wire_scale} $ 2 um
Cw_p3 p3 vss {0.2f*2*wire_scale} $ 2 um
Cw_range range vss {0.2f*2*wire_scale} $ 2 um
Cw_extend extend vss {0.15f*wire_scale}
Cw_held held vss {0.2f*wire_scale} $ 1 um
Cw_heldb heldb vss {0.15f*wire_scale}
Cw_ck3b ck3b vss {0.15f*wire_scale}
Cw_ck3x_b ck3x_b vss {0.15f*wire_scale}
Cw_load_a load_a vss {0.15f*wire_scale}
Cw_load_u load_u vss {0.15f*wire_scale}
Cw_load_b load_b vss {0.15f*wire_scale}
Cw_load_s load_s vss {0.15f*wire_scale}
Cw_load_t load_t vss {0.15f*wire_scale}
Cw_z33 z33 vss {0.15f*wire_scale}
Cw_u35 u35 vss {0.15f*wire_scale}
Cw_u37 u37 vss {0.15f*wire_scale}
Cw_p0m_x p0m_x vss {0.15f*wire_scale}
Cw_p0m_y p0m_y vss {0.15f*wire_scale}
Cw_p0m_f p0m_f vss {0.15f*wire_scale}
Cw_p0_x p0_x vss {0.15f*wire_scale}
Cw_p0b p0b vss {0.15f*wire_scale}
Cw_p1_x p1_x vss {0.15f*wire_scale}
Cw_p1b p1b vss {0.15f*wire_scale}
Cw_p2_x p2_x vss {0.15f*wire_scale}
Cw_p2b p2b vss {0.15f*wire_scale}
Cw_p3_x p3_x vss {0.15f*wire_scale}
Cw_p3b p3b vss {0.15f*wire_scale}
Cw_p4m_x p4m_x vss {0.15f*wire_scale}
Cw_p4m_y p4m_y vss {0.15f*wire_scale}
Cw_p4m_f p4m_f vss {0.15f*wire_scale}
Cw_p4_x p4_x vss {0.15f*wire_scale}
Cw_p4 p4 vss {0.15f*wire_scale}
Cw_p4b p4b vss {0.15f*wire_scale}
Cw_range_x range_x vss {0.15f*wire_scale}
Cw_rangeb rangeb vss {0.15f*wire_scale}
Cw_held_x held_x vss {0.15f*wire_scale}
Cw_z48 z48 vss {0.15f*wire_scale}
Cw_z51 z51 vss {0.15f*wire_scale}
Cw_u54 u54 vss {0.15f*wire_scale}
.ends divider
