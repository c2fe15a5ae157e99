* divider testbench: ratio, divide-by-16 tap, delay and power
.include ../spice/divcell.sp
.include ../spice/divider.sp
.include ../spice/pfd.sp

.param fck=4.4e9 tper={1/fck}

* supplies
vdd_div vdd 0 {vdd}
vdd_drive vdrive 0 {vdd}
vdd_pfd vdd_pfd 0 {vdd}

* clock driver, 25 ps edges into two inverters
vclock source 0 pulse(0 {vdd} {0.5*tper} 25p 25p {0.5*tper-25p} {tper})
rclock source drive0 1k
Np1 drive1 drive0 vdrive vdrive pmos_lvt l=20n nfin=2
Nn1 drive1 drive0 0 0 nmos_lvt l=20n nfin=2
Np2 ck_div drive1 vdrive vdrive pmos_lvt l=20n nfin=4
Nn2 ck_div drive1 0 0 nmos_lvt l=20n nfin=4

* ratio schedule in input cycles: 16 from start-up, then 12, 13, 14, 15 and 8
* The 2.8 GHz run stops after 12, because only dynamic-node hold time differs there.
vn4 n4 0 pwl(0 {vdd} {96*tper} {vdd} {96*tper+20p} 0)
vn3 n3 0 pwl(0 0 {96*tper} 0 {96*tper+20p} {vdd})
vn2 n2 0 pwl(0 0 {96*tper} 0 {96*tper+20p} {vdd} {340*tper} {vdd} {340*tper+20p} 0)
vn1 n1 0 pwl(0 0 {209*tper} 0 {209*tper+20p} {vdd} {340*tper} {vdd} {340*tper+20p} 0)
vn0 n0 0 pwl(0 0 {150*tper} 0 {150*tper+20p} {vdd} {209*tper} {vdd} {209*tper+20p} 0
+ {272*tper} 0 {272*tper+20p} {vdd} {340*tper} {vdd} {340*tper+20p} 0)

* clock enable, released in the low phase of the third clock period as the controller leaves reset
vck_en ck_en_drive 0 pwl(0 0 {2.1*tper} 0 {2.1*tper+20p} {vdd})
rck_en ck_en_drive ck_en 1k

xdiv ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd 0 divider

* loads, the PFD with its reference held low and a controller flip-flop stand-in
vref ref 0 0
vovr ovr 0 0
xpfd ref fdiv ovr ovr up upb dn dnb vdd_pfd 0 pfd
cflop fcnt 0 1f

* wiring
Cw_drive0 drive0 0 {0.15f*wire_scale}
Cw_drive1 drive1 0 {0.15f*wire_scale}
Cw_ck_div ck_div 0 {0.2f*5*wire_scale} $ 5 um
Cw_ck_en ck_en 0 {0.2f*30*wire_scale} $ 30 um from the controller
Cw_fdiv fdiv 0 {0.2f*30*wire_scale} $ 30 um, as in the top level
Cw_fcnt fcnt 0 {0.2f*10*wire_scale} $ 10 um

.control
set starts = ( 0 96 150 209 272 340 )
set ratios = ( 16 12 13 14 15 8 )

foreach frequency 4.4e9 2.8e9
  if $frequency > 4e9
    set tag = f4400
    set segments = 6
    let stop = 376 / $frequency
  else
    set tag = f2800
    set segments = 2
    let stop = 150 / $frequency
  end
  alterparam fck = $frequency
  reset
  tran 2p $&stop
  let period = 1 / $frequency
  let half = 0.5 * v(vdd)[0]
  let error_max = 0

  * held levels at the operating point and the first edges after the release
  if $segments = 6
    foreach node xdiv.ck1 xdiv.ck2 xdiv.ck3 xdiv.ck4 xdiv.end0 xdiv.end1 xdiv.end2 xdiv.end3 xdiv.r1 xdiv.r2 xdiv.r3 fcnt xdiv.mod0 fdiv xdiv.load xdiv.range xdiv.held xdiv.ck3x
      let level = v($node)[0]
      echo "held_$node = $&level"
    end
    meas tran fdiv_first when v(fdiv)=$&half rise=1
    meas tran fcnt_first when v(fcnt)=$&half rise=1
    let fdiv_first_ns = fdiv_first * 1e9
    let fcnt_first_ns = fcnt_first * 1e9
    echo "fdiv_first_rise_ns = $&fdiv_first_ns"
    echo "fcnt_first_rise_ns = $&fcnt_first_ns"
  end

  * two output periods per ratio, after the start-up or the switch has settled
  let k = 1
  while k <= $segments
    set index = "$&k"
    let start = $starts[$index] * period
    let first_rise = 2
    if k = 1
      let first_rise = 3
    end
    let second_rise = first_rise + 1
    let third_rise = first_rise + 2
    meas tran edge1 when v(fdiv)=$&half rise=$&first_rise td=$&start
    meas tran edge2 when v(fdiv)=$&half rise=$&second_rise td=$&start
    meas tran edge3 when v(fdiv)=$&half rise=$&third_rise td=$&start
    let ratio = (edge3 - edge1) / (2 * period)
    let error1 = abs((edge2 - edge1) / period - $ratios[$index])
    let error2 = abs((edge3 - edge2) / period - $ratios[$index])
    if error1 > error_max
      let error_max = error1
    end
    if error2 > error_max
      let error_max = error2
    end
    echo "ratio_n$ratios[$index]_$tag = $&ratio"

    * delay, tap and power at 4.4 GHz in the divide-by-16 window
    if k = 1 & $segments = 6
      let before = edge1 - 0.5 * period
      meas tran clock_edge when v(ck_div)=$&half rise=1 td=$&before
      let delay = (edge1 - clock_edge) * 1e12
      meas tran supply_current avg i(vdd_div) from=$&edge1 to=$&edge3
      let power = -supply_current * v(vdd)[0] * 1e6
      meas tran tap_rise1 when v(fcnt)=$&half rise=2 td=$&edge1
      meas tran tap_fall when v(fcnt)=$&half fall=1 td=$&tap_rise1
      meas tran tap_rise2 when v(fcnt)=$&half rise=1 td=$&tap_fall
      let tap_ratio = (tap_rise2 - tap_rise1) / period
      let tap_duty = 100 * (tap_fall - tap_rise1) / (tap_rise2 - tap_rise1)
      let low = 0.1 * v(vdd)[0]
      let high = 0.9 * v(vdd)[0]
      meas tran fdiv_low when v(fdiv)=$&low rise=1 td=$&before
      meas tran fdiv_high when v(fdiv)=$&high rise=1 td=$&before
      let fdiv_rise = (fdiv_high - fdiv_low) * 1e12
      let after = edge1 + period
      meas tran fdiv_peak max v(fdiv) from=$&edge1 to=$&after
      let fdiv_swing = 100 * fdiv_peak / v(vdd)[0]
      echo "delay_ps = $&delay"
      echo "fdiv_rise_ps = $&fdiv_rise"
      echo "fdiv_peak_pct = $&fdiv_swing"
      echo "power_uw = $&power"
      echo "fcnt_ratio = $&tap_ratio"
      echo "fcnt_duty_pct = $&tap_duty"
    end
    let k = k + 1
  end
  echo "ratio_error_max_$tag = $&error_max"
end
.endc
.end
