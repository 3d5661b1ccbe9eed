gate drive and power stage, open loop at fixed duty
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gate_drive.sp
.include ../../circuits/power_stage.sp

.param supply=5.25
.param iload=0.1
* about 1.8 v out at 100 ma, use 3.45n for the 5 ma run
.param ontime=4n
.param period=10n
.param delay=1n
.param edge=100p
.csparam supply={supply}
.csparam iload={iload}
.csparam ontime={ontime}
.csparam period={period}
.csparam delay={delay}

* supplies, rails from ideal sources
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}
rcin vin cin 0.07
ccin cin 0 33n

* pwm and enable through 1 kohm and 10 ff
vpwm pwm_source 0 pulse(0 {supply/3} {delay} {edge} {edge} {ontime-edge} {period})
rpwm pwm_source pwm 1k
cpwm pwm 0 10f
ven en_source 0 {supply/3}
ren en_source drv_en 1k
cen drv_en 0 10f

xgd vin vm2 vm1 0 pwm drv_en lx top_on mid_up bot_on gate_drive
xps vin vm2 vm1 0 lx top_on mid_up bot_on power_stage

* output filter and load
lout lx inductor 60n
rdcr inductor vsense 0.042
vsense vsense vout 0
cout vout esr 16n
resr esr 0 0.11
iload vout 0 {iload}

* the lx condition starts the inductor at the load current
.ic v(vout)=1.8 v(lx)={1.8+iload*0.042}

.save i(vvin) i(vvm1) i(vvm2) v(bot_on) v(drv_en) v(lx) v(mid_up) v(pwm) v(top_on) v(vin) v(vm1) v(vm2) v(vout)
+ v(xgd.hs) v(xgd.sense) v(xgd.shift) v(xgd.xshift_mid.a) v(xgd.xshift_mid.b) v(xgd.xshift_mid.xa)
+ v(xgd.xshift_mid.xb) v(xgd.xshift_mid.za) v(xgd.xshift_mid.zb) v(xgd.xshift_top.a) v(xgd.xshift_top.b)
+ v(xgd.xshift_top.xa) v(xgd.xshift_top.xb) v(xgd.xshift_top.za) v(xgd.xshift_top.zb) v(xgd.xtiming.e)
+ v(xgd.xtiming.ex) v(xgd.xtiming.hold) v(xgd.xtiming.wx) v(xgd.xtiming.hx) v(xgd.xtiming.m1) v(xgd.xtiming.nx)
+ v(xgd.xtiming.ramp) v(xgd.xtiming.pn) v(xps.xbridge.gsense) v(xps.xbridge.glow) v(xps.xbridge.ghold)
+ v(xps.gm_down) v(xps.na_off) v(xps.pa_on) v(xps.xbot.s1) v(xps.xbot.s2) v(xps.xbridge.gb) v(xps.xbridge.gm)
+ v(xps.xbridge.gt) v(xps.xbridge.x1) v(xps.xbridge.x2) v(xps.xbridge.y1) v(xps.xbridge.y2) v(xps.xmid.s1)
+ v(xps.xmid.s2) v(xps.xtop.s1) v(xps.xtop.s2) v(xps.xtop.s3) v(xgd.xtiming.mx) v(xps.xbridge.gmcn)
+ v(xps.xbridge.gmcp) v(xps.xbridge.gmx) v(xps.xbridge.gmy)

.control
set num_threads=1
tran 0.1n 300n 0 0.1n

* last ten cycles
let first = 20
let last = 29
let from = delay + first*period
let to = delay + (last+1)*period
let h1 = supply/6
let h2 = supply/2
let h3 = 5*supply/6

* output and efficiency
let pin = -v(vin)*i(vvin)
let pvm1 = -v(vm1)*i(vvm1)
let pvm2 = -v(vm2)*i(vvm2)
let pout = v(vout)*iload
meas tran pin_avg avg pin from=$&from to=$&to
meas tran pvm1_avg avg pvm1 from=$&from to=$&to
meas tran pvm2_avg avg pvm2 from=$&from to=$&to
meas tran pout_avg avg pout from=$&from to=$&to
meas tran vout_avg avg v(vout) from=$&from to=$&to
meas tran lx_low min v(lx) from=$&from to=$&to
let efficiency_pct = 100*pout_avg/(pin_avg+pvm1_avg+pvm2_avg)
let vm1_power_mw = 1000*pvm1_avg
let vm2_power_mw = 1000*pvm2_avg
echo "vout_v = $&vout_avg"
echo "efficiency_pct = $&efficiency_pct"
echo "vm1_power_mw = $&vm1_power_mw"
echo "vm2_power_mw = $&vm2_power_mw"
echo "lx_min_v = $&lx_low"

* lx when gb crosses vm1/2 rising, every cycle
let k = first
let lx_gb_high = -10
let lx_gb_low = 10
while k le last
  let t0 = delay + k*period
  meas tran lxg find v(lx) when v(xps.xbridge.gb)=$&h1 rise=1 td=$&t0
  if lxg > lx_gb_high
    let lx_gb_high = lxg
  end
  if lxg < lx_gb_low
    let lx_gb_low = lxg
  end
  let k = k + 1
end
echo "lx_at_gb_rise_max_v = $&lx_gb_high"
echo "lx_at_gb_rise_min_v = $&lx_gb_low"

* delays and dead times in the last cycle, at the driver inputs and at the gates
let t0 = delay + last*period - 0.5n
meas tran top_rise trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(top_on) val=$&h3 rise=1 td=$&t0
meas tran mid_rise trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(mid_up) val=$&h2 rise=1 td=$&t0
meas tran bot_fall trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(bot_on) val=$&h1 fall=1 td=$&t0
meas tran top_fall trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(top_on) val=$&h3 fall=1 td=$&t0
meas tran mid_fall trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(mid_up) val=$&h2 fall=1 td=$&t0
meas tran bot_rise trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(bot_on) val=$&h1 rise=1 td=$&t0
meas tran gb_fall trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(xps.xbridge.gb) val=$&h1 fall=1 td=$&t0
meas tran gt_fall trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(xps.xbridge.gt) val=$&h3 fall=1 td=$&t0
meas tran gm_rise trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(xps.xbridge.gm) val=$&h2 rise=1 td=$&t0
meas tran gt_rise trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(xps.xbridge.gt) val=$&h3 rise=1 td=$&t0
meas tran gm_fall trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(xps.xbridge.gm) val=$&h2 fall=1 td=$&t0
meas tran gb_rise trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(xps.xbridge.gb) val=$&h1 rise=1 td=$&t0
let pwm_to_top_rise_ns = 1e9*top_rise
let pwm_to_top_fall_ns = 1e9*top_fall
let pwm_to_mid_fall_ns = 1e9*mid_fall
let pwm_to_bot_fall_ns = 1e9*bot_fall
let dead_rise_ns = 1e9*(top_rise - bot_fall)
let mid_lag_ns = 1e9*(mid_rise - top_rise)
let mid_skew_fall_ns = 1e9*(mid_fall - top_fall)
let dead_fall_ns = 1e9*(bot_rise - top_fall)
let gate_dead_rise_ns = 1e9*(gt_fall - gb_fall)
let gate_mid_lag_ns = 1e9*(gm_rise - gt_fall)
let gate_dead_fall_ns = 1e9*(gb_rise - gt_rise)
let gate_mid_skew_fall_ns = 1e9*(gm_fall - gt_rise)
echo "pwm_to_top_rise_ns = $&pwm_to_top_rise_ns"
echo "pwm_to_top_fall_ns = $&pwm_to_top_fall_ns"
echo "pwm_to_mid_fall_ns = $&pwm_to_mid_fall_ns"
echo "pwm_to_bot_fall_ns = $&pwm_to_bot_fall_ns"
echo "dead_rise_ns = $&dead_rise_ns"
echo "mid_lag_ns = $&mid_lag_ns"
echo "mid_skew_fall_ns = $&mid_skew_fall_ns"
echo "dead_fall_ns = $&dead_fall_ns"
echo "gate_dead_rise_ns = $&gate_dead_rise_ns"
echo "gate_mid_lag_ns = $&gate_mid_lag_ns"
echo "gate_dead_fall_ns = $&gate_dead_fall_ns"
echo "gate_mid_skew_fall_ns = $&gate_mid_skew_fall_ns"

* terminal pairs of every device
* steady samples lie more than 2.5 ns after a pwm edge, which is 1 ns after lx and the gates settle
let phase = time - delay - floor((time - delay)/period)*period
let since = phase - ontime*(phase ge ontime)
let window = time ge from
let steady = window*(since gt 2.5n)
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
set xgd_pairs = ( xgd_xtiming_xnan1_dg xgd_xtiming_xnan1_ds xgd_xtiming_xnan1_db xgd_xtiming_xnan1_gs xgd_xtiming_xnan1_gb xgd_xtiming_xnan1_sb xgd_xtiming_xnan2_dg xgd_xtiming_xnan2_ds )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xnan2_gs xgd_xtiming_xnap1_dg xgd_xtiming_xnap1_ds xgd_xtiming_xnap1_gs xgd_xtiming_xnap2_dg xgd_xtiming_xnap2_ds xgd_xtiming_xnap2_gs xgd_xtiming_xhsn_dg )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xhsn_ds xgd_xtiming_xhsn_gs xgd_xtiming_xhsp_dg xgd_xtiming_xhsp_ds xgd_xtiming_xhsp_gs xgd_xtiming_xhss_dg xgd_xtiming_xhss_ds xgd_xtiming_xhss_gs )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xep_dg xgd_xtiming_xep_ds xgd_xtiming_xep_gs xgd_xtiming_xen_dg xgd_xtiming_xen_ds xgd_xtiming_xen_db xgd_xtiming_xen_gs xgd_xtiming_xen_gb )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xen_sb xgd_xtiming_xes_dg xgd_xtiming_xes_ds xgd_xtiming_xes_gs xgd_xtiming_xbn_dg xgd_xtiming_xbn_ds xgd_xtiming_xbn_gs xgd_xtiming_xbp_dg )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xbp_ds xgd_xtiming_xbp_gs xgd_xtiming_xwa_dg xgd_xtiming_xwa_ds xgd_xtiming_xwa_db xgd_xtiming_xwa_gs xgd_xtiming_xwa_gb xgd_xtiming_xwa_sb )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xwb_dg xgd_xtiming_xwb_ds xgd_xtiming_xwb_gs xgd_xtiming_xbleed_dg xgd_xtiming_xbleed_ds xgd_xtiming_xrp_dg xgd_xtiming_xrp_ds xgd_xtiming_xrp_gs )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xrn_dg xgd_xtiming_xrn_ds xgd_xtiming_xrn_gs xgd_xtiming_xm1n_dg xgd_xtiming_xm1n_ds xgd_xtiming_xm1n_gs xgd_xtiming_xm1p_dg xgd_xtiming_xm1p_ds )
set xgd_pairs = ( $xgd_pairs xgd_xtiming_xm1p_gs xgd_xtiming_xm2n_dg xgd_xtiming_xm2n_ds xgd_xtiming_xm2n_gs xgd_xtiming_xm2p_dg xgd_xtiming_xm2p_ds xgd_xtiming_xm2p_gs xgd_xdetect_xrst_dg )
set xgd_pairs = ( $xgd_pairs xgd_xdetect_xrst_ds xgd_xdetect_xrst_gs xgd_xshift_mid_xinn_dg xgd_xshift_mid_xinn_ds xgd_xshift_mid_xinn_gs xgd_xshift_mid_xinp_dg xgd_xshift_mid_xinp_ds xgd_xshift_mid_xinp_gs )
set xgd_pairs = ( $xgd_pairs xgd_xshift_mid_xbufn_dg xgd_xshift_mid_xbufn_ds xgd_xshift_mid_xbufn_gs xgd_xshift_mid_xbufp_dg xgd_xshift_mid_xbufp_ds xgd_xshift_mid_xbufp_gs xgd_xshift_mid_xcna_dg xgd_xshift_mid_xcna_ds )
set xgd_pairs = ( $xgd_pairs xgd_xshift_mid_xcna_gs xgd_xshift_mid_xcpa_dg xgd_xshift_mid_xcpa_ds xgd_xshift_mid_xcpa_gs xgd_xshift_mid_xcnb_dg xgd_xshift_mid_xcnb_ds xgd_xshift_mid_xcnb_gs xgd_xshift_mid_xcpb_dg )
set xgd_pairs = ( $xgd_pairs xgd_xshift_mid_xcpb_ds xgd_xshift_mid_xcpb_gs xgd_xshift_mid_xlpa_dg xgd_xshift_mid_xlpa_ds xgd_xshift_mid_xlpa_gs xgd_xshift_mid_xlpb_dg xgd_xshift_mid_xlpb_ds xgd_xshift_mid_xlpb_gs )
set xgd_pairs = ( $xgd_pairs xgd_xshift_mid_xlna_dg xgd_xshift_mid_xlna_ds xgd_xshift_mid_xlna_gs xgd_xshift_mid_xlnb_dg xgd_xshift_mid_xlnb_ds xgd_xshift_mid_xlnb_gs xgd_xshift_mid_xoutn_dg xgd_xshift_mid_xoutn_ds )
set xgd_pairs = ( $xgd_pairs xgd_xshift_mid_xoutn_gs xgd_xshift_mid_xoutp_dg xgd_xshift_mid_xoutp_ds xgd_xshift_mid_xoutp_gs xgd_xshift_top_xinn_dg xgd_xshift_top_xinn_ds xgd_xshift_top_xinn_gs xgd_xshift_top_xinp_dg )
set xgd_pairs = ( $xgd_pairs xgd_xshift_top_xinp_ds xgd_xshift_top_xinp_gs xgd_xshift_top_xbufn_dg xgd_xshift_top_xbufn_ds xgd_xshift_top_xbufn_gs xgd_xshift_top_xbufp_dg xgd_xshift_top_xbufp_ds xgd_xshift_top_xbufp_gs )
set xgd_pairs = ( $xgd_pairs xgd_xshift_top_xcna_dg xgd_xshift_top_xcna_ds xgd_xshift_top_xcna_gs xgd_xshift_top_xcpa_dg xgd_xshift_top_xcpa_ds xgd_xshift_top_xcpa_gs xgd_xshift_top_xcnb_dg xgd_xshift_top_xcnb_ds )
set xgd_pairs = ( $xgd_pairs xgd_xshift_top_xcnb_gs xgd_xshift_top_xcpb_dg xgd_xshift_top_xcpb_ds xgd_xshift_top_xcpb_gs xgd_xshift_top_xlpa_dg xgd_xshift_top_xlpa_ds xgd_xshift_top_xlpa_gs xgd_xshift_top_xlpb_dg )
set xgd_pairs = ( $xgd_pairs xgd_xshift_top_xlpb_ds xgd_xshift_top_xlpb_gs xgd_xshift_top_xlna_dg xgd_xshift_top_xlna_ds xgd_xshift_top_xlna_gs xgd_xshift_top_xlnb_dg xgd_xshift_top_xlnb_ds xgd_xshift_top_xlnb_gs )
set xgd_pairs = ( $xgd_pairs xgd_xshift_top_xoutn_dg xgd_xshift_top_xoutn_ds xgd_xshift_top_xoutn_gs xgd_xshift_top_xoutp_dg xgd_xshift_top_xoutp_ds xgd_xshift_top_xoutp_gs )
set xps_pairs = ( xps_xtop_xp1_dg xps_xtop_xp1_ds xps_xtop_xp1_gs xps_xtop_xn1_dg xps_xtop_xn1_ds xps_xtop_xn1_gs xps_xtop_xp2_dg xps_xtop_xp2_ds )
set xps_pairs = ( $xps_pairs xps_xtop_xp2_gs xps_xtop_xn2_dg xps_xtop_xn2_ds xps_xtop_xn2_gs xps_xtop_xp3_dg xps_xtop_xp3_ds xps_xtop_xp3_gs xps_xtop_xn3_dg )
set xps_pairs = ( $xps_pairs xps_xtop_xn3_ds xps_xtop_xn3_gs xps_xtop_xp4_dg xps_xtop_xp4_ds xps_xtop_xp4_gs xps_xtop_xn4_dg xps_xtop_xn4_ds xps_xtop_xn4_gs )
set xps_pairs = ( $xps_pairs xps_xmid_xp1_dg xps_xmid_xp1_ds xps_xmid_xp1_gs xps_xmid_xn1_dg xps_xmid_xn1_ds xps_xmid_xn1_gs xps_xmid_xp2_dg xps_xmid_xp2_ds )
set xps_pairs = ( $xps_pairs xps_xmid_xp2_gs xps_xmid_xn2_dg xps_xmid_xn2_ds xps_xmid_xn2_gs xps_xmid_xp3_dg xps_xmid_xp3_ds xps_xmid_xp3_gs xps_xmid_xn3_dg )
set xps_pairs = ( $xps_pairs xps_xmid_xn3_ds xps_xmid_xn3_gs xps_xbot_xp1_dg xps_xbot_xp1_ds xps_xbot_xp1_gs xps_xbot_xn1_dg xps_xbot_xn1_ds xps_xbot_xn1_gs )
set xps_pairs = ( $xps_pairs xps_xbot_xp2_dg xps_xbot_xp2_ds xps_xbot_xp2_gs xps_xbot_xn2_dg xps_xbot_xn2_ds xps_xbot_xn2_gs xps_xbot_xp3_dg xps_xbot_xp3_ds )
set xps_pairs = ( $xps_pairs xps_xbot_xp3_gs xps_xbot_xn3_dg xps_xbot_xn3_ds xps_xbot_xn3_gs xps_xbridge_xpa_dg xps_xbridge_xpa_ds xps_xbridge_xpa_gs xps_xbridge_xpb_dg )
set xps_pairs = ( $xps_pairs xps_xbridge_xpb_ds xps_xbridge_xpb_gs xps_xbridge_xpc_dg xps_xbridge_xpc_ds xps_xbridge_xpc_gs xps_xbridge_xnc_dg xps_xbridge_xnc_ds xps_xbridge_xnc_gs )
set xps_pairs = ( $xps_pairs xps_xbridge_xnb_dg xps_xbridge_xnb_ds xps_xbridge_xnb_gs xps_xbridge_xna_dg xps_xbridge_xna_ds xps_xbridge_xna_gs xps_xbridge_xnp1_dg xps_xbridge_xnp1_ds )
set xps_pairs = ( $xps_pairs xps_xbridge_xnp1_gs xps_xbridge_xnp2_dg xps_xbridge_xnp2_ds xps_xbridge_xnp2_gs xps_xbridge_xpn1_dg xps_xbridge_xpn1_ds xps_xbridge_xpn1_gs xps_xbridge_xpn2_dg )
set xps_pairs = ( $xps_pairs xps_xbridge_xpn2_ds xps_xbridge_xpn2_gs xps_xbridge_xgtp_dg xps_xbridge_xgtp_ds xps_xbridge_xgtp_gs xps_xbridge_xgtn_dg xps_xbridge_xgtn_ds xps_xbridge_xgtn_gs )
set xps_pairs = ( $xps_pairs xps_xbridge_xgmp_dg xps_xbridge_xgmp_ds xps_xbridge_xgmp_gs xps_xbridge_xgmcp_dg xps_xbridge_xgmcp_ds xps_xbridge_xgmcp_gs xps_xbridge_xgmn_dg xps_xbridge_xgmn_ds )
set xps_pairs = ( $xps_pairs xps_xbridge_xgmn_gs xps_xbridge_xgmcn_dg xps_xbridge_xgmcn_ds xps_xbridge_xgmcn_gs xps_xbridge_xgbp_dg xps_xbridge_xgbp_ds xps_xbridge_xgbp_gs xps_xbridge_xgbn_dg )
set xps_pairs = ( $xps_pairs xps_xbridge_xgbn_ds xps_xbridge_xgbn_gs xps_xbridge_xgrst_dg xps_xbridge_xgrst_ds xps_xbridge_xgrst_gs xps_xbridge_xgin_dg xps_xbridge_xgin_ds xps_xbridge_xgin_gs )
set xps_pairs = ( $xps_pairs xps_xbridge_xgip_dg xps_xbridge_xgip_ds xps_xbridge_xgip_gs xps_xbridge_xgon_dg xps_xbridge_xgon_ds xps_xbridge_xgon_gs xps_xbridge_xgop_dg xps_xbridge_xgop_ds )
set xps_pairs = ( $xps_pairs xps_xbridge_xgop_gs xps_xbridge_xguard_dg xps_xbridge_xguard_ds xps_xbridge_xguard_gs )
let peak = 0
let held = 0
set peak_pair = none
set held_pair = none
foreach pair $xgd_pairs
  let value = vecmax($pair*window)
  if value > peak
    let peak = value
    set peak_pair = $pair
  end
  let value = vecmax($pair*steady)
  if value > held
    let held = value
    set held_pair = $pair
  end
end
echo "gate_drive_peak_v = $&peak"
echo "gate_drive_steady_v = $&held"
echo "gate drive peak at $peak_pair, steady at $held_pair"
let peak = 0
let held = 0
foreach pair $xps_pairs
  let value = vecmax($pair*window)
  if value > peak
    let peak = value
    set peak_pair = $pair
  end
  let value = vecmax($pair*steady)
  if value > held
    let held = value
    set held_pair = $pair
  end
end
echo "power_stage_peak_v = $&peak"
echo "power_stage_steady_v = $&held"
echo "power stage peak at $peak_pair, steady at $held_pair"
foreach pair $xgd_pairs $xps_pairs
  let value = vecmax($pair*window)
  if value > 2.2
    echo "over the peak limit: $pair $&value"
  end
end

rusage totalcputime
rusage time
.endc
.end
