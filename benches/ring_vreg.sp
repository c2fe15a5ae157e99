* noscal7 ring at fixed supply levels, slvt thresholds and the regulator's fixed point

.include ../spice/bias.sp
.include ../spice/ldo.sp
.include ../spice/ldo_vt.sp
.include ../spice/ring.sp
.include ../spice/buffer.sp
.include ../spice/divider.sp

.param b4=0 b3=0 b2=0 b1=0 b0=0

* supplies
Vdd vdd 0 {vdd}
Xbias ibias_pump ibias_ldo vcm vdd 0 0 0 bias
Npump_in ibias_pump ibias_pump 0 0 nmos_lvt l=40n nfin=6 $ pump bias input
Cw_ibias_ldo ibias_ldo 0 {0.2f*60*wire_scale} $ 60 um
Cw_vcm vcm 0 {0.2f*40*wire_scale} $ 40 um

* band code
Vb4 band4 0 {vdd*b4}
Vb3 band3 0 {vdd*b3}
Vb2 band2 0 {vdd*b2}
Vb1 band1 0 {vdd*b1}
Vb0 band0 0 {vdd*b0}

* Ring on a stepped supply, nine levels from 0.36 to 0.60 V, 2.4 ns each
Vreg vreg 0 pwl(0 0.36 2.4n 0.36 2.5n 0.39 4.8n 0.39 4.9n 0.42 7.2n 0.42 7.3n 0.45 9.6n 0.45
+ 9.7n 0.48 12n 0.48 12.1n 0.51 14.4n 0.51 14.5n 0.54 16.8n 0.54 16.9n 0.57 19.2n 0.57 19.3n 0.60)
Xring vreg band4 band3 band2 band1 band0 n1 n2 n3 0 ring
Xbuf n1 ck_out ck_div vdd 0 buffer
Cadc ck_out 0 50f
Xdivclk ck_div ck_en ck_int vdd 0 divider_clock
Vck_en ck_en 0 {vdd}
Nck_load_p vdd ck_int vdd vdd pmos_lvt l=20n nfin=10 $ clock fins of the chain, as gate load
Nck_load_n 0 ck_int 0 0 nmos_lvt l=20n nfin=11 $ as above
Ikick 0 n1 pulse(0 500u 0 10p 10p 40p 1)

* Each regulator with a ring of its own at the same band, vctrl at vcm - 60 mV, vcm and vcm + 60 mV for 7.2 ns each
Vctrl vctrl 0 pwl(0 {vdd/2-0.06} 7.2n {vdd/2-0.06} 7.3n {vdd/2} 14.4n {vdd/2} 14.5n {vdd/2+0.06})
Xldo vctrl vcm vreg_ldo ibias_ldo 0 vdd 0 ldo $ hold low, as in lock
Xring_ldo vreg_ldo band4 band3 band2 band1 band0 m1 m2 m3 0 ring
Cm1 m1 0 3f $ stand-in for the buffer input
Ikick_ldo 0 m1 pulse(0 500u 0 10p 10p 40p 1)
Xbias_vt ibias_pump_vt ibias_vt vcm_vt vdd 0 0 0 bias
Npump_vt ibias_pump_vt ibias_pump_vt 0 0 nmos_lvt l=40n nfin=6 $ pump bias input
Xldo_vt vctrl vcm_vt vreg_vt ibias_vt vdd 0 ldo_vt
Xring_vt vreg_vt band4 band3 band2 band1 band0 k1 k2 k3 0 ring
Ck1 k1 0 3f $ stand-in for the buffer input
Ikick_vt 0 k1 pulse(0 500u 0 10p 10p 40p 1)
Rfilter_vt1 vreg_vt vfilter_vt1 1k
Cfilter_vt1 vfilter_vt1 0 30f
Rfilter_vt2 vfilter_vt1 vfilter_vt2 1k
Cfilter_vt2 vfilter_vt2 0 30f
Rfilter1 vreg_ldo vfilter1 1k
Cfilter1 vfilter1 0 30f
Rfilter2 vfilter1 vfilter2 1k
Cfilter2 vfilter2 0 30f

* Diode-connected slvt devices at the ring's current density and a tenth of it
Ip10 pd10 0 10u
Np10 pd10 pd10 vdd vdd pmos_slvt l=20n nfin=1
Ip1 pd1 0 1u
Np1 pd1 pd1 vdd vdd pmos_slvt l=20n nfin=1
In10 vdd nd10 10u
Nn10 nd10 nd10 0 0 nmos_slvt l=20n nfin=1
In1 vdd nd1 1u
Nn1 nd1 nd1 0 0 nmos_slvt l=20n nfin=1

* wires
Cw_vreg vreg 0 {0.2f*10*wire_scale} $ 10 um
Cw_n1 n1 0 {0.2f*5*wire_scale} $ 5 um
Cw_ck_div ck_div 0 {0.2f*15*wire_scale} $ 15 um

.control
* Vectors made before the first analysis live in the constant plot, which destroy all keeps.
let step = 4e-12
if $temp < 0
  let step = 3e-12
end
let last = 21.6e-9
let bands = vector(3)
let bands[0] = 0
let bands[1] = 12
let bands[2] = 31

op
let vsg_p10 = v(vdd) - v(pd10)
let vsg_p1 = v(vdd) - v(pd1)
let vgs_n10 = v(nd10)
let vgs_n1 = v(nd1)
print vsg_p10 vsg_p1 vgs_n10 vgs_n1
destroy all

* Bands 0, 12 and 31 on the stepped supply and behind the regulator. Each supply level settles 0.5 ns and
* each control level 5.7 ns, and both are timed over one period.
* A failed measure would keep its last value, so each starts from -1.
let index = 0
while index < 3
  let code = bands[index]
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
  reset
  tran $&step $&last
  let level = 0
  while level < 9
    let from = level*2.4e-9 + 0.5e-9
    let to = level*2.4e-9 + 2.4e-9
    let first = -1
    let third = -1
    meas tran first when v(n1)=v(n2) cross=1 from=$&from to=$&to
    meas tran third when v(n1)=v(n2) cross=3 from=$&from to=$&to
    if first < 0 or third < 0
      echo error: band $&code stalled at level $&level
      quit 1
    end
    let frequency = 1e-9/(third - first)
    echo f_b{$&code}_v{$&level}_ghz = $&frequency
    let level = level + 1
  end
  let level = 0
  while level < 3
    let from = level*7.2e-9 + 5.7e-9
    let to = level*7.2e-9 + 7.2e-9
    let first = -1
    let third = -1
    meas tran first when v(m1)=v(m2) cross=1 from=$&from to=$&to
    meas tran third when v(m1)=v(m2) cross=3 from=$&from to=$&to
    if first < 0 or third < 0
      echo error: regulated band $&code stalled at level $&level
      quit 1
    end
    let frequency = 1e-9/(third - first)
    meas tran held avg v(vfilter2) from=$&from to=$&to
    echo freg_b{$&code}_c{$&level}_ghz = $&frequency
    echo vreg_b{$&code}_c{$&level} = $&held
    let first = -1
    let third = -1
    meas tran first when v(k1)=v(k2) cross=1 from=$&from to=$&to
    meas tran third when v(k1)=v(k2) cross=3 from=$&from to=$&to
    if first < 0 or third < 0
      echo error: band $&code behind the tracking regulator stalled at level $&level
      quit 1
    end
    let frequency = 1e-9/(third - first)
    meas tran held avg v(vfilter_vt2) from=$&from to=$&to
    echo fvt_b{$&code}_c{$&level}_ghz = $&frequency
    echo vregvt_b{$&code}_c{$&level} = $&held
    let level = level + 1
  end
  meas tran vcm_run avg v(vcm) from=13n to=14n
  destroy all
  let index = index + 1
end
.endc

.end
