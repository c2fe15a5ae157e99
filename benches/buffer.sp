* noscal7 buffer duty-cycle testbench

.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp
.include ../spice/divcell.sp
.include ../spice/divider.sp

* supplies and references
Vdd vdd 0 {vdd}
Vbuf vdd_buf 0 {vdd}
Vctrl vctrl 0 {vdd/2}
Ibias vdd ibias 10u $ stand-in for the bias block mirror
Rhalf1 vdd half 10k
Rhalf2 half 0 10k

* oscillator near 4 GHz, band 6
Xldo vctrl vreg ibias vdd 0 ldo
Xring vreg 0 0 vdd vdd 0 n1 n2 n3 0 ring
Cw_vreg vreg 0 {0.2f*10*wire_scale} $ 10 um
Cw_ibias ibias 0 {0.2f*30*wire_scale} $ 30 um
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

* divider at N = 16, its outputs loaded by the detector and counter inputs
Xdiv ck_div ck_en vdd 0 0 0 0 fdiv fcnt vdd 0 divider
Cw_fdiv fdiv 0 {0.2f*30*wire_scale} $ 30 um
Cpfd fdiv 0 1f $ detector input
Cfcnt fcnt 0 1f $ counter flip-flop input

* divider clock enable, low at the operating point as in reset and released early
Vck_en ck_en_drive 0 pwl(0 0 0.5n 0 0.52n {vdd})
Rck_en ck_en_drive ck_en 1k
Cw_ck_en ck_en 0 {0.2f*30*wire_scale} $ 30 um from the controller

.tran 1p 7n

.control
run

* ten whole cycles after 3 ns of settling
let high = 0
let period = 0
let cycle = 1
while cycle < 11
  meas tran t_rise when v(ck_out)=v(half) rise=$&cycle td=3n
  meas tran t_fall when v(ck_out)=v(half) fall=$&cycle td=3n
  if t_fall < t_rise
    let next = cycle + 1
    meas tran t_fall when v(ck_out)=v(half) fall=$&next td=3n
  end
  let next = cycle + 1
  meas tran t_next when v(ck_out)=v(half) rise=$&next td=3n
  let high = high + t_fall - t_rise
  let period = period + t_next - t_rise
  let cycle = cycle + 1
end
let duty_pct = 100 * high / period
let f_ghz = 10 / period / 1e9

* buffer supply power over the same cycles
meas tran t_first when v(ck_out)=v(half) rise=1 td=3n
meas tran t_last when v(ck_out)=v(half) rise=11 td=3n
meas tran i_buf avg i(vbuf) from=t_first to=t_last
let power_mw = -1000 * i_buf * v(vdd_buf)[0]
print duty_pct f_ghz power_mw
.endc

.end
