* noscal7 buffer duty-cycle testbench

.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp
.include ../spice/divider.sp

* supplies and references
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Rhalf1 vdd half 10k
Rhalf2 half 0 10k

* bias block, its pump output into the pump's input diode
Xbias ibias_pump ibias_ldo vcm vdd 0 0 0 bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ pump bias input
Cw_ibias_pump ibias_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm vcm 0 {0.2f*40*wire_scale} $ 40 um

* oscillator near 4 GHz, band 10
Xldo vctrl vcm vreg ibias_ldo 0 vdd 0 ldo $ hold low, in lock
Xring vreg 0 vdd 0 vdd 0 n1 n2 n3 0 ring
Cw_vreg vreg 0 {0.2f*10*wire_scale} $ 10 um
Cw_ibias_ldo ibias_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_n1 n1 0 {0.2f*5*wire_scale} $ 5 um
Cw_n2 n2 0 {0.15f*wire_scale}
Cw_n3 n3 0 {0.15f*wire_scale}

* The operating point leaves the ring at its balance point, so a short pulse starts it.
Ikick 0 n1 pulse(0 500u 0 10p 10p 40p 1)

* buffer and loads
Xbuf n1 ck_out ck_div vdd_buf 0 buffer
Cw_ck_out ck_out 0 {0.2f*10*wire_scale} $ 10 um
Cadc ck_out 0 50f
Cw_ck_div ck_div 0 {0.2f*15*wire_scale} $ 15 um

* Divider input: its clock gate, with the 25 clock fins of x0, the ripple and the register's load flip-flop behind
* it as gate load. The whole divider clocked at N = 16 read every duty cycle within 0.001 points and every frequency
* within 1e-4 of this in all five variants at tt, at three times the run time. The loop bench's transistor cycles
* run it clocked behind the buffer.
Xdivclk ck_div ck_en ck_int vdd 0 divider_clock
Nck_load_p vdd ck_int vdd vdd pmos_lvt l=20n nfin=12 $ clock fins of x0, the ripple and the register load
Nck_load_n 0 ck_int 0 0 nmos_lvt l=20n nfin=13 $ as above
Cw_ck_int ck_int 0 {0.2f*4*wire_scale} $ 4 um, as in the divider

* divider clock enable, low at the operating point as in reset and released early
Vck_en ck_en_drive 0 pwl(0 0 0.5n 0 0.52n {vdd})
Rck_en ck_en_drive ck_en 1k
Cw_ck_en ck_en 0 {0.2f*30*wire_scale} $ 30 um from the controller

* A 2 ps step reads the duty cycle at most 0.016 points above a 1 ps step in every variant, in about half the
* time. Ten cycles after 3 ns end by 6.5 ns down to 3.1 GHz, and the slowest variant runs at 3.47 GHz.
.tran 2p 6.5n

.control
set wr_singlescale
set wr_vecnames
run

* The post script times ten whole cycles after 3 ns of settling and fails on missing edges.
wrdata buffer.txt v(ck_out) v(half) v(vdd_buf) i(vbuf)
.endc

.end
