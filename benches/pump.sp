* noscal7 charge pump testbench

.include ../spice/pump.sp
.include ../spice/bias.sp

.param upst=1 dnst=0
.param c5=0 c4=1 c3=1 c2=0 c1=1 c0=1

* supplies
* The pump has its own supply source so that its power can be read apart from the drivers and the bias block.
Vdd vdd 0 {vdd}
Vpump vdd_pump 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* bias block as in the top, auto-zero in track (azs and azh low) as in lock
Xbias ibias_out ibias_ldo vcm vdd_bias 0 0 0 bias
Vibias ibias_out ibias 0 $ senses the pump's bias current
Nldo_bias ibias_ldo ibias_ldo 0 0 nmos_slvt l=40n nfin=4 $ the regulator's bias input
Cw_ibp ibias 0 {0.2f*30*wire_scale} $ 30 um
Cw_ibl ibias_ldo 0 {0.2f*30*wire_scale} $ 30 um
Cw_vcm vcm 0 {0.2f*30*wire_scale} $ 30 um

* vctrl held through a sense resistor
Vhold vset 0 {vdd/2}
Rsense vset vctrl 10
Cw_vctrl vctrl 0 {0.2f*40*wire_scale} $ 40 um

* code bits
Vc5 code5 0 {vdd*c5}
Vc4 code4 0 {vdd*c4}
Vc3 code3 0 {vdd*c3}
Vc2 code2 0 {vdd*c2}
Vc1 code1 0 {vdd*c1}
Vc0 code0 0 {vdd*c0}

* up and dn drivers
* Each line has its own source and two inverters, so up and upb switch together. A static
* level is set by upst and dnst, and both clear gives the 60 ps lock pulses every 4 ns.
.subckt driver a y vdd vss
Nn1 m a vss vss nmos_slvt l=20n nfin=2
Np1 m a vdd vdd pmos_slvt l=20n nfin=2
Nn2 y m vss vss nmos_slvt l=20n nfin=4
Np2 y m vdd vdd pmos_slvt l=20n nfin=4
Cw_m m vss {0.15f*wire_scale}
.ends driver
Vsup sup 0 pulse({vdd*upst} {vdd} 1n 20p 20p 40p 4n)
Vsupb supb 0 pulse({vdd*(1-upst)} 0 1n 20p 20p 40p 4n)
Vsdn sdn 0 pulse({vdd*dnst} {vdd} 1n 20p 20p 40p 4n)
Vsdnb sdnb 0 pulse({vdd*(1-dnst)} 0 1n 20p 20p 40p 4n)
Xdup sup up vdd 0 driver
Xdupb supb upb vdd 0 driver
Xddn sdn dn vdd 0 driver
Xddnb sdnb dnb vdd 0 driver
Cw_up up 0 {0.2f*8*wire_scale} $ 8 um
Cw_upb upb 0 {0.2f*8*wire_scale} $ 8 um
Cw_dn dn 0 {0.2f*8*wire_scale} $ 8 um
Cw_dnb dnb 0 {0.2f*8*wire_scale} $ 8 um

Xpump up upb dn dnb code5 code4 code3 code2 code1 code0 vctrl ibias vdd_pump 0 pump

.control
op
let ibias_ua = 1e6*i(Vibias)
print ibias_ua

* sweep span
* vdd/2 +- 0.1 V in 2.5 mV steps, stretched to reach 0.25 and 0.45 V where vdd/2 is off 0.35 V (ss and ff)
let vmid = v(vdd)/2
let nlo = ceil((vmid - 0.25)/2.5m - 1e-3)
let nhi = ceil((0.45 - vmid)/2.5m - 1e-3)
if nlo < 40
  let nlo = 40
end
if nhi < 40
  let nhi = 40
end
let vlo = vmid - 2.5m*nlo
let vhi = vmid + 2.5m*nhi
echo sweep from $&vlo V to $&vhi V, vdd/2 at point $&nlo
set vlo = "$&vlo"
set vhi = "$&vhi"
set nlo = "$&nlo"
set worst = 0
echo code i_up_ua i_dn_ua > codes.txt

* static currents over the span, printed at vdd/2
* 31 and 32 straddle the major carry, so a weight off its binary ratio shows in the code table
foreach code 1 24 27 31 32 63
  let b5 = floor($code/32)
  let b4 = floor($code/16) - 2*floor($code/32)
  let b3 = floor($code/8) - 2*floor($code/16)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  alterparam c5 = $&b5
  alterparam c4 = $&b4
  alterparam c3 = $&b3
  alterparam c2 = $&b2
  alterparam c1 = $&b1
  alterparam c0 = $&b0

  alterparam upst = 1
  alterparam dnst = 0
  reset
  dc Vhold $vlo $vhi 2.5m
  let iup = i(Vhold)
  set upplot = $curplot

  alterparam upst = 0
  alterparam dnst = 1
  reset
  dc Vhold $vlo $vhi 2.5m
  let iup = {$upplot}.iup
  let idn = -i(Vhold)

  let i_up_ua_c$code = 1e6*iup[$nlo]
  let i_dn_ua_c$code = 1e6*idn[$nlo]
  print i_up_ua_c$code i_dn_ua_c$code
  let iu_mid = 1e6*iup[$nlo]
  let id_mid = 1e6*idn[$nlo]
  echo $code $&iu_mid $&id_mid >> codes.txt
  let last = length(iup) - 1
  let i_up_lo = 1e6*iup[0]
  let i_dn_lo = 1e6*idn[0]
  let i_up_hi = 1e6*iup[last]
  let i_dn_hi = 1e6*idn[last]
  echo code $code at $vlo V: i_up $&i_up_lo uA, i_dn $&i_dn_lo uA
  echo code $code at $vhi V: i_up $&i_up_hi uA, i_dn $&i_dn_hi uA
  if $code = 27
    let i_lsb_ua = 1e6*(iup[$nlo] + idn[$nlo])/54
    print i_lsb_ua
  end
  let mismatch = vecmax(abs(200*(iup - idn)/(iup + idn)))
  if mismatch > $worst
    set worst = "$&mismatch"
  end
end
let mismatch_pct = $worst
print mismatch_pct

* lock pulses at code 27
alterparam c5 = 0
alterparam c4 = 1
alterparam c3 = 1
alterparam c2 = 0
alterparam c1 = 1
alterparam c0 = 1
alterparam upst = 0
alterparam dnst = 0
reset
tran 1p 13n
meas tran q_cycle integ i(Vhold) from=8.5n to=12.5n
meas tran i_pump avg i(Vpump) from=8.5n to=12.5n
let net_charge_fc = 1e15*q_cycle
let power_uw = -1e6*i_pump*mean(v(vdd_pump))
print net_charge_fc power_uw
.endc

.end
