* noscal7 ring, band bank and regulator testbench

.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp
.include ../spice/divider.sp

.param offset=0 tpush=1 supply=1

* band code of each slot of a sweep, and the time each slot after the first begins
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0 c16=0 c17=0 c18=0
+ c19=0 c20=0 c21=0 c22=0 c23=0 c24=0 c25=0 c26=0 c27=0 c28=0 c29=0 c30=0 c31=0
.param t1=1 t2=2 t3=3 t4=4 t5=5 t6=6 t7=7 t8=8 t9=9 t10=10 t11=11 t12=12 t13=13 t14=14 t15=15 t16=16 t17=17
+ t18=18 t19=19 t20=20 t21=21 t22=22 t23=23 t24=24 t25=25 t26=26 t27=27 t28=28 t29=29 t30=30 t31=31
.func bit(code, weight) {floor(code/weight) - 2*floor(code/(2*weight))}

* supplies and bias
Vdd vdd 0 pwl(0 {supply*vdd} {tpush} {supply*vdd} {tpush+0.1n} {1.01*vdd})
Xbias ibias_pump ibias_ldo vcm vdd 0 0 0 bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ pump bias input
Cw_ibias_pump ibias_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_ibias_ldo ibias_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm vcm 0 {0.2f*40*wire_scale} $ 40 um

* control voltage, one level a run
Vctrl vctrl 0 {vdd/2+offset}

* band code, switched in 40 ps at the start of each slot
* With 20 ps edges a run stopped on a time step too small where one change flipped several bits (band 18
* to 31 at tt, 25 C), and so did 6 of 24 such changes in copies of that run. With 40 ps none did.
.subckt band_bit out weight=1
Vbit out 0 pwl(0 {vdd*bit(c0,weight)} {t1} {vdd*bit(c0,weight)} {t1+40p} {vdd*bit(c1,weight)} {t2}
+ {vdd*bit(c1,weight)} {t2+40p} {vdd*bit(c2,weight)} {t3} {vdd*bit(c2,weight)} {t3+40p} {vdd*bit(c3,weight)}
+ {t4} {vdd*bit(c3,weight)} {t4+40p} {vdd*bit(c4,weight)} {t5} {vdd*bit(c4,weight)} {t5+40p}
+ {vdd*bit(c5,weight)} {t6} {vdd*bit(c5,weight)} {t6+40p} {vdd*bit(c6,weight)} {t7} {vdd*bit(c6,weight)}
+ {t7+40p} {vdd*bit(c7,weight)} {t8} {vdd*bit(c7,weight)} {t8+40p} {vdd*bit(c8,weight)} {t9}
+ {vdd*bit(c8,weight)} {t9+40p} {vdd*bit(c9,weight)} {t10} {vdd*bit(c9,weight)} {t10+40p} {vdd*bit(c10,weight)}
+ {t11} {vdd*bit(c10,weight)} {t11+40p} {vdd*bit(c11,weight)} {t12} {vdd*bit(c11,weight)} {t12+40p}
+ {vdd*bit(c12,weight)} {t13} {vdd*bit(c12,weight)} {t13+40p} {vdd*bit(c13,weight)} {t14} {vdd*bit(c13,weight)}
+ {t14+40p} {vdd*bit(c14,weight)} {t15} {vdd*bit(c14,weight)} {t15+40p} {vdd*bit(c15,weight)} {t16}
+ {vdd*bit(c15,weight)} {t16+40p} {vdd*bit(c16,weight)} {t17} {vdd*bit(c16,weight)} {t17+40p}
+ {vdd*bit(c17,weight)} {t18} {vdd*bit(c17,weight)} {t18+40p} {vdd*bit(c18,weight)} {t19} {vdd*bit(c18,weight)}
+ {t19+40p} {vdd*bit(c19,weight)} {t20} {vdd*bit(c19,weight)} {t20+40p} {vdd*bit(c20,weight)} {t21}
+ {vdd*bit(c20,weight)} {t21+40p} {vdd*bit(c21,weight)} {t22} {vdd*bit(c21,weight)} {t22+40p}
+ {vdd*bit(c22,weight)} {t23} {vdd*bit(c22,weight)} {t23+40p} {vdd*bit(c23,weight)} {t24} {vdd*bit(c23,weight)}
+ {t24+40p} {vdd*bit(c24,weight)} {t25} {vdd*bit(c24,weight)} {t25+40p} {vdd*bit(c25,weight)} {t26}
+ {vdd*bit(c25,weight)} {t26+40p} {vdd*bit(c26,weight)} {t27} {vdd*bit(c26,weight)} {t27+40p}
+ {vdd*bit(c27,weight)} {t28} {vdd*bit(c27,weight)} {t28+40p} {vdd*bit(c28,weight)} {t29} {vdd*bit(c28,weight)}
+ {t29+40p} {vdd*bit(c29,weight)} {t30} {vdd*bit(c29,weight)} {t30+40p} {vdd*bit(c30,weight)} {t31}
+ {vdd*bit(c30,weight)} {t31+40p} {vdd*bit(c31,weight)})
.ends band_bit
Xb4 band4 band_bit weight=16
Xb3 band3 band_bit weight=8
Xb2 band2 band_bit weight=4
Xb1 band1 band_bit weight=2
Xb0 band0 band_bit weight=1

* regulator, ring and buffer
* hold low as in lock, because the filter on the regulator's vcm input only matters where vcm moves
Xldo vctrl vcm vreg ibias_ldo 0 vdd 0 ldo
Xring vreg band4 band3 band2 band1 band0 n1 n2 n3 0 ring
Xbuf n1 ck_out ck_div vdd 0 buffer
Cadc ck_out 0 50f

* Divider input. ck_div drives only the divider's clock gate, which is instantiated here, with 21 of the 25 clock
* fins behind it as gate load. The whole divider quadrupled the run time and moved no frequency by 1e-5, and the
* loop bench's transistor cycles run it clocked. With all 25 fins the run at ss, -40 C stopped on a time step too small at vreg
* 3.1 ns in, while every other variant read its range, overlap, mid-rail and Kvco figures as with 21 to four
* digits, so the program register's four fins are left out.
Xdivclk ck_div ck_en ck_int vdd 0 divider_clock
Vck_en ck_en 0 {vdd}
Nck_load_p vdd ck_int vdd vdd pmos_lvt l=20n nfin=10 $ clock fins of the chain and ripple, as gate load
Nck_load_n 0 ck_int 0 0 nmos_lvt l=20n nfin=11 $ as above
Cw_ck_int ck_int 0 {0.2f*4*wire_scale} $ 4 um, as in the divider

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
* The deck only writes waveforms and windows, and the post script measures them, so a band that
* stalls or sits on the wrong level fails there instead of borrowing edges from the next slot.
* Each run holds vctrl at one level and steps through a group of bands, one slot a band, which is
* cheaper than a run for each band because a band change that moves one low bit settles in 0.3 to
* 2.4 ns. Window ends sit on a 12 ps grid, a multiple of every time step below, because a stop time
* off that grid once aborted a run with a too-small time step at the very end.
set wr_singlescale
set wr_vecnames
echo run band offset start stop > levels.txt

* control levels and their windows
* Each window holds about 1.8 periods of the slowest case (ss, -40 C) and grows with the band code.
let offset = vector(5)
let offset[0] = -0.1
let offset[1] = -0.075
let offset[2] = 0
let offset[3] = 0.075
let offset[4] = 0.1
let window = vector(5)
let window[0] = 0.53e-9
let window[1] = 0.42e-9
let window[2] = 0.32e-9
let window[3] = 0.25e-9
let window[4] = 0.24e-9

* settling
* Each run starts from the operating point, where the balanced ring draws more current than the
* running one. The regulator takes longest to recover at vcm - 0.1 V, where the first band was
* still 0.09 % fast 3.3 ns in at ss, 125 C and 0.11 % fast 3.0 ns in at ss, -40 C, and reached
* 0.03 % at about 4.3 ns at both.
let settle_first = vector(5)
let settle_first[0] = 4.5e-9
let settle_first[1] = 4.5e-9
let settle_first[2] = 3.3e-9
let settle_first[3] = 3.3e-9
let settle_first[4] = 3.3e-9
if $temp < 0
  let settle_first[2] = 2.0e-9
  let settle_first[3] = 2.0e-9
  let settle_first[4] = 2.0e-9
end

* After a band change the time depends on the bits that move, and the figures below are the times
* to come within 0.03 % with about 15 % added (ss, 125 C above 0 C and ss, -40 C below, at
* vcm - 0.1 V). A bit switched off settles more slowly than one switched on, because its bank node
* rises through the one-fin hold device while the ring still drives the capacitor, and bits 3 and 4
* took 3 to 4 ns. The band order below never switches those two off within a range run.
* The ring charges that node cycle by cycle, so a bit switched off also waits three periods of the
* slowest case (1.7 windows). With 0.6 ns alone, bands 20 to 30 at vcm - 0.1 V still moved by up to
* 0.1 % across their windows after bit 0 went off.
* From vcm upwards a bit switched on settles in half the time or less, so those times are scaled.
let settle_on = vector(5)
let settle_on[0] = 1.3e-9
let settle_on[1] = 2.1e-9
let settle_on[2] = 2.4e-9
let settle_on[3] = 2.9e-9
let settle_on[4] = 3.2e-9
let settle_off = vector(5)
let settle_off[0] = 0.6e-9
let settle_off[1] = 1.4e-9
let settle_off[2] = 2.7e-9
let settle_off[3] = 4.0e-9
let settle_off[4] = 4.5e-9
if $temp < 0
  let settle_on[0] = 0.6e-9
  let settle_on[1] = 1.3e-9
  let settle_on[2] = 1.6e-9
  let settle_on[3] = 2.0e-9
  let settle_on[4] = 2.8e-9
  let settle_off[0] = 0.9e-9
  let settle_off[1] = 1.0e-9
  let settle_off[2] = 2.8e-9
end
let on_scale = vector(5)
let on_scale[0] = 1
let on_scale[1] = 1
let on_scale[2] = 0.7
let on_scale[3] = 0.7
let on_scale[4] = 0.7

* band order and step groups
* The step sets the frequency error, which grows as (step x frequency) squared, about 3 ppm for
* each (ps GHz) squared. Band 0 keeps the 4 ps step, and 3 ps below 0 C, where ff runs fastest.
* Slower bands take longer steps, 4 ps from band 10 and 6 ps from band 24 below 0 C and 6 ps from
* band 16 above, which keeps their error to about 0.15 % at ff. A run keeps one step, so each
* group of bands sweeps in runs of its own. Within a group the bands follow a Gray code where the
* group allows, so that most band changes move one low bit.
compose warm values 0 1 3 2 6 7 5 4 12 13 15 14 10 11 9 8 16 17 19 18 22 23 21 20 28 29 31 30 26 27 25 24
compose cold values 0 1 3 2 6 7 5 4 8 9 10 11 15 14 12 13 16 17 19 18 22 23 21 20 24 25 27 26 30 31 29 28
let order = warm
let group_first = vector(5)
let group_step = vector(4)
let groups = 2
let group_first[1] = 16
let group_first[2] = 32
let group_step[0] = 4e-12
let group_step[1] = 6e-12
if $temp < 0
  let order = cold
  let groups = 4
  let group_first[1] = 10
  let group_first[2] = 16
  let group_first[3] = 24
  let group_first[4] = 32
  let group_step[0] = 3e-12
  let group_step[1] = 4e-12
  let group_step[2] = 4e-12
  let group_step[3] = 6e-12
end

* run queue, the bands of run r in queue from run_first[r] to run_first[r+1]
let queue = vector(128)
let run_level = vector(24)
let run_group = vector(24)
let run_first = vector(25)
let runs = 0
let queued = 0

* every band at the bottom, middle and top of the control range
foreach which 2 0 4
  let group = 0
  while group < groups
    let run_level[runs] = $which
    let run_group[runs] = group
    let run_first[runs] = queued
    let position = group_first[group]
    let last = group_first[group + 1]
    while position < last
      let queue[queued] = order[position]
      let queued = queued + 1
      let position = position + 1
    end
    let runs = runs + 1
    let group = group + 1
  end
end
let run_first[runs] = queued
let range_runs = runs

let f_mid = vector(32)
let switch = vector(32)
let start = vector(32)
let finish = vector(32)
let run = 0
while run < runs
  let first = run_first[run]
  let size = run_first[run + 1] - first
  let level = run_level[run]
  let step = group_step[run_group[run]]
  let value = offset[level]
  alterparam offset = $&value

  * slot times
  let slot = 0
  let elapsed = 0
  while slot < size
    let code = queue[first + slot]
    let settle = settle_first[level]
    if slot > 0
      let settle = 0
      let previous = queue[first + slot - 1]
      let weight = 1
      let bit = 0
      while bit < 5
        let was = floor(previous/weight) - 2*floor(previous/(2*weight))
        let next = floor(code/weight) - 2*floor(code/(2*weight))
        let need = 0
        if next > was
          let need = settle_on[bit]*on_scale[level]
        end
        if next < was
          let need = settle_off[bit]
          let cycles = 1.7*window[level]*(1 + 0.075*code)
          if cycles > need
            let need = cycles
          end
        end
        if need > settle
          let settle = need
        end
        let weight = 2*weight
        let bit = bit + 1
      end
    end
    let switch[slot] = elapsed
    let start[slot] = elapsed + settle
    let finish[slot] = ceil((start[slot] + window[level]*(1 + 0.075*code))/1.2e-11)*1.2e-11
    let elapsed = finish[slot]
    let slot = slot + 1
  end
  let stop = elapsed + 0.06e-9

  * Slots past the last band hold its code and begin after the stop time, so they add no time points.
  let slot = 0
  while slot < 32
    let code = queue[first + size - 1]
    let time = stop + 1e-9*slot
    if slot < size
      let code = queue[first + slot]
      let time = switch[slot]
    end
    alterparam c{$&slot} = $&code
    if slot > 0
      alterparam t{$&slot} = $&time
    end
    let slot = slot + 1
  end
  reset

  * Source stepping finds the operating point in a quarter of the iterations of gmin stepping,
  * and the looser reltol moves no frequency by more than 40 ppm. The pushing runs below keep
  * the defaults, because the fast figure rests on a few ppm between two windows.
  * With the default abstol and vntol, source stepping met a NaN from the device model in band
  * 29 at ss, -40 C, and so did gmin stepping. At 100 pA and 10 uV band 16 at ss, -40 C did the
  * same once the regulator's pairs doubled. 1 nA and 100 uV are still far below reltol's share
  * of the ring's currents and voltages.
  option reltol=1e-2 gminsteps=0 abstol=1e-9 vntol=1e-4
  tran $&step $&stop

  * waveform and windows for the post script
  let slot = 0
  while slot < size
    let code = queue[first + slot]
    let from = start[slot]
    let to = finish[slot]
    echo $&run $&code $&value $&from $&to >> levels.txt
    let slot = slot + 1
  end
  if run < 10
    wrdata sweep0{$&run}.txt v(n1) v(n2) v(vctrl) v(band4) v(band3) v(band2) v(band1) v(band0)
  else
    wrdata sweep{$&run}.txt v(n1) v(n2) v(vctrl) v(band4) v(band3) v(band2) v(band1) v(band0)
  end

  * mid-rail frequency, only to pick the bands below
  if level = 2
    let slot = 0
    while slot < size
      let code = queue[first + slot]
      let from = start[slot]
      let to = finish[slot]
      meas tran pick_first when v(n1)=v(n2) cross=1 from=$&from to=$&to
      meas tran pick_third when v(n1)=v(n2) cross=3 from=$&from to=$&to
      let f_mid[code] = 1e-9/(pick_third - pick_first)
      let slot = slot + 1
    end
  end
  destroy all
  let run = run + 1

  * The lock slope reads the band the search picks for 3.0, 3.5 and 4.0 GHz, the band nearest at
  * mid-rail, on all five levels. The offset cover reads band 0 at vcm - 75 mV and band 31 at
  * vcm + 75 mV. These bands alone run at the inner levels, in runs of their own after the range.
  if run = range_runs
    let lock = vector(3)
    let target = vector(3)
    let target[0] = 3.0
    let target[1] = 3.5
    let target[2] = 4.0
    let index = 0
    while index < 3
      let distance = abs(f_mid - target[index])
      let nearest = 0
      let code = 0
      while code < 32
        if distance[code] < distance[nearest]
          let nearest = code
        end
        let code = code + 1
      end
      let lock[index] = nearest
      let index = index + 1
    end
    foreach which 1 3
      let wanted = vector(32)*0
      let index = 0
      while index < 3
        let code = lock[index]
        let wanted[code] = 1
        let index = index + 1
      end
      let code = 0
      if $which = 3
        let code = 31
      end
      let wanted[code] = 1
      let group = 0
      while group < groups
        let run_level[runs] = $which
        let run_group[runs] = group
        let run_first[runs] = queued
        let position = group_first[group]
        let last = group_first[group + 1]
        while position < last
          let code = order[position]
          if wanted[code] > 0
            let queue[queued] = code
            let queued = queued + 1
          end
          let position = position + 1
        end
        if queued > run_first[runs]
          let runs = runs + 1
        end
        let group = group + 1
      end
    end
    let run_first[runs] = queued
  end
end

* supply pushing at the band nearest 3.5 GHz
* The supply reaches vreg through vcm, whose filter into the regulator takes hundreds of ns, so the
* settled figure compares the first windows of two runs that each start from their own operating
* point, one at vdd and one at 1.01 vdd. vctrl stays at vdd/2 of the nominal supply in both, the level
* vcm takes at vdd, because in the loop vctrl is held by the filter and pump while vcm follows the
* supply. The run at vdd steps to 1.01 vdd between its windows for the fast figure, and the run at
* 1.01 vdd gives the drift between the windows, which the fast figure is divided by.
let nearest = lock[1]
alterparam offset = 0
* The windows settle for 3.3 and 2.5 ns at every temperature and hold five to ten periods, because
* the fast figure rests on a few ppm between them. Every run steps at 4 ps, also below 0 C, because
* the error of the step is common to the windows it compares. The band runs' options persist, so
* the simulator's default tolerance and gmin stepping come back here.
option reltol=1e-3 gminsteps=10 abstol=1e-12 vntol=1e-6
let step = 4e-12
let stretch = 1 + 0.075*nearest
let start[0] = 3.3e-9
let finish[0] = ceil((start[0] + 1.5e-9*stretch)/1.2e-11)*1.2e-11
let start[1] = finish[0] + 0.1e-9 + 2.5e-9
let finish[1] = ceil((start[1] + 1.5e-9*stretch)/1.2e-11)*1.2e-11
let stop = finish[1] + 0.06e-9

* one band throughout, its slots past the stop time
let slot = 0
while slot < 32
  let time = stop + 1e-9*slot
  alterparam c{$&slot} = $&nearest
  if slot > 0
    alterparam t{$&slot} = $&time
  end
  let slot = slot + 1
end

* at 1.01 vdd from its own operating point
let tpush = stop + 1e-9
alterparam tpush = $&tpush
alterparam supply = 1.01
reset
tran $&step $&stop
wrdata pushing_high.txt v(n1) v(n2) v(vdd)
destroy all

* vdd stepped between the windows
alterparam supply = 1
let tpush = finish[0]
alterparam tpush = $&tpush
reset
tran $&step $&stop
wrdata pushing.txt v(n1) v(n2) v(vdd)
let from = start[0]
let to = finish[0]
echo band step start stop > pushing_levels.txt
echo $&nearest 0 $&from $&to >> pushing_levels.txt
let from = start[1]
let to = finish[1]
echo $&nearest 0.01 $&from $&to >> pushing_levels.txt
.endc

.end
