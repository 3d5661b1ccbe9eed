power-on reset while vm1 ramps from 0 in 10 us, then its static current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/power_on_reset.sp

.param vinv=5.0

* rail, bench only
vvm1 vm1 0 pwl(0 0 10u {vinv/3})

xdut vm1 0 reset power_on_reset
cload reset 0 50f $ flip-flop resets and the wire

.save v(vm1) v(reset) v(xdut.sense) v(xdut.trip) i(vvm1)
.control
set num_threads=1
tran 1n 20u
* released once reset falls below half of vm1 for the last time; the output stage follows vm1 from about 0.55 v on
let above = v(reset) - 0.5*v(vm1)
meas tran release_us when above=0 fall=last
meas tran release_v find v(vm1) when above=0 fall=last
meas tran held_min min above from=3.6u to=5.9u
meas tran idd avg i(vvm1) from=18u to=20u
let static_ua = -idd*1e6
echo "static_current_ua = $&static_ua"
.endc
.end
