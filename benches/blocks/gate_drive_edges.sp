gate drive and power stage, open loop with the edge current set cycle by cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gate_drive.sp
.include ../../circuits/power_stage.sp

* slow corner: ss with .temp -40, fast corner: ff with .temp 85, capacitors and resistors at typical

* profile 1: peak current stepped from pk0 to pk1 at cycle kstep by one longer on-time
* profile 2: peak current ramped from 0 to pk1 over five cycles from kstep at on-time ton0, as after the soft-start's
* release with the output low (vout about 0.3 v), and no pulse before kstep
* profile 3: constant peak pk0 and on-time ton0, so the valley is pk0 less the rise over ton0
.param profile=1
.param supply=5.25
.param pk0=0.148
.param pk1=0.25
.param ton0=3.5n
.param kstep=20
.param cycles=30
.param period=10n
.param delay=1n
.param edge=100p
.param vout=1.8
.param inductance=60n
* the current's cycle lags pwm by about the gate drive's delay
.param lag=0.5n
.param rise={(supply-vout)/inductance}
.csparam supply={supply}
.csparam period={period}
.csparam delay={delay}
.csparam kstep={kstep}
.csparam cycles={cycles}

* peak and valley of cycle k, and the on-time that joins them
.func peak(k) {profile==2 ? pk1*min(max((k-kstep+1)/5, 0), 1) : (profile==1 ? (k<kstep ? pk0 : pk1) : pk0)}
.func valley(k) {profile==2 ? (k<kstep ? 0 : peak(k)-rise*ton0) : (profile==1 ? (k<=kstep ? pk0 : pk1)-rise*ton0 : pk0-rise*ton0)}
.func ontime(k) {profile==2 ? (k<kstep ? 0 : ton0) : (peak(k)-valley(k))/rise}
.func cycle(t) {floor((t-delay)/period)}
.func phase(t) {t-delay-cycle(t)*period}

* supplies, rails from ideal sources
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}
rcin vin cin 0.07
ccin cin 0 33n

* pwm with 100 ps ramps, through 1 kohm and 10 ff
bpwm pwm_source 0 v=time<delay ? 0 : supply/3*min(max(phase(time)/edge, 0), 1)*min(max((ontime(cycle(time))-phase(time))/edge, 0), 1)
rpwm pwm_source pwm 1k
cpwm pwm 0 10f
ven en_source 0 {supply/3}
ren en_source drv_en 1k
cen drv_en 0 10f

xgd vin vm2 vm1 0 pwm drv_en lx top_on mid_up bot_on gate_drive
xps vin vm2 vm1 0 lx top_on mid_up bot_on power_stage

* inductor current as a source, since 60 nh holds its current through an edge
* it rises from the valley over the on-time and falls to the next valley over the rest of the cycle
binductor lx 0 i=time<delay+lag ? valley(0) : (phase(time-lag)<ontime(cycle(time-lag))
+ ? valley(cycle(time-lag))+rise*phase(time-lag)
+ : peak(cycle(time-lag))+(valley(cycle(time-lag)+1)-peak(cycle(time-lag)))*(phase(time-lag)-ontime(cycle(time-lag)))/(period-ontime(cycle(time-lag))))

.control
set num_threads=1
let stop = delay + cycles*period
tran 0.1n $&stop 0 0.1n

let h1 = supply/6
let h3 = 5*supply/6

* every cycle: lx at gb's rise, gb's rise and bot_on's rise after gt's rise, the time by which na_off leads gb,
* the time from lx falling through 1 v to gb's rise, and the delay's control voltage
* the falling-edge window runs from 0.1 ns before gt rises to 2 ns after, the rising-edge window from 1 ns
* before gt falls to 1.5 ns after, and both skip the first five cycles
let fall = 0*time
let rise = 0*time
let k = 1
while k lt cycles
  let t0 = delay + k*period
  let gtr = -1
  let gtf = -1
  let gbr = -1
  meas tran gtr when v(xps.xbridge.gt)=$&h3 rise=1 td=$&t0
  meas tran gtf when v(xps.xbridge.gt)=$&h3 fall=1 td=$&t0
  meas tran gbr when v(xps.xbridge.gb)=$&h1 rise=1 td=$&t0
  meas tran lxg find v(lx) when v(xps.xbridge.gb)=$&h1 rise=1 td=$&t0
  meas tran bor when v(bot_on)=$&h1 rise=1 td=$&t0
  meas tran naf when v(xps.na_off)=$&h1 fall=1 td=$&t0
  meas tran lxf when v(lx)=1 fall=1 td=$&t0
  meas tran ctl find v(xgd.xtiming.hold) when v(xps.xbridge.gt)=$&h3 rise=1 td=$&t0
  let gb_after_gt_ps = 1e12*(gbr - gtr)
  let bot_on_after_gt_ps = 1e12*(bor - gtr)
  let na_off_lead_ps = 1e12*(gbr - naf)
  let gb_after_lx_ps = 1e12*(gbr - lxf)
  if gtr gt t0 and gtr lt t0 + period
    echo "cycle $&k lx_at_gb_rise_v = $&lxg gb_after_gt_ps = $&gb_after_gt_ps bot_on_after_gt_ps = $&bot_on_after_gt_ps na_off_lead_ps = $&na_off_lead_ps gb_after_lx_ps = $&gb_after_lx_ps hold_v = $&ctl"
  end
  if k ge 5
    if gtr gt t0 and gtr lt t0 + period
      let fall = fall + (time ge gtr - 0.1n)*(time lt gtr + 2n)
    end
    if gtf gt t0 and gtf lt t0 + period
      let rise = rise + (time ge gtf - 1n)*(time lt gtf + 1.5n)
    end
  end
  let k = k + 1
end

* terminal pairs of every device
let xgd_xtiming_xnan1_dg = abs(v(xgd.xtiming.pn)-v(pwm))
let xgd_xtiming_xnan1_ds = abs(v(xgd.xtiming.pn)-v(xgd.xtiming.nx))
let xgd_xtiming_xnan1_db = abs(v(xgd.xtiming.pn)-0)
let xgd_xtiming_xnan1_gs = abs(v(pwm)-v(xgd.xtiming.nx))
let xgd_xtiming_xnan1_gb = abs(v(pwm)-0)
let xgd_xtiming_xnan1_sb = abs(v(xgd.xtiming.nx)-0)
let xgd_xtiming_xnan2_dg = abs(v(xgd.xtiming.nx)-v(drv_en))
let xgd_xtiming_xnan2_ds = abs(v(xgd.xtiming.nx)-0)
let xgd_xtiming_xnan2_gs = abs(v(drv_en)-0)
let xgd_xtiming_xnap1_dg = abs(v(xgd.xtiming.pn)-v(pwm))
let xgd_xtiming_xnap1_ds = abs(v(xgd.xtiming.pn)-v(vm1))
let xgd_xtiming_xnap1_gs = abs(v(pwm)-v(vm1))
let xgd_xtiming_xnap2_dg = abs(v(xgd.xtiming.pn)-v(drv_en))
let xgd_xtiming_xnap2_ds = abs(v(xgd.xtiming.pn)-v(vm1))
let xgd_xtiming_xnap2_gs = abs(v(drv_en)-v(vm1))
let xgd_xtiming_xhsn_dg = abs(v(xgd.hs)-v(xgd.xtiming.pn))
let xgd_xtiming_xhsn_ds = abs(v(xgd.hs)-0)
let xgd_xtiming_xhsn_gs = abs(v(xgd.xtiming.pn)-0)
let xgd_xtiming_xhsp_dg = abs(v(xgd.xtiming.hx)-v(xgd.xtiming.pn))
let xgd_xtiming_xhsp_ds = abs(v(xgd.xtiming.hx)-v(vm1))
let xgd_xtiming_xhsp_gs = abs(v(xgd.xtiming.pn)-v(vm1))
let xgd_xtiming_xhss_dg = abs(v(xgd.hs)-0)
let xgd_xtiming_xhss_ds = abs(v(xgd.hs)-v(xgd.xtiming.hx))
let xgd_xtiming_xhss_gs = abs(0-v(xgd.xtiming.hx))
let xgd_xtiming_xep_dg = abs(v(xgd.xtiming.e)-v(xgd.xtiming.pn))
let xgd_xtiming_xep_ds = abs(v(xgd.xtiming.e)-v(vm1))
let xgd_xtiming_xep_gs = abs(v(xgd.xtiming.pn)-v(vm1))
let xgd_xtiming_xen_dg = abs(v(xgd.xtiming.e)-v(xgd.xtiming.pn))
let xgd_xtiming_xen_ds = abs(v(xgd.xtiming.e)-v(xgd.xtiming.ex))
let xgd_xtiming_xen_db = abs(v(xgd.xtiming.e)-0)
let xgd_xtiming_xen_gs = abs(v(xgd.xtiming.pn)-v(xgd.xtiming.ex))
let xgd_xtiming_xen_gb = abs(v(xgd.xtiming.pn)-0)
let xgd_xtiming_xen_sb = abs(v(xgd.xtiming.ex)-0)
let xgd_xtiming_xes_dg = abs(v(xgd.xtiming.ex)-v(xgd.xtiming.hold))
let xgd_xtiming_xes_ds = abs(v(xgd.xtiming.ex)-0)
let xgd_xtiming_xes_gs = abs(v(xgd.xtiming.hold)-0)
let xgd_xtiming_xbn_dg = abs(v(bot_on)-v(xgd.xtiming.e))
let xgd_xtiming_xbn_ds = abs(v(bot_on)-0)
let xgd_xtiming_xbn_gs = abs(v(xgd.xtiming.e)-0)
let xgd_xtiming_xbp_dg = abs(v(bot_on)-v(xgd.xtiming.e))
let xgd_xtiming_xbp_ds = abs(v(bot_on)-v(vm1))
let xgd_xtiming_xbp_gs = abs(v(xgd.xtiming.e)-v(vm1))
let xgd_xtiming_xwa_dg = abs(v(xgd.xtiming.hold)-v(bot_on))
let xgd_xtiming_xwa_ds = abs(v(xgd.xtiming.hold)-v(xgd.xtiming.wx))
let xgd_xtiming_xwa_db = abs(v(xgd.xtiming.hold)-0)
let xgd_xtiming_xwa_gs = abs(v(bot_on)-v(xgd.xtiming.wx))
let xgd_xtiming_xwa_gb = abs(v(bot_on)-0)
let xgd_xtiming_xwa_sb = abs(v(xgd.xtiming.wx)-0)
let xgd_xtiming_xwb_dg = abs(v(xgd.xtiming.wx)-v(xgd.sense))
let xgd_xtiming_xwb_ds = abs(v(xgd.xtiming.wx)-0)
let xgd_xtiming_xwb_gs = abs(v(xgd.sense)-0)
let xgd_xtiming_xbleed_dg = abs(v(xgd.xtiming.hold)-0)
let xgd_xtiming_xbleed_ds = abs(v(xgd.xtiming.hold)-v(vm1))
let xgd_xtiming_xrp_dg = abs(v(xgd.xtiming.ramp)-v(xgd.xtiming.pn))
let xgd_xtiming_xrp_ds = abs(v(xgd.xtiming.ramp)-v(vm1))
let xgd_xtiming_xrp_gs = abs(v(xgd.xtiming.pn)-v(vm1))
let xgd_xtiming_xrn_dg = abs(v(xgd.xtiming.ramp)-v(bot_on))
let xgd_xtiming_xrn_ds = abs(v(xgd.xtiming.ramp)-0)
let xgd_xtiming_xrn_gs = abs(v(bot_on)-0)
let xgd_xtiming_xm1n_dg = abs(v(xgd.xtiming.mx)-v(xgd.shift))
let xgd_xtiming_xm1n_ds = abs(v(xgd.xtiming.mx)-v(vm1))
let xgd_xtiming_xm1n_gs = abs(v(xgd.shift)-v(vm1))
let xgd_xtiming_xm1p_dg = abs(v(xgd.xtiming.m1)-v(xgd.shift))
let xgd_xtiming_xm1p_ds = abs(v(xgd.xtiming.m1)-v(vm2))
let xgd_xtiming_xm1p_gs = abs(v(xgd.shift)-v(vm2))
let xgd_xtiming_xm2n_dg = abs(v(mid_up)-v(xgd.xtiming.m1))
let xgd_xtiming_xm2n_ds = abs(v(mid_up)-v(vm1))
let xgd_xtiming_xm2n_gs = abs(v(xgd.xtiming.m1)-v(vm1))
let xgd_xtiming_xm2p_dg = abs(v(mid_up)-v(xgd.xtiming.m1))
let xgd_xtiming_xm2p_ds = abs(v(mid_up)-v(vm2))
let xgd_xtiming_xm2p_gs = abs(v(xgd.xtiming.m1)-v(vm2))
let xgd_xdetect_xrst_dg = abs(v(xgd.sense)-v(bot_on))
let xgd_xdetect_xrst_ds = abs(v(xgd.sense)-0)
let xgd_xdetect_xrst_gs = abs(v(bot_on)-0)
let xgd_xshift_mid_xinn_dg = abs(v(xgd.xshift_mid.xa)-v(xgd.hs))
let xgd_xshift_mid_xinn_ds = abs(v(xgd.xshift_mid.xa)-0)
let xgd_xshift_mid_xinn_gs = abs(v(xgd.hs)-0)
let xgd_xshift_mid_xinp_dg = abs(v(xgd.xshift_mid.xa)-v(xgd.hs))
let xgd_xshift_mid_xinp_ds = abs(v(xgd.xshift_mid.xa)-v(vm1))
let xgd_xshift_mid_xinp_gs = abs(v(xgd.hs)-v(vm1))
let xgd_xshift_mid_xbufn_dg = abs(v(xgd.xshift_mid.xb)-v(xgd.xshift_mid.xa))
let xgd_xshift_mid_xbufn_ds = abs(v(xgd.xshift_mid.xb)-0)
let xgd_xshift_mid_xbufn_gs = abs(v(xgd.xshift_mid.xa)-0)
let xgd_xshift_mid_xbufp_dg = abs(v(xgd.xshift_mid.xb)-v(xgd.xshift_mid.xa))
let xgd_xshift_mid_xbufp_ds = abs(v(xgd.xshift_mid.xb)-v(vm1))
let xgd_xshift_mid_xbufp_gs = abs(v(xgd.xshift_mid.xa)-v(vm1))
let xgd_xshift_mid_xcna_dg = abs(v(xgd.xshift_mid.za)-v(vm1))
let xgd_xshift_mid_xcna_ds = abs(v(xgd.xshift_mid.za)-v(xgd.xshift_mid.xa))
let xgd_xshift_mid_xcna_gs = abs(v(vm1)-v(xgd.xshift_mid.xa))
let xgd_xshift_mid_xcpa_dg = abs(v(xgd.xshift_mid.za)-v(vm1))
let xgd_xshift_mid_xcpa_ds = abs(v(xgd.xshift_mid.za)-v(xgd.xshift_mid.a))
let xgd_xshift_mid_xcpa_gs = abs(v(vm1)-v(xgd.xshift_mid.a))
let xgd_xshift_mid_xcnb_dg = abs(v(xgd.xshift_mid.zb)-v(vm1))
let xgd_xshift_mid_xcnb_ds = abs(v(xgd.xshift_mid.zb)-v(xgd.xshift_mid.xb))
let xgd_xshift_mid_xcnb_gs = abs(v(vm1)-v(xgd.xshift_mid.xb))
let xgd_xshift_mid_xcpb_dg = abs(v(xgd.xshift_mid.zb)-v(vm1))
let xgd_xshift_mid_xcpb_ds = abs(v(xgd.xshift_mid.zb)-v(xgd.xshift_mid.b))
let xgd_xshift_mid_xcpb_gs = abs(v(vm1)-v(xgd.xshift_mid.b))
let xgd_xshift_mid_xlpa_dg = abs(v(xgd.xshift_mid.a)-v(xgd.xshift_mid.b))
let xgd_xshift_mid_xlpa_ds = abs(v(xgd.xshift_mid.a)-v(vm2))
let xgd_xshift_mid_xlpa_gs = abs(v(xgd.xshift_mid.b)-v(vm2))
let xgd_xshift_mid_xlpb_dg = abs(v(xgd.xshift_mid.b)-v(xgd.xshift_mid.a))
let xgd_xshift_mid_xlpb_ds = abs(v(xgd.xshift_mid.b)-v(vm2))
let xgd_xshift_mid_xlpb_gs = abs(v(xgd.xshift_mid.a)-v(vm2))
let xgd_xshift_mid_xlna_dg = abs(v(xgd.xshift_mid.a)-v(xgd.xshift_mid.b))
let xgd_xshift_mid_xlna_ds = abs(v(xgd.xshift_mid.a)-v(vm1))
let xgd_xshift_mid_xlna_gs = abs(v(xgd.xshift_mid.b)-v(vm1))
let xgd_xshift_mid_xlnb_dg = abs(v(xgd.xshift_mid.b)-v(xgd.xshift_mid.a))
let xgd_xshift_mid_xlnb_ds = abs(v(xgd.xshift_mid.b)-v(vm1))
let xgd_xshift_mid_xlnb_gs = abs(v(xgd.xshift_mid.a)-v(vm1))
let xgd_xshift_mid_xoutn_dg = abs(v(xgd.shift)-v(xgd.xshift_mid.a))
let xgd_xshift_mid_xoutn_ds = abs(v(xgd.shift)-v(vm1))
let xgd_xshift_mid_xoutn_gs = abs(v(xgd.xshift_mid.a)-v(vm1))
let xgd_xshift_mid_xoutp_dg = abs(v(xgd.shift)-v(xgd.xshift_mid.a))
let xgd_xshift_mid_xoutp_ds = abs(v(xgd.shift)-v(vm2))
let xgd_xshift_mid_xoutp_gs = abs(v(xgd.xshift_mid.a)-v(vm2))
let xgd_xshift_top_xinn_dg = abs(v(xgd.xshift_top.xa)-v(xgd.shift))
let xgd_xshift_top_xinn_ds = abs(v(xgd.xshift_top.xa)-v(vm1))
let xgd_xshift_top_xinn_gs = abs(v(xgd.shift)-v(vm1))
let xgd_xshift_top_xinp_dg = abs(v(xgd.xshift_top.xa)-v(xgd.shift))
let xgd_xshift_top_xinp_ds = abs(v(xgd.xshift_top.xa)-v(vm2))
let xgd_xshift_top_xinp_gs = abs(v(xgd.shift)-v(vm2))
let xgd_xshift_top_xbufn_dg = abs(v(xgd.xshift_top.xb)-v(xgd.xshift_top.xa))
let xgd_xshift_top_xbufn_ds = abs(v(xgd.xshift_top.xb)-v(vm1))
let xgd_xshift_top_xbufn_gs = abs(v(xgd.xshift_top.xa)-v(vm1))
let xgd_xshift_top_xbufp_dg = abs(v(xgd.xshift_top.xb)-v(xgd.xshift_top.xa))
let xgd_xshift_top_xbufp_ds = abs(v(xgd.xshift_top.xb)-v(vm2))
let xgd_xshift_top_xbufp_gs = abs(v(xgd.xshift_top.xa)-v(vm2))
let xgd_xshift_top_xcna_dg = abs(v(xgd.xshift_top.za)-v(vm2))
let xgd_xshift_top_xcna_ds = abs(v(xgd.xshift_top.za)-v(xgd.xshift_top.xa))
let xgd_xshift_top_xcna_gs = abs(v(vm2)-v(xgd.xshift_top.xa))
let xgd_xshift_top_xcpa_dg = abs(v(xgd.xshift_top.za)-v(vm2))
let xgd_xshift_top_xcpa_ds = abs(v(xgd.xshift_top.za)-v(xgd.xshift_top.a))
let xgd_xshift_top_xcpa_gs = abs(v(vm2)-v(xgd.xshift_top.a))
let xgd_xshift_top_xcnb_dg = abs(v(xgd.xshift_top.zb)-v(vm2))
let xgd_xshift_top_xcnb_ds = abs(v(xgd.xshift_top.zb)-v(xgd.xshift_top.xb))
let xgd_xshift_top_xcnb_gs = abs(v(vm2)-v(xgd.xshift_top.xb))
let xgd_xshift_top_xcpb_dg = abs(v(xgd.xshift_top.zb)-v(vm2))
let xgd_xshift_top_xcpb_ds = abs(v(xgd.xshift_top.zb)-v(xgd.xshift_top.b))
let xgd_xshift_top_xcpb_gs = abs(v(vm2)-v(xgd.xshift_top.b))
let xgd_xshift_top_xlpa_dg = abs(v(xgd.xshift_top.a)-v(xgd.xshift_top.b))
let xgd_xshift_top_xlpa_ds = abs(v(xgd.xshift_top.a)-v(vin))
let xgd_xshift_top_xlpa_gs = abs(v(xgd.xshift_top.b)-v(vin))
let xgd_xshift_top_xlpb_dg = abs(v(xgd.xshift_top.b)-v(xgd.xshift_top.a))
let xgd_xshift_top_xlpb_ds = abs(v(xgd.xshift_top.b)-v(vin))
let xgd_xshift_top_xlpb_gs = abs(v(xgd.xshift_top.a)-v(vin))
let xgd_xshift_top_xlna_dg = abs(v(xgd.xshift_top.a)-v(xgd.xshift_top.b))
let xgd_xshift_top_xlna_ds = abs(v(xgd.xshift_top.a)-v(vm2))
let xgd_xshift_top_xlna_gs = abs(v(xgd.xshift_top.b)-v(vm2))
let xgd_xshift_top_xlnb_dg = abs(v(xgd.xshift_top.b)-v(xgd.xshift_top.a))
let xgd_xshift_top_xlnb_ds = abs(v(xgd.xshift_top.b)-v(vm2))
let xgd_xshift_top_xlnb_gs = abs(v(xgd.xshift_top.a)-v(vm2))
let xgd_xshift_top_xoutn_dg = abs(v(top_on)-v(xgd.xshift_top.a))
let xgd_xshift_top_xoutn_ds = abs(v(top_on)-v(vm2))
let xgd_xshift_top_xoutn_gs = abs(v(xgd.xshift_top.a)-v(vm2))
let xgd_xshift_top_xoutp_dg = abs(v(top_on)-v(xgd.xshift_top.a))
let xgd_xshift_top_xoutp_ds = abs(v(top_on)-v(vin))
let xgd_xshift_top_xoutp_gs = abs(v(xgd.xshift_top.a)-v(vin))
let xps_xtop_xp1_dg = abs(v(xps.xtop.s1)-v(top_on))
let xps_xtop_xp1_ds = abs(v(xps.xtop.s1)-v(vin))
let xps_xtop_xp1_gs = abs(v(top_on)-v(vin))
let xps_xtop_xn1_dg = abs(v(xps.xtop.s1)-v(top_on))
let xps_xtop_xn1_ds = abs(v(xps.xtop.s1)-v(vm2))
let xps_xtop_xn1_gs = abs(v(top_on)-v(vm2))
let xps_xtop_xp2_dg = abs(v(xps.xtop.s2)-v(xps.xtop.s1))
let xps_xtop_xp2_ds = abs(v(xps.xtop.s2)-v(vin))
let xps_xtop_xp2_gs = abs(v(xps.xtop.s1)-v(vin))
let xps_xtop_xn2_dg = abs(v(xps.xtop.s2)-v(xps.xtop.s1))
let xps_xtop_xn2_ds = abs(v(xps.xtop.s2)-v(vm2))
let xps_xtop_xn2_gs = abs(v(xps.xtop.s1)-v(vm2))
let xps_xtop_xp3_dg = abs(v(xps.xtop.s3)-v(xps.xtop.s2))
let xps_xtop_xp3_ds = abs(v(xps.xtop.s3)-v(vin))
let xps_xtop_xp3_gs = abs(v(xps.xtop.s2)-v(vin))
let xps_xtop_xn3_dg = abs(v(xps.xtop.s3)-v(xps.xtop.s2))
let xps_xtop_xn3_ds = abs(v(xps.xtop.s3)-v(vm2))
let xps_xtop_xn3_gs = abs(v(xps.xtop.s2)-v(vm2))
let xps_xtop_xp4_dg = abs(v(xps.pa_on)-v(xps.xtop.s3))
let xps_xtop_xp4_ds = abs(v(xps.pa_on)-v(vin))
let xps_xtop_xp4_gs = abs(v(xps.xtop.s3)-v(vin))
let xps_xtop_xn4_dg = abs(v(xps.pa_on)-v(xps.xtop.s3))
let xps_xtop_xn4_ds = abs(v(xps.pa_on)-v(vm2))
let xps_xtop_xn4_gs = abs(v(xps.xtop.s3)-v(vm2))
let xps_xmid_xp1_dg = abs(v(xps.xmid.s1)-v(mid_up))
let xps_xmid_xp1_ds = abs(v(xps.xmid.s1)-v(vm2))
let xps_xmid_xp1_gs = abs(v(mid_up)-v(vm2))
let xps_xmid_xn1_dg = abs(v(xps.xmid.s1)-v(mid_up))
let xps_xmid_xn1_ds = abs(v(xps.xmid.s1)-v(vm1))
let xps_xmid_xn1_gs = abs(v(mid_up)-v(vm1))
let xps_xmid_xp2_dg = abs(v(xps.xmid.s2)-v(xps.xmid.s1))
let xps_xmid_xp2_ds = abs(v(xps.xmid.s2)-v(vm2))
let xps_xmid_xp2_gs = abs(v(xps.xmid.s1)-v(vm2))
let xps_xmid_xn2_dg = abs(v(xps.xmid.s2)-v(xps.xmid.s1))
let xps_xmid_xn2_ds = abs(v(xps.xmid.s2)-v(vm1))
let xps_xmid_xn2_gs = abs(v(xps.xmid.s1)-v(vm1))
let xps_xmid_xp3_dg = abs(v(xps.gm_down)-v(xps.xmid.s2))
let xps_xmid_xp3_ds = abs(v(xps.gm_down)-v(vm2))
let xps_xmid_xp3_gs = abs(v(xps.xmid.s2)-v(vm2))
let xps_xmid_xn3_dg = abs(v(xps.gm_down)-v(xps.xmid.s2))
let xps_xmid_xn3_ds = abs(v(xps.gm_down)-v(vm1))
let xps_xmid_xn3_gs = abs(v(xps.xmid.s2)-v(vm1))
let xps_xbot_xp1_dg = abs(v(xps.xbot.s1)-v(bot_on))
let xps_xbot_xp1_ds = abs(v(xps.xbot.s1)-v(vm1))
let xps_xbot_xp1_gs = abs(v(bot_on)-v(vm1))
let xps_xbot_xn1_dg = abs(v(xps.xbot.s1)-v(bot_on))
let xps_xbot_xn1_ds = abs(v(xps.xbot.s1)-0)
let xps_xbot_xn1_gs = abs(v(bot_on)-0)
let xps_xbot_xp2_dg = abs(v(xps.xbot.s2)-v(xps.xbot.s1))
let xps_xbot_xp2_ds = abs(v(xps.xbot.s2)-v(vm1))
let xps_xbot_xp2_gs = abs(v(xps.xbot.s1)-v(vm1))
let xps_xbot_xn2_dg = abs(v(xps.xbot.s2)-v(xps.xbot.s1))
let xps_xbot_xn2_ds = abs(v(xps.xbot.s2)-0)
let xps_xbot_xn2_gs = abs(v(xps.xbot.s1)-0)
let xps_xbot_xp3_dg = abs(v(xps.na_off)-v(xps.xbot.s2))
let xps_xbot_xp3_ds = abs(v(xps.na_off)-v(vm1))
let xps_xbot_xp3_gs = abs(v(xps.xbot.s2)-v(vm1))
let xps_xbot_xn3_dg = abs(v(xps.na_off)-v(xps.xbot.s2))
let xps_xbot_xn3_ds = abs(v(xps.na_off)-0)
let xps_xbot_xn3_gs = abs(v(xps.xbot.s2)-0)
let xps_xbridge_xpa_dg = abs(v(xps.xbridge.x1)-v(xps.xbridge.gt))
let xps_xbridge_xpa_ds = abs(v(xps.xbridge.x1)-v(vin))
let xps_xbridge_xpa_gs = abs(v(xps.xbridge.gt)-v(vin))
let xps_xbridge_xpb_dg = abs(v(xps.xbridge.x2)-v(vm2))
let xps_xbridge_xpb_ds = abs(v(xps.xbridge.x2)-v(xps.xbridge.x1))
let xps_xbridge_xpb_gs = abs(v(vm2)-v(xps.xbridge.x1))
let xps_xbridge_xpc_dg = abs(v(lx)-v(xps.xbridge.gm))
let xps_xbridge_xpc_ds = abs(v(lx)-v(xps.xbridge.x2))
let xps_xbridge_xpc_gs = abs(v(xps.xbridge.gm)-v(xps.xbridge.x2))
let xps_xbridge_xnc_dg = abs(v(lx)-v(xps.xbridge.gm))
let xps_xbridge_xnc_ds = abs(v(lx)-v(xps.xbridge.y2))
let xps_xbridge_xnc_gs = abs(v(xps.xbridge.gm)-v(xps.xbridge.y2))
let xps_xbridge_xnb_dg = abs(v(xps.xbridge.y2)-v(vm1))
let xps_xbridge_xnb_ds = abs(v(xps.xbridge.y2)-v(xps.xbridge.y1))
let xps_xbridge_xnb_gs = abs(v(vm1)-v(xps.xbridge.y1))
let xps_xbridge_xna_dg = abs(v(xps.xbridge.y1)-v(xps.xbridge.gb))
let xps_xbridge_xna_ds = abs(v(xps.xbridge.y1)-0)
let xps_xbridge_xna_gs = abs(v(xps.xbridge.gb)-0)
let xps_xbridge_xnp1_dg = abs(v(xps.xbridge.x1)-v(xps.xbridge.gt))
let xps_xbridge_xnp1_ds = abs(v(xps.xbridge.x1)-v(vm2))
let xps_xbridge_xnp1_gs = abs(v(xps.xbridge.gt)-v(vm2))
let xps_xbridge_xnp2_dg = abs(v(xps.xbridge.x2)-v(vm2))
let xps_xbridge_xnp2_ds = abs(v(xps.xbridge.x2)-v(xps.xbridge.gm))
let xps_xbridge_xnp2_gs = abs(v(vm2)-v(xps.xbridge.gm))
let xps_xbridge_xpn1_dg = abs(v(xps.xbridge.y1)-v(xps.xbridge.gb))
let xps_xbridge_xpn1_ds = abs(v(xps.xbridge.y1)-v(vm1))
let xps_xbridge_xpn1_gs = abs(v(xps.xbridge.gb)-v(vm1))
let xps_xbridge_xpn2_dg = abs(v(xps.xbridge.y2)-v(vm1))
let xps_xbridge_xpn2_ds = abs(v(xps.xbridge.y2)-v(xps.xbridge.gm))
let xps_xbridge_xpn2_gs = abs(v(vm1)-v(xps.xbridge.gm))
let xps_xbridge_xgtp_dg = abs(v(xps.xbridge.gt)-v(xps.pa_on))
let xps_xbridge_xgtp_ds = abs(v(xps.xbridge.gt)-v(vin))
let xps_xbridge_xgtp_gs = abs(v(xps.pa_on)-v(vin))
let xps_xbridge_xgtn_dg = abs(v(xps.xbridge.gt)-v(xps.pa_on))
let xps_xbridge_xgtn_ds = abs(v(xps.xbridge.gt)-v(vm2))
let xps_xbridge_xgtn_gs = abs(v(xps.pa_on)-v(vm2))
let xps_xbridge_xgmp_dg = abs(v(xps.xbridge.gmy)-v(xps.gm_down))
let xps_xbridge_xgmp_ds = abs(v(xps.xbridge.gmy)-v(vm2))
let xps_xbridge_xgmp_gs = abs(v(xps.gm_down)-v(vm2))
let xps_xbridge_xgmcp_dg = abs(v(xps.xbridge.gm)-v(xps.xbridge.gmcp))
let xps_xbridge_xgmcp_ds = abs(v(xps.xbridge.gm)-v(xps.xbridge.gmy))
let xps_xbridge_xgmcp_gs = abs(v(xps.xbridge.gmcp)-v(xps.xbridge.gmy))
let xps_xbridge_xgmn_dg = abs(v(xps.xbridge.gmx)-v(xps.gm_down))
let xps_xbridge_xgmn_ds = abs(v(xps.xbridge.gmx)-v(vm1))
let xps_xbridge_xgmn_gs = abs(v(xps.gm_down)-v(vm1))
let xps_xbridge_xgmcn_dg = abs(v(xps.xbridge.gm)-v(xps.xbridge.gmcn))
let xps_xbridge_xgmcn_ds = abs(v(xps.xbridge.gm)-v(xps.xbridge.gmx))
let xps_xbridge_xgmcn_gs = abs(v(xps.xbridge.gmcn)-v(xps.xbridge.gmx))
let xps_xbridge_xgbp_dg = abs(v(xps.xbridge.gb)-v(xps.na_off))
let xps_xbridge_xgbp_ds = abs(v(xps.xbridge.gb)-v(vm1))
let xps_xbridge_xgbp_gs = abs(v(xps.na_off)-v(vm1))
let xps_xbridge_xgbn_dg = abs(v(xps.xbridge.gb)-v(xps.na_off))
let xps_xbridge_xgbn_ds = abs(v(xps.xbridge.gb)-0)
let xps_xbridge_xgbn_gs = abs(v(xps.na_off)-0)
let xps_xbridge_xgrst_dg = abs(v(xps.xbridge.gsense)-v(xps.xbridge.gb))
let xps_xbridge_xgrst_ds = abs(v(xps.xbridge.gsense)-0)
let xps_xbridge_xgrst_gs = abs(v(xps.xbridge.gb)-0)
let xps_xbridge_xgin_dg = abs(v(xps.xbridge.glow)-v(xps.xbridge.gsense))
let xps_xbridge_xgin_ds = abs(v(xps.xbridge.glow)-0)
let xps_xbridge_xgin_gs = abs(v(xps.xbridge.gsense)-0)
let xps_xbridge_xgip_dg = abs(v(xps.xbridge.glow)-v(xps.xbridge.gsense))
let xps_xbridge_xgip_ds = abs(v(xps.xbridge.glow)-v(vm1))
let xps_xbridge_xgip_gs = abs(v(xps.xbridge.gsense)-v(vm1))
let xps_xbridge_xgon_dg = abs(v(xps.xbridge.ghold)-v(xps.xbridge.glow))
let xps_xbridge_xgon_ds = abs(v(xps.xbridge.ghold)-0)
let xps_xbridge_xgon_gs = abs(v(xps.xbridge.glow)-0)
let xps_xbridge_xgop_dg = abs(v(xps.xbridge.ghold)-v(xps.xbridge.glow))
let xps_xbridge_xgop_ds = abs(v(xps.xbridge.ghold)-v(vm1))
let xps_xbridge_xgop_gs = abs(v(xps.xbridge.glow)-v(vm1))
let xps_xbridge_xguard_dg = abs(v(xps.xbridge.gb)-v(xps.xbridge.ghold))
let xps_xbridge_xguard_ds = abs(v(xps.xbridge.gb)-0)
let xps_xbridge_xguard_gs = abs(v(xps.xbridge.ghold)-0)
set pairs = ( xgd_xtiming_xnan1_dg xgd_xtiming_xnan1_ds xgd_xtiming_xnan1_db xgd_xtiming_xnan1_gs xgd_xtiming_xnan1_gb xgd_xtiming_xnan1_sb xgd_xtiming_xnan2_dg xgd_xtiming_xnan2_ds )
set pairs = ( $pairs xgd_xtiming_xnan2_gs xgd_xtiming_xnap1_dg xgd_xtiming_xnap1_ds xgd_xtiming_xnap1_gs xgd_xtiming_xnap2_dg xgd_xtiming_xnap2_ds xgd_xtiming_xnap2_gs xgd_xtiming_xhsn_dg )
set pairs = ( $pairs xgd_xtiming_xhsn_ds xgd_xtiming_xhsn_gs xgd_xtiming_xhsp_dg xgd_xtiming_xhsp_ds xgd_xtiming_xhsp_gs xgd_xtiming_xhss_dg xgd_xtiming_xhss_ds xgd_xtiming_xhss_gs )
set pairs = ( $pairs xgd_xtiming_xep_dg xgd_xtiming_xep_ds xgd_xtiming_xep_gs xgd_xtiming_xen_dg xgd_xtiming_xen_ds xgd_xtiming_xen_db xgd_xtiming_xen_gs xgd_xtiming_xen_gb )
set pairs = ( $pairs xgd_xtiming_xen_sb xgd_xtiming_xes_dg xgd_xtiming_xes_ds xgd_xtiming_xes_gs xgd_xtiming_xbn_dg xgd_xtiming_xbn_ds xgd_xtiming_xbn_gs xgd_xtiming_xbp_dg )
set pairs = ( $pairs xgd_xtiming_xbp_ds xgd_xtiming_xbp_gs xgd_xtiming_xwa_dg xgd_xtiming_xwa_ds xgd_xtiming_xwa_db xgd_xtiming_xwa_gs xgd_xtiming_xwa_gb xgd_xtiming_xwa_sb )
set pairs = ( $pairs xgd_xtiming_xwb_dg xgd_xtiming_xwb_ds xgd_xtiming_xwb_gs xgd_xtiming_xbleed_dg xgd_xtiming_xbleed_ds xgd_xtiming_xrp_dg xgd_xtiming_xrp_ds xgd_xtiming_xrp_gs )
set pairs = ( $pairs xgd_xtiming_xrn_dg xgd_xtiming_xrn_ds xgd_xtiming_xrn_gs xgd_xtiming_xm1n_dg xgd_xtiming_xm1n_ds xgd_xtiming_xm1n_gs xgd_xtiming_xm1p_dg xgd_xtiming_xm1p_ds )
set pairs = ( $pairs xgd_xtiming_xm1p_gs xgd_xtiming_xm2n_dg xgd_xtiming_xm2n_ds xgd_xtiming_xm2n_gs xgd_xtiming_xm2p_dg xgd_xtiming_xm2p_ds xgd_xtiming_xm2p_gs xgd_xdetect_xrst_dg )
set pairs = ( $pairs xgd_xdetect_xrst_ds xgd_xdetect_xrst_gs xgd_xshift_mid_xinn_dg xgd_xshift_mid_xinn_ds xgd_xshift_mid_xinn_gs xgd_xshift_mid_xinp_dg xgd_xshift_mid_xinp_ds xgd_xshift_mid_xinp_gs )
set pairs = ( $pairs xgd_xshift_mid_xbufn_dg xgd_xshift_mid_xbufn_ds xgd_xshift_mid_xbufn_gs xgd_xshift_mid_xbufp_dg xgd_xshift_mid_xbufp_ds xgd_xshift_mid_xbufp_gs xgd_xshift_mid_xcna_dg xgd_xshift_mid_xcna_ds )
set pairs = ( $pairs xgd_xshift_mid_xcna_gs xgd_xshift_mid_xcpa_dg xgd_xshift_mid_xcpa_ds xgd_xshift_mid_xcpa_gs xgd_xshift_mid_xcnb_dg xgd_xshift_mid_xcnb_ds xgd_xshift_mid_xcnb_gs xgd_xshift_mid_xcpb_dg )
set pairs = ( $pairs xgd_xshift_mid_xcpb_ds xgd_xshift_mid_xcpb_gs xgd_xshift_mid_xlpa_dg xgd_xshift_mid_xlpa_ds xgd_xshift_mid_xlpa_gs xgd_xshift_mid_xlpb_dg xgd_xshift_mid_xlpb_ds xgd_xshift_mid_xlpb_gs )
set pairs = ( $pairs xgd_xshift_mid_xlna_dg xgd_xshift_mid_xlna_ds xgd_xshift_mid_xlna_gs xgd_xshift_mid_xlnb_dg xgd_xshift_mid_xlnb_ds xgd_xshift_mid_xlnb_gs xgd_xshift_mid_xoutn_dg xgd_xshift_mid_xoutn_ds )
set pairs = ( $pairs xgd_xshift_mid_xoutn_gs xgd_xshift_mid_xoutp_dg xgd_xshift_mid_xoutp_ds xgd_xshift_mid_xoutp_gs xgd_xshift_top_xinn_dg xgd_xshift_top_xinn_ds xgd_xshift_top_xinn_gs xgd_xshift_top_xinp_dg )
set pairs = ( $pairs xgd_xshift_top_xinp_ds xgd_xshift_top_xinp_gs xgd_xshift_top_xbufn_dg xgd_xshift_top_xbufn_ds xgd_xshift_top_xbufn_gs xgd_xshift_top_xbufp_dg xgd_xshift_top_xbufp_ds xgd_xshift_top_xbufp_gs )
set pairs = ( $pairs xgd_xshift_top_xcna_dg xgd_xshift_top_xcna_ds xgd_xshift_top_xcna_gs xgd_xshift_top_xcpa_dg xgd_xshift_top_xcpa_ds xgd_xshift_top_xcpa_gs xgd_xshift_top_xcnb_dg xgd_xshift_top_xcnb_ds )
set pairs = ( $pairs xgd_xshift_top_xcnb_gs xgd_xshift_top_xcpb_dg xgd_xshift_top_xcpb_ds xgd_xshift_top_xcpb_gs xgd_xshift_top_xlpa_dg xgd_xshift_top_xlpa_ds xgd_xshift_top_xlpa_gs xgd_xshift_top_xlpb_dg )
set pairs = ( $pairs xgd_xshift_top_xlpb_ds xgd_xshift_top_xlpb_gs xgd_xshift_top_xlna_dg xgd_xshift_top_xlna_ds xgd_xshift_top_xlna_gs xgd_xshift_top_xlnb_dg xgd_xshift_top_xlnb_ds xgd_xshift_top_xlnb_gs )
set pairs = ( $pairs xgd_xshift_top_xoutn_dg xgd_xshift_top_xoutn_ds xgd_xshift_top_xoutn_gs xgd_xshift_top_xoutp_dg xgd_xshift_top_xoutp_ds xgd_xshift_top_xoutp_gs )
set pairs = ( $pairs xps_xtop_xp1_dg xps_xtop_xp1_ds xps_xtop_xp1_gs xps_xtop_xn1_dg xps_xtop_xn1_ds xps_xtop_xn1_gs xps_xtop_xp2_dg xps_xtop_xp2_ds )
set pairs = ( $pairs xps_xtop_xp2_gs xps_xtop_xn2_dg xps_xtop_xn2_ds xps_xtop_xn2_gs xps_xtop_xp3_dg xps_xtop_xp3_ds xps_xtop_xp3_gs xps_xtop_xn3_dg )
set pairs = ( $pairs xps_xtop_xn3_ds xps_xtop_xn3_gs xps_xtop_xp4_dg xps_xtop_xp4_ds xps_xtop_xp4_gs xps_xtop_xn4_dg xps_xtop_xn4_ds xps_xtop_xn4_gs )
set pairs = ( $pairs xps_xmid_xp1_dg xps_xmid_xp1_ds xps_xmid_xp1_gs xps_xmid_xn1_dg xps_xmid_xn1_ds xps_xmid_xn1_gs xps_xmid_xp2_dg xps_xmid_xp2_ds )
set pairs = ( $pairs xps_xmid_xp2_gs xps_xmid_xn2_dg xps_xmid_xn2_ds xps_xmid_xn2_gs xps_xmid_xp3_dg xps_xmid_xp3_ds xps_xmid_xp3_gs xps_xmid_xn3_dg )
set pairs = ( $pairs xps_xmid_xn3_ds xps_xmid_xn3_gs xps_xbot_xp1_dg xps_xbot_xp1_ds xps_xbot_xp1_gs xps_xbot_xn1_dg xps_xbot_xn1_ds xps_xbot_xn1_gs )
set pairs = ( $pairs xps_xbot_xp2_dg xps_xbot_xp2_ds xps_xbot_xp2_gs xps_xbot_xn2_dg xps_xbot_xn2_ds xps_xbot_xn2_gs xps_xbot_xp3_dg xps_xbot_xp3_ds )
set pairs = ( $pairs xps_xbot_xp3_gs xps_xbot_xn3_dg xps_xbot_xn3_ds xps_xbot_xn3_gs xps_xbridge_xpa_dg xps_xbridge_xpa_ds xps_xbridge_xpa_gs xps_xbridge_xpb_dg )
set pairs = ( $pairs xps_xbridge_xpb_ds xps_xbridge_xpb_gs xps_xbridge_xpc_dg xps_xbridge_xpc_ds xps_xbridge_xpc_gs xps_xbridge_xnc_dg xps_xbridge_xnc_ds xps_xbridge_xnc_gs )
set pairs = ( $pairs xps_xbridge_xnb_dg xps_xbridge_xnb_ds xps_xbridge_xnb_gs xps_xbridge_xna_dg xps_xbridge_xna_ds xps_xbridge_xna_gs xps_xbridge_xnp1_dg xps_xbridge_xnp1_ds )
set pairs = ( $pairs xps_xbridge_xnp1_gs xps_xbridge_xnp2_dg xps_xbridge_xnp2_ds xps_xbridge_xnp2_gs xps_xbridge_xpn1_dg xps_xbridge_xpn1_ds xps_xbridge_xpn1_gs xps_xbridge_xpn2_dg )
set pairs = ( $pairs xps_xbridge_xpn2_ds xps_xbridge_xpn2_gs xps_xbridge_xgtp_dg xps_xbridge_xgtp_ds xps_xbridge_xgtp_gs xps_xbridge_xgtn_dg xps_xbridge_xgtn_ds xps_xbridge_xgtn_gs )
set pairs = ( $pairs xps_xbridge_xgmp_dg xps_xbridge_xgmp_ds xps_xbridge_xgmp_gs xps_xbridge_xgmcp_dg xps_xbridge_xgmcp_ds xps_xbridge_xgmcp_gs xps_xbridge_xgmn_dg xps_xbridge_xgmn_ds )
set pairs = ( $pairs xps_xbridge_xgmn_gs xps_xbridge_xgmcn_dg xps_xbridge_xgmcn_ds xps_xbridge_xgmcn_gs xps_xbridge_xgbp_dg xps_xbridge_xgbp_ds xps_xbridge_xgbp_gs xps_xbridge_xgbn_dg )
set pairs = ( $pairs xps_xbridge_xgbn_ds xps_xbridge_xgbn_gs xps_xbridge_xgrst_dg xps_xbridge_xgrst_ds xps_xbridge_xgrst_gs xps_xbridge_xgin_dg xps_xbridge_xgin_ds xps_xbridge_xgin_gs )
set pairs = ( $pairs xps_xbridge_xgip_dg xps_xbridge_xgip_ds xps_xbridge_xgip_gs xps_xbridge_xgon_dg xps_xbridge_xgon_ds xps_xbridge_xgon_gs xps_xbridge_xgop_dg xps_xbridge_xgop_ds )
set pairs = ( $pairs xps_xbridge_xgop_gs xps_xbridge_xguard_dg xps_xbridge_xguard_ds xps_xbridge_xguard_gs )
let fall = fall gt 0
let rise = rise gt 0
foreach edge fall rise
  let peak = 0
  set peak_pair = none
  foreach pair $pairs
    let value = vecmax($pair*$edge)
    if value > peak
      let peak = value
      set peak_pair = $pair
    end
  end
  echo "{$edge}_peak_v = $&peak at $peak_pair"
  foreach pair $pairs
    let value = vecmax($pair*$edge)
    if value > 2.2
      echo "{$edge} over the peak limit: $pair $&value"
    end
  end
end

rusage totalcputime
.endc
.end
