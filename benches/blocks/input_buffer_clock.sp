input buffer with a 100 mhz pad clock
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/input_buffer.sp

.param vinv=5.0
.param vpad=1.8

* rail and pad, bench only
vvm1 vm1 0 {vinv/3}
vclk pad 0 pulse(0 {vpad} 1n 200p 200p 4.8n 10n)
rpad pad in 1k
cpad in 0 10f

xdut in out vm1 0 input_buffer
cload out 0 50f $ wire and fan-out estimate

.save v(in) v(out) v(vm1) v(xdut.mid) i(vvm1)
.control
set num_threads=1
tran 20p 31n 0 20p
let h = v(vm1)[0]/2
meas tran delay_rise trig v(in) val=0.9 rise=2 targ v(out) val=$&h rise=2
meas tran delay_fall trig v(in) val=0.9 fall=2 targ v(out) val=$&h fall=2
meas tran high_time trig v(out) val=$&h rise=2 targ v(out) val=$&h fall=2
let duty = high_time/10e-9*100
echo "duty_pct = $&duty"
meas tran supply_avg avg i(vvm1) from=1n to=31n
let iavg = -supply_avg*1e6
echo "current_vm1_ua = $&iavg"

* terminal pairs, in above vm1 included
let r1 = abs(v(in))
let r2 = abs(v(in) - v(vm1))
let r3 = abs(v(in) - v(xdut.mid))
let r4 = abs(v(xdut.mid) - v(vm1))
let r5 = abs(v(out) - v(vm1))
let r6 = abs(v(xdut.mid))
let r7 = abs(v(out))
let r8 = abs(v(vm1))
meas tran m1 max r1
meas tran m2 max r2
meas tran m3 max r3
meas tran m4 max r4
meas tran m5 max r5
meas tran m6 max r6
meas tran m7 max r7
meas tran m8 max r8
let worst = m1
if m2 > worst
  let worst = m2
end
if m3 > worst
  let worst = m3
end
if m4 > worst
  let worst = m4
end
if m5 > worst
  let worst = m5
end
if m6 > worst
  let worst = m6
end
if m7 > worst
  let worst = m7
end
if m8 > worst
  let worst = m8
end
echo "stress_peak_v = $&worst"
.endc
.end
