* divider testbench in fractional mode: a new modulus every cycle, set by the program source after each fdiv edge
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
* crosses vdd/2 30 ps after fdiv does and the late copy 400 ps after, the two ends of the window that the
* controller guarantees. The select ramps 460 ps after fdiv, when both copies agree. A hard switch between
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
.model late_delay d_buffer(rise_delay=372e-12 fall_delay=372e-12)
aselect s_late t_late select_delay
.model select_delay d_buffer(rise_delay=430e-12 fall_delay=430e-12)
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
* ngspice cuts trtol from 7 to 1 for the whole circuit once it holds a code model. The source's edges are
* digital, so the transistors keep the default of the integer-mode bench.
set xtrtol=7
set wr_singlescale
set wr_vecnames
save v(fdiv) v(n4) v(n3) v(n2) v(n1) v(n0) v(xdiv.master_en) v(vdd)

* sequence
* The pattern holds fixed moduli, 0 for a random short modulus (9 to 15) and 1 for a random one (9 to 20),
* from the generator x = (75 x + 74) mod 65537 with seed 2026, continued from one clock to the next. x3 is
* parked through reset as after a long cycle, and the first cycle after reset divides by the reset value too,
* so the steps from 15 to 16 come after three, one and two short cycles, the three phases that a free-running
* x3 would have had. The longest modulus, 20, and the step from it to the shortest follow. The last state
* repeats and its cycle is not timed. At 3.0 GHz every change comes early and at 4.0 GHz late.
compose pattern values 9 15 16 15 16 0 15 16 20 9 1
let count = length(pattern)
let moduli = vector(count)
let x = 2026

foreach frequency 3e9 4e9
  if $frequency > 3.5e9
    set tag = f4000
    set timing = "1s"
  else
    set tag = f3000
    set timing = "0s"
  end
  let j = 0
  while j < count
    let moduli[j] = pattern[j]
    if pattern[j] < 1.5
      let x = 75 * x + 74
      let x = x - 65537 * floor(x / 65537)
      if pattern[j] > 0.5
        let moduli[j] = 9 + floor(12 * x / 65537)
      else
        let moduli[j] = 9 + floor(7 * x / 65537)
      end
    end
    let j = j + 1
  end

  * state file
  * State j drives moduli[j] and the timing of the change into state j + 1, and the last state repeats. The
  * post script reads the copy under the clock's name.
  echo "* program sequence of the fractional divider bench" > sequence.states
  echo "* program sequence of the fractional divider bench" > sequence_{$tag}.states
  let j = 0
  let total = 0
  while j < count
    let next = j + 1
    if next < count
      let total = total + moduli[j]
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
    echo "$&j $level4 $level3 $level2 $level1 $level0 $timing 0 -> $&next" >> sequence.states
    echo "$&j $level4 $level3 $level2 $level1 $level0 $timing 0 -> $&next" >> sequence_{$tag}.states
    let j = j + 1
  end

  * run
  * The first fdiv edge comes about one period after the reset value has elapsed, and the last edge that
  * closes a timed cycle a sum of moduli later. A 4 ps step stopped the run at ff, where x3's clock falls
  * faster than anywhere else, with a time step too small; 3 ps ran clean at every corner.
  alterparam fck = $frequency
  reset
  let stop = (moduli[0] + total + 2) / $frequency
  tran 3p $&stop
  wrdata divider_frac_{$tag}.txt v(fdiv) v(n4) v(n3) v(n2) v(n1) v(n0) v(xdiv.master_en) v(vdd)
end
.endc
.end
