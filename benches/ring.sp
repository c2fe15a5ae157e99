* noscal7 ring, band bank and regulator testbench

.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp

.param b4=0 b3=0 b2=0 b1=0 b0=0 push=0
.param end1=6n end2=10n end3=14n

* supplies and bias
Vdd vdd 0 pwl(0 {vdd} {end2} {vdd} {end2+0.1n} {vdd*(1+0.01*push)})
Ibias vdd ibias 10u $ stand-in for the bias block mirror

* control voltage, four levels a run, held at vcm when push = 1
.param swing={0.1*(1-push)}
Vctrl vctrl 0 pwl(0 {vdd/2-swing} {end1} {vdd/2-swing} {end1+0.1n} {vdd/2} {end2} {vdd/2}
+ {end2+0.1n} {vdd/2+swing/2} {end3} {vdd/2+swing/2} {end3+0.1n} {vdd/2+swing})

* band code
Vb4 band4 0 {vdd*b4}
Vb3 band3 0 {vdd*b3}
Vb2 band2 0 {vdd*b2}
Vb1 band1 0 {vdd*b1}
Vb0 band0 0 {vdd*b0}

* regulator, ring and buffer
Xldo vctrl vreg ibias vdd 0 ldo
Xring vreg band4 band3 band2 band1 band0 n1 n2 n3 0 ring
Xbuf n1 ck_out ck_div vdd 0 buffer
Cadc ck_out 0 50f
Cdiv ck_div 0 2f $ stand-in for the divider input

* wires
Cw_vctrl vctrl 0 {0.2f*40*wire_scale} $ 40 um
Cw_vreg vreg 0 {0.2f*10*wire_scale} $ 10 um
Cw_n1 n1 0 {0.2f*5*wire_scale} $ 5 um
Cw_n2 n2 0 {0.15f*wire_scale}
Cw_n3 n3 0 {0.15f*wire_scale}
Cw_ck_out ck_out 0 {0.2f*10*wire_scale} $ 10 um
Cw_ck_div ck_div 0 {0.2f*15*wire_scale} $ 15 um

* The operating point leaves the ring at its balance point, so a short pulse starts it.
Ikick 0 n1 pulse(0 500u 0 10p 10p 40p 1)

.control
* Each level settles, then one period is timed from the first crossing of either sign.
* The windows grow with the band code and hold 1.5 periods of the slowest case (ss, -40 C).
* Level ends sit on a 20 ps grid, a multiple of the time step, because a stop time off that
* grid once aborted a run with a too-small time step at the very end.
let settle = vector(4)
let settle[0] = 3.3e-9
let settle[1] = 3.2e-9
let settle[2] = 2.5e-9
let settle[3] = 2.5e-9
let window = vector(4)
let window[0] = 1.1e-9
let window[1] = 0.45e-9
let window[2] = 0.38e-9
let window[3] = 0.34e-9
let start = vector(4)
let finish = vector(4)
let f_bot = vector(32)
let f_mid = vector(32)
let f_hi = vector(32)
let f_top = vector(32)
let f = vector(4)

echo vctrl_offset_v0 = -0.1
echo vctrl_offset_v1 = 0
echo vctrl_offset_v2 = 0.05
echo vctrl_offset_v3 = 0.1

let code = 0
while code < 32
  let bit4 = floor(code/16)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam b4 = $&bit4
  alterparam b3 = $&bit3
  alterparam b2 = $&bit2
  alterparam b1 = $&bit1
  alterparam b0 = $&bit0

  let stretch = 1 + 0.075*code
  let slot = 0
  let elapsed = 0
  while slot < 4
    let start[slot] = elapsed + settle[slot]
    let finish[slot] = ceil((start[slot] + window[slot]*stretch)/2e-11)*2e-11
    let elapsed = finish[slot] + 0.1e-9
    let slot = slot + 1
  end
  let end1 = finish[0]
  let end2 = finish[1]
  let end3 = finish[2]
  let stop = finish[3] + 0.06e-9
  alterparam end1 = $&end1
  alterparam end2 = $&end2
  alterparam end3 = $&end3
  reset

  * A 4 ps step keeps every frequency within 0.2 % of a 1 ps run and the 33 runs within 5 CPU-minutes.
  tran 4p $&stop

  let slot = 0
  while slot < 4
    let from = start[slot]
    meas tran t_first when v(n1)=v(n2) cross=1 td=$&from
    meas tran t_second when v(n1)=v(n2) cross=3 td=$&from
    let f[slot] = 1e-9/(t_second - t_first)
    let slot = slot + 1
  end
  let f_bot[code] = f[0]
  let f_mid[code] = f[1]
  let f_hi[code] = f[2]
  let f_top[code] = f[3]
  let fm = f[1]
  if code < 10
    echo band_0{$&code}_ghz = $&fm
  else
    echo band_{$&code}_ghz = $&fm
  end

  * tuning table for the plot
  let slot = 0
  while slot < 4
    let fs = f[slot]
    if code < 10
      echo f_b0{$&code}_v{$&slot}_ghz = $&fs
    else
      echo f_b{$&code}_v{$&slot}_ghz = $&fs
    end
    let slot = slot + 1
  end
  destroy all
  let code = code + 1
end

* range, overlap and gain
let f_low_ghz = f_bot[31]
let f_high_ghz = f_top[0]
let midrail_low_ghz = f_mid[31]
let midrail_high_ghz = f_mid[0]
let overlap = vector(31)
let code = 0
while code < 31
  let overlap[code] = f_top[code+1] - f_bot[code]
  let code = code + 1
end
let overlap_min_ghz = vecmin(overlap)
* Kvco is the secant from vcm to vcm + 50 mV, so it includes the regulator gain
let kvco = (f_hi - f_mid)/0.05
let kvco_min = vecmin(kvco)
let kvco_max = vecmax(kvco)

* supply pushing at the band nearest 3.5 GHz
let pushing_pct_per_pct = vector(1)
let distance = abs(f_mid - 3.5)
let nearest = 0
let code = 0
while code < 32
  if distance[code] < distance[nearest]
    let nearest = code
  end
  let code = code + 1
end
let bit4 = floor(nearest/16)
let bit3 = floor(nearest/8) - 2*floor(nearest/16)
let bit2 = floor(nearest/4) - 2*floor(nearest/8)
let bit1 = floor(nearest/2) - 2*floor(nearest/4)
let bit0 = nearest - 2*floor(nearest/2)
alterparam b4 = $&bit4
alterparam b3 = $&bit3
alterparam b2 = $&bit2
alterparam b1 = $&bit1
alterparam b0 = $&bit0
alterparam push = 1
let stretch = 1 + 0.075*nearest
let slot = 0
let elapsed = 0
while slot < 4
  let start[slot] = elapsed + settle[slot]
  let finish[slot] = ceil((start[slot] + window[slot]*stretch)/2e-11)*2e-11
  let elapsed = finish[slot] + 0.1e-9
  let slot = slot + 1
end
let end1 = finish[0]
let end2 = finish[1]
let end3 = finish[2]
alterparam end1 = $&end1
alterparam end2 = $&end2
alterparam end3 = $&end3
reset
tran 4p $&end3

* vdd steps up by 1 % between the second and third levels, vctrl stays at vcm
let from = start[1]
meas tran t_first when v(n1)=v(n2) cross=1 td=$&from
meas tran t_second when v(n1)=v(n2) cross=3 td=$&from
let from = start[2]
meas tran t_third when v(n1)=v(n2) cross=1 td=$&from
meas tran t_fourth when v(n1)=v(n2) cross=3 td=$&from
let pushing_pct_per_pct[0] = 100*((t_second - t_first)/(t_fourth - t_third) - 1)
destroy all

echo pushing_band = $&nearest
print f_low_ghz f_high_ghz overlap_min_ghz kvco_min kvco_max midrail_low_ghz midrail_high_ghz pushing_pct_per_pct
.endc

.end
