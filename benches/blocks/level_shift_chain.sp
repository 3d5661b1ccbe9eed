level shifters, bottom to middle to top domain
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/level_shift_mid.sp
.include ../../circuits/level_shift_top.sp

.param supply=5.25
.param period=200n
.csparam supply={supply}
.csparam period={period}

* rails
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}

* input through 1 kohm and 10 ff, high for the second half of each period
vsrc src 0 pulse(0 {supply/3} {period/2} 150p 150p {period/2} {period})
rsrc src in 1k
cin in 0 10f

* path to the drivers
xmid_fast in mid_fast vm2 vm1 0 level_shift_mid
xtop_fast mid_fast top_fast vin vm2 vm1 level_shift_top
ctop_fast top_fast vm2 5f

* path to the rail holder enables, whose switch gates load each output with about 2 pf
xmid_slow in mid_slow vm2 vm1 0 level_shift_mid
cmid_slow mid_slow vm1 2p
xtop_slow mid_slow top_slow vin vm2 vm1 level_shift_top
ctop_slow top_slow vm2 2p

.save i(vvin) i(vvm1) i(vvm2) v(in) v(mid_fast) v(mid_slow) v(top_fast) v(top_slow) v(vin) v(vm1)
+ v(vm2) v(xmid_fast.a) v(xmid_fast.b) v(xmid_fast.xa) v(xmid_fast.xb) v(xmid_fast.za)
+ v(xmid_fast.zb) v(xmid_slow.a) v(xmid_slow.b) v(xmid_slow.xa) v(xmid_slow.xb) v(xmid_slow.za)
+ v(xmid_slow.zb) v(xtop_fast.a) v(xtop_fast.b) v(xtop_fast.xa) v(xtop_fast.xb) v(xtop_fast.za)
+ v(xtop_fast.zb) v(xtop_slow.a) v(xtop_slow.b) v(xtop_slow.xa) v(xtop_slow.xb) v(xtop_slow.za)
+ v(xtop_slow.zb)

.control
set num_threads=1
tran 0.1n 400n 0 0.1n
let h1 = supply/6
let h2 = supply/2
let h3 = 5*supply/6

* delays on the second cycle
let t0 = period
meas tran mid_rise trig v(in) val=$&h1 rise=1 td=$&t0 targ v(mid_fast) val=$&h2 rise=1 td=$&t0
meas tran mid_fall trig v(in) val=$&h1 fall=1 td=$&t0 targ v(mid_fast) val=$&h2 fall=1 td=$&t0
meas tran top_rise trig v(mid_fast) val=$&h2 rise=1 td=$&t0 targ v(top_fast) val=$&h3 rise=1 td=$&t0
meas tran top_fall trig v(mid_fast) val=$&h2 fall=1 td=$&t0 targ v(top_fast) val=$&h3 fall=1 td=$&t0
meas tran slow_rise trig v(in) val=$&h1 rise=1 td=$&t0 targ v(top_slow) val=$&h3 rise=1 td=$&t0
meas tran slow_fall trig v(in) val=$&h1 fall=1 td=$&t0 targ v(top_slow) val=$&h3 fall=1 td=$&t0
let mid_rise_ps = 1e12*mid_rise
let mid_fall_ps = 1e12*mid_fall
let top_rise_ps = 1e12*top_rise
let top_fall_ps = 1e12*top_fall
let holder_rise_ns = 1e9*slow_rise
let holder_fall_ns = 1e9*slow_fall
echo "mid_rise_ps = $&mid_rise_ps"
echo "mid_fall_ps = $&mid_fall_ps"
echo "top_rise_ps = $&top_rise_ps"
echo "top_fall_ps = $&top_fall_ps"
echo "holder_rise_ns = $&holder_rise_ns"
echo "holder_fall_ns = $&holder_fall_ns"

* levels at rest, input low then high, and 2 ns after the operating point
meas tran top_low_v find v(top_slow) at={period/2-1n}
meas tran top_high_v find v(top_slow) at={period-1n}
meas tran top_start_v find v(top_fast) at=2n
meas tran mid_start_v find v(mid_fast) at=2n

* static supply currents, input low then high
meas tran vin_low avg i(vvin) from=270n to=299n
meas tran vm2_low avg i(vvm2) from=270n to=299n
meas tran vm1_low avg i(vvm1) from=270n to=299n
meas tran vin_high avg i(vvin) from=370n to=399n
meas tran vm2_high avg i(vvm2) from=370n to=399n
meas tran vm1_high avg i(vvm1) from=370n to=399n
let vin_low_na = -1e9*vin_low
let vm2_low_na = -1e9*vm2_low
let vm1_low_na = -1e9*vm1_low
let vin_high_na = -1e9*vin_high
let vm2_high_na = -1e9*vm2_high
let vm1_high_na = -1e9*vm1_high
echo "vin_low_na = $&vin_low_na"
echo "vm2_low_na = $&vm2_low_na"
echo "vm1_low_na = $&vm1_low_na"
echo "vin_high_na = $&vin_high_na"
echo "vm2_high_na = $&vm2_high_na"
echo "vm1_high_na = $&vm1_high_na"

* terminal pairs of every device, steady more than 60 ns after an input edge
let phase = time - floor(time/(period/2))*(period/2)
let window = time ge 1n
let steady = window*(phase gt 60n)
write level_shift_chain.raw all
shell PYTHONPATH=../.. python3 -m tavmeas.blocks level_shift_chain.sp level_shift_chain.raw --name shifter --mask window --steady steady
.endc
.end
