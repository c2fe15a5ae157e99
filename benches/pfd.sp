PFD and reference buffer testbench
.include ../spice/refbuf.sp
.include ../spice/pfd.sp
.include ../spice/pump.sp

* defaults for a run by hand, the corner overrides them
.param vdd=0.7 wire_scale=1 res_scale=1 cap_scale=1
.param offset=0 skew=0 ovr_en_level=0 ovr_up_level=0

* supplies, one each to split the power
Vdd_pfd vdd_pfd 0 {vdd}
Vdd_buf vdd_buf 0 {vdd}
Vdd_bench vdd 0 {vdd}
Vhalf half 0 {vdd/2}

* reference path
Vref ref_src 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
Rref ref_src ref_in 1k
Cw_ref_in ref_in 0 {0.2f*5*wire_scale} $ 5 um pad route
Xrefbuf ref_in ref vdd_buf 0 refbuf
Cw_ref ref 0 {0.2f*10*wire_scale} $ 10 um

* divider output stage stand-in, 300 ps wide pulse
Vdiv div_src 0 pulse({vdd} 0 {1n+skew+offset} 30p 30p 300p 4n)
Rdiv div_src div_in 1k
Cw_div_in div_in 0 {0.15f*wire_scale}
Nmp_div fdiv div_in vdd vdd pmos_lvt l=20n nfin=2
Nmn_div fdiv div_in 0 0 nmos_lvt l=20n nfin=2
Cw_fdiv fdiv 0 {0.2f*10*wire_scale} $ 10 um

* override levels
* ovr_en starts high for 0.4 ns to clear both flip-flops, because the operating point
* can leave either of them set and the PFD would then run a full cycle off.
Vovr_en ovr_en_src 0 pwl(0 {vdd} 0.4n {vdd} 0.43n {vdd*ovr_en_level})
Vovr_up ovr_up_src 0 {vdd*ovr_up_level}
Rovr_en ovr_en_src ovr_en 1k
Rovr_up ovr_up_src ovr_up 1k
Cw_ovr_en ovr_en 0 {0.2f*20*wire_scale} $ 20 um from the controller
Cw_ovr_up ovr_up 0 {0.2f*20*wire_scale} $ 20 um from the controller

Xpfd ref fdiv ovr_en ovr_up up upb dn dnb vdd_pfd 0 pfd

* charge pump at code 27
Vdd_pump vdd_pump 0 {vdd}
Ibias vdd ibias 10u
Vctrl vctrl_src 0 0.35
Rctrl vctrl_src vctrl 10
Cw_vctrl vctrl 0 {0.2f*40*wire_scale} $ 40 um
Vcode_on code_src 0 {vdd}
Rcode code_src code_on 1k
Cw_code code_on 0 {0.2f*20*wire_scale} $ 20 um from the controller
Xpump up upb dn dnb 0 code_on code_on 0 code_on code_on vctrl ibias vdd_pump 0 pump
Cw_up up 0 {0.2f*5*wire_scale} $ 5 um
Cw_upb upb 0 {0.2f*5*wire_scale} $ 5 um
Cw_dn dn 0 {0.2f*5*wire_scale} $ 5 um
Cw_dnb dnb 0 {0.2f*5*wire_scale} $ 5 um

.control

* zero the path skew at the PFD pins
tran 1p 11n
meas tran t_ref when v(ref)=v(half) rise=1 td=8.5n
meas tran t_div when v(fdiv)=v(half) rise=1 td=8.5n
let path_skew = t_ref - t_div
alterparam skew = $&path_skew
reset
destroy all

* zero offset
tran 1p 11n
meas tran t_ref_in when v(ref_in)=v(half) rise=1 td=8.5n
meas tran t_ref when v(ref)=v(half) rise=1 td=8.5n
meas tran t_div when v(fdiv)=v(half) rise=1 td=8.5n
meas tran up_rise when v(up)=v(half) rise=1 td=8.5n
meas tran up_fall when v(up)=v(half) fall=1 td=8.5n
meas tran upb_fall when v(upb)=v(half) fall=1 td=8.5n
meas tran upb_rise when v(upb)=v(half) rise=1 td=8.5n
meas tran dn_rise when v(dn)=v(half) rise=1 td=8.5n
meas tran dn_fall when v(dn)=v(half) fall=1 td=8.5n
meas tran dnb_fall when v(dnb)=v(half) fall=1 td=8.5n
meas tran dnb_rise when v(dnb)=v(half) rise=1 td=8.5n
meas tran up_peak max v(up) from=8.5n to=10n
meas tran dn_peak max v(dn) from=8.5n to=10n
meas tran i_pfd avg i(Vdd_pfd) from=5n to=9n
meas tran i_buf avg i(Vdd_buf) from=5n to=9n
meas tran i_pump avg i(Vdd_pump) from=5n to=9n
meas tran q_cycle integ i(Vctrl) from=7n to=11n
let offset_check_ps = (t_div - t_ref)*1e12
let up_width = up_fall - up_rise
let dn_width = dn_fall - dn_rise
let reset_pulse_ps = 0.5e12*(up_width + dn_width)
let up_width_0_ps = up_width*1e12
let dn_width_0_ps = dn_width*1e12
let net_width_0 = (up_width - dn_width)*1e12
let pfd_delay_ps = (up_rise - t_ref)*1e12
let pfd_delay_dn_ps = (dn_rise - t_div)*1e12
let refbuf_delay_ps = (t_ref - t_ref_in)*1e12
let up_skew_rise_ps = (up_rise - upb_fall)*1e12
let up_skew_fall_ps = (up_fall - upb_rise)*1e12
let dn_skew_rise_ps = (dn_rise - dnb_fall)*1e12
let dn_skew_fall_ps = (dn_fall - dnb_rise)*1e12
let up_peak_pct = 100*up_peak/v(vdd)[0]
let dn_peak_pct = 100*dn_peak/v(vdd)[0]
let pfd_power_uw = -1e6*i_pfd*v(vdd)[0]
let refbuf_power_uw = -1e6*i_buf*v(vdd)[0]
let pump_power_uw = -1e6*i_pump*v(vdd)[0]
let pump_charge_0_fc = 1e15*q_cycle
print offset_check_ps reset_pulse_ps up_width_0_ps dn_width_0_ps net_width_0 pfd_delay_ps pfd_delay_dn_ps refbuf_delay_ps
print up_skew_rise_ps up_skew_fall_ps dn_skew_rise_ps dn_skew_fall_ps up_peak_pct dn_peak_pct
print pfd_power_uw refbuf_power_uw pump_power_uw pump_charge_0_fc
destroy all

* offset sweep, fdiv late for a positive offset
* dead_zone_ps is the largest offset whose net width is under half the offset, 0 if none.
let dead_zone_ps = 0
foreach sign -1 1
  foreach magnitude 5 10 20 50 100 200
    let offset_s = $sign*$magnitude*1e-12
    alterparam offset = $&offset_s
    reset
    tran 1p 11n
    meas tran up_rise when v(up)=v(half) rise=1 td=8.5n
    meas tran up_fall when v(up)=v(half) fall=1 td=8.5n
    meas tran dn_rise when v(dn)=v(half) rise=1 td=8.5n
    meas tran dn_fall when v(dn)=v(half) fall=1 td=8.5n
    let net = (up_fall - up_rise - dn_fall + dn_rise)*1e12
    if abs(net) lt 0.5*$magnitude
      if $magnitude gt dead_zone_ps
        let dead_zone_ps = $magnitude
      end
    end
    if $sign lt 0
      echo "net_width_m$magnitude = $&net"
    else
      echo "net_width_p$magnitude = $&net"
    end
    destroy all
  end
end
print dead_zone_ps

* override, ref and fdiv keep running
alterparam offset = 0
alterparam ovr_en_level = 1
foreach level 1 0
  alterparam ovr_up_level = $level
  reset
  tran 1p 11n
  meas tran up_min min v(up) from=0.5n to=10n
  meas tran up_max max v(up) from=0.5n to=10n
  meas tran dn_min min v(dn) from=0.5n to=10n
  meas tran dn_max max v(dn) from=0.5n to=10n
  meas tran upb_min min v(upb) from=0.5n to=10n
  meas tran upb_max max v(upb) from=0.5n to=10n
  meas tran dnb_min min v(dnb) from=0.5n to=10n
  meas tran dnb_max max v(dnb) from=0.5n to=10n
  let high = 0.9*v(vdd)[0]
  let low = 0.1*v(vdd)[0]
  if $level gt 0
    let ovr_up_ok = (up_min gt high) & (upb_max lt low) & (dn_max lt low) & (dnb_min gt high)
    print ovr_up_ok
  else
    let ovr_dn_ok = (up_max lt low) & (upb_min gt high) & (dn_min gt high) & (dnb_max lt low)
    print ovr_dn_ok
  end
  destroy all
end
.endc
.end
