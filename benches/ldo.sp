* noscal7 regulator testbench with the ring as load

.include ../spice/ldo.sp
.include ../spice/ring.sp

* supplies and bias
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}
Ibias vdd_bias ibias 10u $ stand-in for the bias block mirror

* vcm, a 20 mV step, then a request for vreg = vdd to find the dropout
Vctrl vctrl 0 pwl(0 {vdd/2} 8n {vdd/2} 8.01n {vdd/2+0.02} 14n {vdd/2+0.02} 14.5n {vdd/1.25})

* regulator and ring at band 8, about 3.5 GHz at vcm
Xldo vctrl vreg ibias vdd 0 ldo
Vsense vreg vreg_ring 0
Xring vreg_ring 0 vdd 0 0 0 n1 n2 n3 0 ring
Cbuf n1 0 3f $ stand-in for the buffer input

* wires
Cw_vctrl vctrl 0 {0.2f*40*wire_scale} $ 40 um
Cw_vreg vreg 0 {0.2f*10*wire_scale} $ 10 um
Cw_n1 n1 0 {0.2f*5*wire_scale} $ 5 um
Cw_n2 n2 0 {0.15f*wire_scale}
Cw_n3 n3 0 {0.15f*wire_scale}

* Two RC sections take the ring ripple off vreg before the edge is timed. A copy driven by
* an ideal step gives the filter's own delay, which is subtracted.
Rfilter1 vreg vfilter1 1k
Cfilter1 vfilter1 0 30f
Rfilter2 vfilter1 vfilter2 1k
Cfilter2 vfilter2 0 30f
Vstep step 0 pwl(0 0 8n 0 8.01n 1)
Rcopy1 step vcopy1 1k
Ccopy1 vcopy1 0 30f
Rcopy2 vcopy1 vcopy2 1k
Ccopy2 vcopy2 0 30f

* The operating point leaves the ring at its balance point, so a short pulse starts it.
Ikick 0 n1 pulse(0 500u 0 10p 10p 40p 1)

.tran 2p 24n

.control
run
meas tran vreg_0 avg v(vfilter2) from=6n to=8n
meas tran vreg_1 avg v(vfilter2) from=12n to=14n
meas tran vctrl_0 avg v(vctrl) from=6n to=8n
meas tran vreg_max avg v(vreg) from=21n to=24n
meas tran vdd_max avg v(vdd) from=21n to=24n
meas tran ring_current avg i(vsense) from=6n to=8n
meas tran ring_current_max avg i(vsense) from=21n to=24n
meas tran supply_current avg i(vdd) from=6n to=8n
meas tran bias_current avg i(vdd_bias) from=6n to=8n
meas tran t_start when v(n1)=v(n2) cross=1 td=6n
meas tran t_end when v(n1)=v(n2) cross=3 td=6n

let ldo_gain = vreg_0/vctrl_0
let ldo_step_gain = (vreg_1 - vreg_0)/0.02
let level_50 = (vreg_0 + vreg_1)/2
meas tran t_50 when v(vfilter2)=$&level_50 rise=1 td=8n
meas tran t_50_filter when v(vcopy2)=0.5 rise=1
meas tran vreg_peak max v(vfilter2) from=8n to=14n

* For a single pole the 50 % delay is ln(2)/(2*pi*f)
let delay_ps = (t_50 - t_50_filter)*1e12
let ldo_pole_mhz = 1e6*ln(2)/(2*pi*delay_ps)
let overshoot_pct = 100*(vreg_peak - vreg_1)/(vreg_1 - vreg_0)
let dropout = vdd_max - vreg_max
let ring_ghz = 1e-9/(t_end - t_start)
let ring_ma = ring_current*1e3
let ring_max_ma = ring_current_max*1e3
let ldo_power_uw = 1e6*vdd_max*(-supply_current - bias_current - ring_current)
print ldo_gain ldo_step_gain ldo_pole_mhz delay_ps overshoot_pct dropout ring_ghz ring_ma ring_max_ma ldo_power_uw
.endc

.end
