* divider testbench in fractional mode: every cycle against the modulus programmed one cycle before
.include ../spice/divcell.sp
.include ../spice/divider.sp

.param fck=3e9 tper={1/fck}

* supplies
vdd_div vdd 0 {vdd}
vdd_drive vdrive 0 {vdd}

* clock driver, 25 ps edges into two inverters
vclock source 0 pulse(0 {vdd} {0.5*tper} 25p 25p {0.5*tper-25p} {tper})
rclock source drive0 1k
Np1 drive1 drive0 vdrive vdrive pmos_lvt l=20n nfin=2
Nn1 drive1 drive0 0 0 nmos_lvt l=20n nfin=2
Np2 ck_div drive1 vdrive vdrive pmos_lvt l=20n nfin=4
Nn2 ck_div drive1 0 0 nmos_lvt l=20n nfin=4

* clock enable, released in the low phase of the third clock period as the controller leaves reset
vck_en ck_en_drive 0 pwl(0 0 {2.1*tper} 0 {2.1*tper+20p} {vdd})
rck_en ck_en_drive ck_en 1k

xdiv ck_div ck_en n4 n3 n2 n1 n0 fdiv fcnt vdd 0 divider

* program source
* A state machine steps on every rising edge of fdiv, as the controller's n_div flop does. Each state holds
* the next modulus and whether the change into the state after it comes early or late. The early copy
* crosses vdd/2 30 ps after fdiv does and the late copy 300 ps after, the two ends of the window that the
* controller guarantees. The select ramps 360 ps after fdiv, when both copies agree. A hard switch between
* the copies stopped a run on a time step too small wherever they did not agree, so the pins blend them.
afdiv [fdiv] [fdiv_digital] fdiv_bridge
.model fdiv_bridge adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1e-12 fall_delay=1e-12)
alow low low_level
.model low_level d_pulldown(load=1e-15)
asource [low] fdiv_digital low [s4 s3 s2 s1 s0 s_late] source_states
.model source_states d_state(state_file="sequence.states" clk_delay=17e-12 reset_delay=1e-12)
adelay4 s4 t4 late_delay
adelay3 s3 t3 late_delay
adelay2 s2 t2 late_delay
adelay1 s1 t1 late_delay
adelay0 s0 t0 late_delay
.model late_delay d_buffer(rise_delay=272e-12 fall_delay=272e-12)
aselect s_late t_late select_delay
.model select_delay d_buffer(rise_delay=330e-12 fall_delay=330e-12)
aearly [s4 s3 s2 s1 s0] [early4 early3 early2 early1 early0] pin_driver
alate [t4 t3 t2 t1 t0 t_late] [late4 late3 late2 late1 late0 select] pin_driver
.model pin_driver dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=20e-12 t_fall=20e-12)
bn4 n4 0 v = v(early4) + (v(late4) - v(early4)) * v(select) / vdd
bn3 n3 0 v = v(early3) + (v(late3) - v(early3)) * v(select) / vdd
bn2 n2 0 v = v(early2) + (v(late2) - v(early2)) * v(select) / vdd
bn1 n1 0 v = v(early1) + (v(late1) - v(early1)) * v(select) / vdd
bn0 n0 0 v = v(early0) + (v(late0) - v(early0)) * v(select) / vdd

* loads, the detector's input and the controller's fdiv flop
cload fdiv 0 1f
cflop fcnt 0 1f

* wiring
Cw_drive0 drive0 0 {0.15f*wire_scale}
Cw_drive1 drive1 0 {0.15f*wire_scale}
Cw_ck_div ck_div 0 {0.2f*5*wire_scale} $ 5 um
Cw_ck_en ck_en 0 {0.2f*30*wire_scale} $ 30 um from the controller
Cw_fdiv fdiv 0 {0.2f*30*wire_scale} $ 30 um, as in the top level
Cw_fcnt fcnt 0 {0.2f*10*wire_scale} $ 10 um
Cw_n4 n4 0 {0.2f*20*wire_scale} $ 20 um from the controller
Cw_n3 n3 0 {0.2f*20*wire_scale} $ 20 um
Cw_n2 n2 0 {0.2f*20*wire_scale} $ 20 um
Cw_n1 n1 0 {0.2f*20*wire_scale} $ 20 um
Cw_n0 n0 0 {0.2f*20*wire_scale} $ 20 um

.control
* sequence
* The reset value is 16. Then come steps from 15 to 16 after one to four short cycles, which meet x3 of the
* old chain in each of its three phases, first with every change early and then with every change late.
* Then 100 moduli of 9 to 20 with random change times, from the generator x = (75 x + 74) mod 65537 with
* seed 2026, two draws a cycle.
compose steps values 15 16 15 15 16 15 15 15 16 15 15 15 15 16
let step_count = length(steps)
let random_count = 100
let count = 1 + 2 * step_count + random_count
let moduli = vector(count)
let late = vector(count)
let moduli[0] = 16
let late[0] = 0
let j = 0
while j < step_count
  let value = steps[j]
  let moduli[1 + j] = value
  let late[1 + j] = 0
  let moduli[1 + step_count + j] = value
  let late[1 + step_count + j] = 1
  let j = j + 1
end
let x = 2026
let j = 1 + 2 * step_count
while j < count
  let x = 75 * x + 74
  let x = x - 65537 * floor(x / 65537)
  let moduli[j] = 9 + floor(12 * x / 65537)
  let x = 75 * x + 74
  let x = x - 65537 * floor(x / 65537)
  let late[j] = floor(2 * x / 65537)
  let j = j + 1
end

* state file
* State j drives moduli[j] and the timing flag of the change into state j + 1. The last state repeats.
echo "* program sequence of the fractional divider bench" > sequence.states
let j = 0
let total = 0
let crossings = 0
while j < count
  let next = j + 1
  let flag = 0
  if next < count
    let flag = late[next]
    let total = total + moduli[j]
    let here = moduli[j]
    let there = moduli[next]
    if (here = 15 & there = 16) | (here = 16 & there = 15)
      let crossings = crossings + 1
    end
  else
    let next = j
  end
  let value = moduli[j]
  foreach bit 4 3 2 1 0
    let weight = 2 ^ $bit
    if floor(value / weight) - 2 * floor(value / (2 * weight)) > 0.5
      set level$bit = "1s"
    else
      set level$bit = "0s"
    end
  end
  if flag > 0.5
    set timing = "1s"
  else
    set timing = "0s"
  end
  echo "$&j $level4 $level3 $level2 $level1 $level0 $timing 0 -> $&next" >> sequence.states
  let j = j + 1
end
echo "steps_15_16 = $&crossings"
echo "cycles_each_clock = $&count"

let wrong_total = 0
foreach frequency 3e9 4e9
  if $frequency > 3.5e9
    set tag = f4000
  else
    set tag = f3000
  end
  alterparam fck = $frequency
  reset
  let period = 1 / $frequency
  let stop = (total + 24) * period
  tran 2p $&stop
  let half = 0.5 * v(vdd)[0]

  * fdiv rises
  let rises = vector(count + 1)
  let k = 1
  while k <= count
    meas tran edge when v(fdiv)=$&half rise=$&k
    let rises[k] = edge
    let k = k + 1
  end

  * program pins one cycle on, and the time of each change after fdiv rises
  let source_errors = 0
  let early_min = 1
  let early_max = 0
  let late_min = 1
  let late_max = 0
  let close_min = 1
  let k = 1
  while k < count
    let rise = rises[k]
    let settled = rise + 600p
    let seen = 0
    let value = moduli[k]
    let previous = moduli[k - 1]
    foreach bit 4 3 2 1 0
      meas tran level find v(n$bit) at=$&settled
      let weight = 2 ^ $bit
      let seen = seen + weight * (level gt half)
      let now = floor(value / weight) - 2 * floor(value / (2 * weight))
      let before = floor(previous / weight) - 2 * floor(previous / (2 * weight))
      if now <> before
        meas tran change when v(n$bit)=$&half cross=1 td=$&rise
        let delay = change - rise
        if late[k] > 0.5
          let late_min = min(late_min, delay)
          let late_max = max(late_max, delay)
        else
          let early_min = min(early_min, delay)
          let early_max = max(early_max, delay)
        end
      end
    end
    if seen <> value
      let source_errors = source_errors + 1
    end
    meas tran close when v(xdiv.master_en)=$&half fall=1 td=$&rise
    let close_min = min(close_min, close - rise)
    let k = k + 1
  end
  if source_errors > 0
    echo "Error: the program pins differ from the sequence in $&source_errors cycles at $tag"
  end

  * cycle lengths
  * The cycle from rise k + 1 to rise k + 2 must last moduli[k] input periods, the first one the reset value.
  let wrong = 0
  let worst = 0
  let k = 0
  while k < count - 1
    let length = (rises[k + 2] - rises[k + 1]) / period
    let error = abs(length - moduli[k])
    if error > 0.5
      let wrong = wrong + 1
    end
    let worst = max(worst, error)
    let k = k + 1
  end
  let wrong_total = wrong_total + wrong
  let early_min_ps = early_min * 1e12
  let early_max_ps = early_max * 1e12
  let late_min_ps = late_min * 1e12
  let late_max_ps = late_max * 1e12
  let close_ps = close_min * 1e12
  echo "wrong_cycles_$tag = $&wrong"
  echo "worst_error_periods_$tag = $&worst"
  echo "change_early_min_ps_$tag = $&early_min_ps"
  echo "change_early_max_ps_$tag = $&early_max_ps"
  echo "change_late_min_ps_$tag = $&late_min_ps"
  echo "change_late_max_ps_$tag = $&late_max_ps"
  echo "register_close_min_ps_$tag = $&close_ps"
end
echo "wrong_cycles = $&wrong_total"
.endc
.end
