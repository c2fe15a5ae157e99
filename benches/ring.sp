* noscal7 ring, band bank and regulator testbench

.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp
.include ../spice/divider.sp

.param b4=0 b3=0 b2=0 b1=0 b0=0
.param off0=0 off1=0 off2=0 off3=0 off4=0
.param end0=6n end1=9n end2=12n end3=15n tpush=1 supply=1

* supplies and bias
Vdd vdd 0 pwl(0 {supply*vdd} {tpush} {supply*vdd} {tpush+0.1n} {1.01*vdd})
Xbias ibias_pump ibias_ldo vcm vdd 0 bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ pump bias input
Cw_ibias_pump ibias_pump 0 {0.2f*60*wire_scale} $ 60 um
Cw_ibias_ldo ibias_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm vcm 0 {0.2f*40*wire_scale} $ 40 um

* control voltage, five levels a run
Vctrl vctrl 0 pwl(0 {vdd/2+off0} {end0} {vdd/2+off0} {end0+0.1n} {vdd/2+off1} {end1} {vdd/2+off1}
+ {end1+0.1n} {vdd/2+off2} {end2} {vdd/2+off2} {end2+0.1n} {vdd/2+off3} {end3} {vdd/2+off3}
+ {end3+0.1n} {vdd/2+off4})

* band code
Vb4 band4 0 {vdd*b4}
Vb3 band3 0 {vdd*b3}
Vb2 band2 0 {vdd*b2}
Vb1 band1 0 {vdd*b1}
Vb0 band0 0 {vdd*b0}

* regulator, ring and buffer
* hold low as in lock, because the filter on the regulator's vcm input only matters where vcm moves
Xldo vctrl vcm vreg ibias_ldo 0 vdd 0 ldo
Xring vreg band4 band3 band2 band1 band0 n1 n2 n3 0 ring
Xbuf n1 ck_out ck_div vdd 0 buffer
Cadc ck_out 0 50f

* Divider input. ck_div drives only the divider's clock gate, which is instantiated here, with the 21 clock
* fins of the chain and ripple behind it as gate load. The whole divider quadrupled the run time and moved no
* frequency by 1e-5, and the buffer bench runs it clocked.
Xdivclk ck_div ck_en ck_int vdd 0 divider_clock
Vck_en ck_en 0 {vdd}
Nck_load_p vdd ck_int vdd vdd pmos_lvt l=20n nfin=10 $ clock fins of the chain, as gate load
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
* The deck only writes waveforms and level windows, and the post script measures them, so a
* stalled level fails there instead of borrowing edges from the next level.
* Each window holds about 1.8 periods of the slowest case (ss, -40 C) and grows with the band code.
* Level ends sit on a 12 ps grid, a multiple of every time step below, because a stop time off
* that grid once aborted a run with a too-small time step at the very end.
set wr_singlescale
set wr_vecnames
echo band offset start stop > levels.txt
let offset = vector(5)
let offset[0] = -0.1
let offset[1] = -0.075
let offset[2] = 0
let offset[3] = 0.075
let offset[4] = 0.1
let value = offset[0]
alterparam off0 = $&value
let value = offset[1]
alterparam off1 = $&value
let value = offset[2]
alterparam off2 = $&value
let value = offset[3]
alterparam off3 = $&value
let value = offset[4]
alterparam off4 = $&value
* The first level starts from the operating point, where the balanced ring draws more current
* than the running one, so the regulator takes longer to recover than after a vctrl step. The
* regulator is slowest at ss and 125 C, where band 31 is still 0.06 % off 2.5 ns after a step.
* Below 0 C a step settles within 1.2 ns at ss and ff.
let settle = vector(5)
let settle[0] = 3.3e-9
let settle[1] = 2.5e-9
let settle[2] = 2.5e-9
let settle[3] = 2.4e-9
let settle[4] = 2.3e-9
if $temp < 0
  let settle[0] = 3.0e-9
  let settle[1] = 1.2e-9
  let settle[2] = 1.0e-9
  let settle[3] = 0.9e-9
  let settle[4] = 0.7e-9
end
let window = vector(5)
let window[0] = 0.53e-9
let window[1] = 0.42e-9
let window[2] = 0.32e-9
let window[3] = 0.25e-9
let window[4] = 0.24e-9
let start = vector(5)
let finish = vector(5)
let f_mid = vector(32)

* The step sets the frequency error, which grows as (step x frequency) squared, about 3 ppm for
* each (ps GHz) squared. Band 0 keeps the 4 ps step, and 3 ps below 0 C, where ff runs fastest.
* Slower bands take longer steps, 4 ps from band 10 and 6 ps from band 24 below 0 C and 6 ps from
* band 16 above, which keeps their error to about 0.15 % at ff.
let base = 4e-12
if $temp < 0
  let base = 3e-12
end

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

  * level windows
  let stretch = 1 + 0.075*code
  let level = 0
  let elapsed = 0
  while level < 5
    let start[level] = elapsed + settle[level]
    let finish[level] = ceil((start[level] + window[level]*stretch)/1.2e-11)*1.2e-11
    let elapsed = finish[level] + 0.1e-9
    let level = level + 1
  end
  let end0 = finish[0]
  let end1 = finish[1]
  let end2 = finish[2]
  let end3 = finish[3]
  let stop = finish[4] + 0.06e-9
  alterparam end0 = $&end0
  alterparam end1 = $&end1
  alterparam end2 = $&end2
  alterparam end3 = $&end3
  reset

  * Source stepping finds the operating point in a quarter of the iterations of gmin stepping,
  * and the looser reltol moves no frequency by more than 40 ppm. The pushing runs below keep
  * the defaults, because the fast figure rests on a few ppm between two windows.
  * With the default abstol and vntol, source stepping met a NaN from the device model in band
  * 29 at ss, -40 C, and so did gmin stepping. At 100 pA and 10 uV band 16 at ss, -40 C did the
  * same once the regulator's pairs doubled. 1 nA and 100 uV are still far below reltol's share
  * of the ring's currents and voltages.
  option reltol=1e-2 gminsteps=0 abstol=1e-9 vntol=1e-4
  let step = base
  if $temp < 0
    if code >= 10
      let step = 4e-12
    end
    if code >= 24
      let step = 6e-12
    end
  else
    if code >= 16
      let step = 6e-12
    end
  end
  tran $&step $&stop

  * waveform and windows for the post script
  let level = 0
  while level < 5
    let value = offset[level]
    let from = start[level]
    let to = finish[level]
    echo $&code $&value $&from $&to >> levels.txt
    let level = level + 1
  end
  if code < 10
    wrdata band0{$&code}.txt v(n1) v(n2) v(vctrl)
  else
    wrdata band{$&code}.txt v(n1) v(n2) v(vctrl)
  end

  * mid-rail frequency, only to pick the pushing band below
  let from = start[2]
  let to = finish[2]
  meas tran pick_first when v(n1)=v(n2) cross=1 from=$&from to=$&to
  meas tran pick_third when v(n1)=v(n2) cross=3 from=$&from to=$&to
  let f_mid[code] = 1e-9/(pick_third - pick_first)
  destroy all
  let code = code + 1
end

* supply pushing at the band nearest 3.5 GHz
* The supply reaches vreg through vcm, whose filter into the regulator takes hundreds of ns, so the
* settled figure compares the first windows of two runs that each start from their own operating
* point, one at vdd and one at 1.01 vdd. vctrl stays at vdd/2 of the nominal supply in both, the level
* vcm takes at vdd, because in the loop vctrl is held by the filter and pump while vcm follows the
* supply. The run at vdd steps to 1.01 vdd between its windows for the fast figure, and the run at
* 1.01 vdd gives the drift between the windows, which the fast figure is divided by.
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
alterparam off0 = 0
alterparam off1 = 0
alterparam off2 = 0
alterparam off3 = 0
alterparam off4 = 0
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

* vctrl is flat here, but its corners from band 31 still added time points. One of them fell
* inside the second window and moved the figure by half at tt, so they go past the stop time.
let corner = stop + 1e-9
alterparam end0 = $&corner
let corner = stop + 2e-9
alterparam end1 = $&corner
let corner = stop + 3e-9
alterparam end2 = $&corner
let corner = stop + 4e-9
alterparam end3 = $&corner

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
