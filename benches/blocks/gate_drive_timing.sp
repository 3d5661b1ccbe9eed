gate drive timing against a driven lx
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gate_drive.sp

.param supply=5.25
.param period=10n
.param ontime=4n
.param delay=1n
.param edge=100p
.csparam supply={supply}
.csparam period={period}
.csparam ontime={ontime}
.csparam delay={delay}

* rails
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}

* pwm and enable through 1 kohm and 10 ff
vpwm pwm_source 0 pulse(0 {supply/3} {delay} {edge} {edge} {ontime-edge} {period})
rpwm pwm_source pwm 1k
cpwm pwm 0 10f
ven en_source 0 {supply/3}
ren en_source drv_en 1k
cen drv_en 0 10f

* lx about 0.9 ns after each pwm edge: two cycles at 100 ma (0.3 ns fall, -0.4 v undershoot),
* one at 5 ma (0.8 ns fall) and one in which lx never rises
.param r0={delay+0.9n} f0={delay+ontime+0.85n}
vlx lx 0 pwl(0 0
+ {r0} 0 {r0+0.5n} {supply} {f0} {supply} {f0+0.3n} -0.4 {f0+0.6n} 0
+ {r0+period} 0 {r0+period+0.5n} {supply} {f0+period} {supply} {f0+period+0.3n} -0.4 {f0+period+0.6n} 0
+ {r0+2*period} 0 {r0+2*period+0.5n} {supply} {f0+2*period} {supply} {f0+2*period+0.8n} 0)

xgd vin vm2 vm1 0 pwm drv_en lx top_on mid_up bot_on gate_drive

* driver inputs
ctop top_on vm2 5f
cmid mid_up vm1 5f
cbot bot_on 0 5f

.save i(vvin) i(vvm1) i(vvm2) v(bot_on) v(drv_en) v(lx) v(mid_up) v(pwm) v(top_on) v(vin) v(vm1) v(vm2)
+ v(xgd.hs) v(xgd.sense) v(xgd.shift) v(xgd.xshift_mid.a) v(xgd.xshift_mid.b) v(xgd.xshift_mid.xa)
+ v(xgd.xshift_mid.xb) v(xgd.xshift_mid.za) v(xgd.xshift_mid.zb) v(xgd.xshift_top.a) v(xgd.xshift_top.b)
+ v(xgd.xshift_top.xa) v(xgd.xshift_top.xb) v(xgd.xshift_top.za) v(xgd.xshift_top.zb) v(xgd.xtiming.e)
+ v(xgd.xtiming.ex) v(xgd.xtiming.hold) v(xgd.xtiming.wx) v(xgd.xtiming.hx) v(xgd.xtiming.m1) v(xgd.xtiming.nx)
+ v(xgd.xtiming.ramp) v(xgd.xtiming.pn) v(xgd.xtiming.mx)

.control
set num_threads=1
tran 0.1n 41n 0 0.1n
let h1 = supply/6
let h2 = supply/2
let h3 = 5*supply/6

* edges of the second cycle (100 ma)
let t0 = delay + period - 0.5n
meas tran top_rise trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(top_on) val=$&h3 rise=1 td=$&t0
meas tran mid_rise trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(mid_up) val=$&h2 rise=1 td=$&t0
meas tran bot_fall trig v(pwm) val=$&h1 rise=1 td=$&t0 targ v(bot_on) val=$&h1 fall=1 td=$&t0
meas tran top_fall trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(top_on) val=$&h3 fall=1 td=$&t0
meas tran mid_fall trig v(pwm) val=$&h1 fall=1 td=$&t0 targ v(mid_up) val=$&h2 fall=1 td=$&t0
let pwm_to_top_rise_ns = 1e9*top_rise
let pwm_to_mid_rise_ns = 1e9*mid_rise
let pwm_to_bot_fall_ns = 1e9*bot_fall
let pwm_to_top_fall_ns = 1e9*top_fall
let pwm_to_mid_fall_ns = 1e9*mid_fall
let dead_rise_ns = 1e9*(top_rise - bot_fall)
let mid_lag_ns = 1e9*(mid_rise - top_rise)
let mid_skew_fall_ns = 1e9*(mid_fall - top_fall)
echo "pwm_to_top_rise_ns = $&pwm_to_top_rise_ns"
echo "pwm_to_mid_rise_ns = $&pwm_to_mid_rise_ns"
echo "pwm_to_bot_fall_ns = $&pwm_to_bot_fall_ns"
echo "pwm_to_top_fall_ns = $&pwm_to_top_fall_ns"
echo "pwm_to_mid_fall_ns = $&pwm_to_mid_fall_ns"
echo "dead_rise_ns = $&dead_rise_ns"
echo "mid_lag_ns = $&mid_lag_ns"
echo "mid_skew_fall_ns = $&mid_skew_fall_ns"

* falling edge: bot_on's release from pwm's fall and the delay's control node in each cycle
* lx is still high when bot_on rises, so each cycle lengthens the delay until the guard in the bridge would hold gb
let k = 1
while k le 3
  let t0 = delay + k*period - 0.5n
  meas tran pwmf when v(pwm)=$&h1 fall=1 td=$&t0
  meas tran botr when v(bot_on)=$&h1 rise=1 td=$&t0
  meas tran held find v(xgd.xtiming.hold) when v(pwm)=$&h1 fall=1 td=$&t0
  let release_ns = 1e9*(botr - pwmf)
  echo "cycle $&k release_ns = $&release_ns hold_v = $&held"
  let k = k + 1
end

meas tran sense_max max v(xgd.sense)
echo "sense_max_v = $&sense_max"

* supply currents over the four cycles
meas tran ivin avg i(vvin) from=$&delay to=41n
meas tran ivm2 avg i(vvm2) from=$&delay to=41n
meas tran ivm1 avg i(vvm1) from=$&delay to=41n
let vin_ua = -1e6*ivin
let vm2_ua = -1e6*ivm2
let vm1_ua = -1e6*ivm1
echo "vin_ua = $&vin_ua"
echo "vm2_ua = $&vm2_ua"
echo "vm1_ua = $&vm1_ua"

* terminal pairs of every device, steady more than 2.5 ns after a pwm edge
let phase = time - delay - floor((time - delay)/period)*period
let since = phase - ontime*(phase ge ontime)
let window = time ge delay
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
echo "peak at $peak_pair, steady at $held_pair"

rusage totalcputime
rusage time
.endc
.end
