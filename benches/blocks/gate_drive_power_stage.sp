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
write gate_drive_power_stage.raw all
shell PYTHONPATH=../.. python3 -m tavmeas.blocks gate_drive_power_stage.sp gate_drive_power_stage.raw --name gate_drive --under xgd. --mask window --steady steady --over 2.2
shell PYTHONPATH=../.. python3 -m tavmeas.blocks gate_drive_power_stage.sp gate_drive_power_stage.raw --name power_stage --under xps. --mask window --steady steady --over 2.2

rusage totalcputime
rusage time
.endc
.end
