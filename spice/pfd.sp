* Phase-frequency detector, TSPC flip-flops with NAND reset
.subckt pfd ref fdiv ovr_en ovr_up up upb dn dnb vdd vss

* up flip-flop
Nmp_xu1 xu_s rst vdd vdd pmos_lvt l=20n nfin=2 $ blocks the precharge while reset is asserted
Nmp_xu2 xu ref xu_s vdd pmos_lvt l=20n nfin=2
Nmn_xu xu rst vss vss nmos_lvt l=20n nfin=2
Nmp_yu yu xu vdd vdd pmos_lvt l=20n nfin=2 $ must win over the keeper NMOS at reset
Nmn_yu1 yu ref yu_s vss nmos_lvt l=20n nfin=3 $ 3 fins for a short clock-to-up delay
Nmn_yu2 yu_s xu vss vss nmos_lvt l=20n nfin=3
Cw_xu_s xu_s vss {0.15f*wire_scale}
Cw_xu xu vss {0.15f*wire_scale}
Cw_yu yu vss {0.15f*wire_scale}
Cw_yu_s yu_s vss {0.15f*wire_scale}

* dn flip-flop
Nmp_xd1 xd_s rst vdd vdd pmos_lvt l=20n nfin=2
Nmp_xd2 xd fdiv xd_s vdd pmos_lvt l=20n nfin=2
Nmn_xd xd rst vss vss nmos_lvt l=20n nfin=2
Nmp_yd yd xd vdd vdd pmos_lvt l=20n nfin=2
Nmn_yd1 yd fdiv yd_s vss nmos_lvt l=20n nfin=3
Nmn_yd2 yd_s xd vss vss nmos_lvt l=20n nfin=3
Cw_xd_s xd_s vss {0.15f*wire_scale}
Cw_xd xd vss {0.15f*wire_scale}
Cw_yd yd vss {0.15f*wire_scale}
Cw_yd_s yd_s vss {0.15f*wire_scale}

* true state
Nmp_qu qu yu vdd vdd pmos_lvt l=20n nfin=3 $ fast enough that upb keeps up with up
Nmn_qu qu yu vss vss nmos_lvt l=20n nfin=3
Nmp_qd qd yd vdd vdd pmos_lvt l=20n nfin=3
Nmn_qd qd yd vss vss nmos_lvt l=20n nfin=3

* state keepers
* The keepers hold yu and yd while the clock is low, so the state survives a stopped
* divider and the operating point has no floating node.
Nmp_ku yu qu vdd vdd pmos_lvt l=40n nfin=1 $ long and single fin so the clock stack overrides it
Nmn_ku yu qu vss vss nmos_lvt l=40n nfin=1
Nmp_kd yd qd vdd vdd pmos_lvt l=40n nfin=1
Nmn_kd yd qd vss vss nmos_lvt l=40n nfin=1
Cw_qu qu vss {0.15f*wire_scale}
Cw_qd qd vss {0.15f*wire_scale}

* reset, also held while the override is on
Nmp_rb1 rstb qu vdd vdd pmos_lvt l=20n nfin=1
Nmp_rb2 rstb qd vdd vdd pmos_lvt l=20n nfin=1
Nmn_rb1 rstb qu rb_s vss nmos_lvt l=20n nfin=1 $ weak stack, part of the reset delay
Nmn_rb2 rb_s qd vss vss nmos_lvt l=20n nfin=1
Nmp_rd1 rst_m rstb vdd vdd pmos_lvt l=40n nfin=1 $ slow pair stretches the reset pulse to about 60 ps
Nmn_rd1 rst_m rstb vss vss nmos_lvt l=40n nfin=1
Nmp_rd2 rstb_d rst_m vdd vdd pmos_lvt l=40n nfin=1
Nmn_rd2 rstb_d rst_m vss vss nmos_lvt l=40n nfin=1
Nmp_r1 rst rstb_d vdd vdd pmos_lvt l=20n nfin=2 $ drives four gates and the route
Nmp_r2 rst ovr_enb vdd vdd pmos_lvt l=20n nfin=1
Nmn_r1 rst rstb_d r_s vss nmos_lvt l=20n nfin=2
Nmn_r2 r_s ovr_enb vss vss nmos_lvt l=20n nfin=2
Cw_rstb rstb vss {0.15f*wire_scale}
Cw_rb_s rb_s vss {0.15f*wire_scale}
Cw_rst_m rst_m vss {0.15f*wire_scale}
Cw_rstb_d rstb_d vss {0.15f*wire_scale}
Cw_rst rst vss {0.2f*2*wire_scale} $ 2 um, both flip-flops
Cw_r_s r_s vss {0.15f*wire_scale}

* override decode
Nmp_oe ovr_enb ovr_en vdd vdd pmos_lvt l=20n nfin=1 $ static controls, minimum size
Nmn_oe ovr_enb ovr_en vss vss nmos_lvt l=20n nfin=1
Nmp_fub1 force_upb ovr_en vdd vdd pmos_lvt l=20n nfin=1
Nmp_fub2 force_upb ovr_up vdd vdd pmos_lvt l=20n nfin=1
Nmn_fub1 force_upb ovr_en fub_s vss nmos_lvt l=20n nfin=1
Nmn_fub2 fub_s ovr_up vss vss nmos_lvt l=20n nfin=1
Nmp_fu force_up force_upb vdd vdd pmos_lvt l=20n nfin=1
Nmn_fu force_up force_upb vss vss nmos_lvt l=20n nfin=1
Nmp_fd1 fd_s ovr_enb vdd vdd pmos_lvt l=20n nfin=1
Nmp_fd2 force_dn ovr_up fd_s vdd pmos_lvt l=20n nfin=1
Nmn_fd1 force_dn ovr_enb vss vss nmos_lvt l=20n nfin=1
Nmn_fd2 force_dn ovr_up vss vss nmos_lvt l=20n nfin=1
Nmp_fdb force_dnb force_dn vdd vdd pmos_lvt l=20n nfin=1
Nmn_fdb force_dnb force_dn vss vss nmos_lvt l=20n nfin=1
Cw_ovr_enb ovr_enb vss {0.2f*2*wire_scale} $ 2 um
Cw_fub_s fub_s vss {0.15f*wire_scale}
Cw_fd_s fd_s vss {0.15f*wire_scale}
Cw_force_upb force_upb vss {0.15f*wire_scale}
Cw_force_up force_up vss {0.15f*wire_scale}
Cw_force_dnb force_dnb vss {0.15f*wire_scale}
Cw_force_dn force_dn vss {0.15f*wire_scale}

* delay match for the one-stage outputs
Nmp_tu yu_d vss yu vdd pmos_lvt l=40n nfin=1 $ stands in for the inverter ahead of the upb gate
Nmn_tu yu_d vdd yu vss nmos_lvt l=40n nfin=1
Nmp_td yd_d vss yd vdd pmos_lvt l=40n nfin=1
Nmn_td yd_d vdd yd vss nmos_lvt l=40n nfin=1
Cw_yu_d yu_d vss {0.15f*wire_scale}
Cw_yd_d yd_d vss {0.15f*wire_scale}

* up and upb
Nmp_up1 up yu_d vdd vdd pmos_lvt l=20n nfin=3 $ 24-fin pump switch gate plus route
Nmp_up2 up force_upb vdd vdd pmos_lvt l=20n nfin=1 $ static, override only
Nmn_up1 up yu_d up_s vss nmos_lvt l=20n nfin=3
Nmn_up2 up_s force_upb vss vss nmos_lvt l=20n nfin=3
Nmp_ub1 ub_s qu vdd vdd pmos_lvt l=20n nfin=3 $ series pair sized to match the up edges
Nmp_ub2 upb force_up ub_s vdd vdd pmos_lvt l=20n nfin=3
Nmn_ub1 upb qu vss vss nmos_lvt l=20n nfin=2
Nmn_ub2 upb force_up vss vss nmos_lvt l=20n nfin=1
Cw_up_s up_s vss {0.15f*wire_scale}
Cw_ub_s ub_s vss {0.15f*wire_scale}

* dn and dnb
Nmp_dn1 dn yd_d vdd vdd pmos_lvt l=20n nfin=3 $ same as up so the pulse widths match
Nmp_dn2 dn force_dnb vdd vdd pmos_lvt l=20n nfin=1
Nmn_dn1 dn yd_d dn_s vss nmos_lvt l=20n nfin=3
Nmn_dn2 dn_s force_dnb vss vss nmos_lvt l=20n nfin=3
Nmp_db1 db_s qd vdd vdd pmos_lvt l=20n nfin=3
Nmp_db2 dnb force_dn db_s vdd vdd pmos_lvt l=20n nfin=3
Nmn_db1 dnb qd vss vss nmos_lvt l=20n nfin=2
Nmn_db2 dnb force_dn vss vss nmos_lvt l=20n nfin=1
Cw_dn_s dn_s vss {0.15f*wire_scale}
Cw_db_s db_s vss {0.15f*wire_scale}
.ends pfd
