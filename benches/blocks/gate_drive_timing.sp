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
write gate_drive_timing.raw all
shell PYTHONPATH=../.. python3 -m tavmeas.blocks gate_drive_timing.sp gate_drive_timing.raw --name gate_drive --mask window --steady steady

rusage totalcputime
rusage time
.endc
.end
