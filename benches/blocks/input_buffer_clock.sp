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
write input_buffer_clock.raw all
shell PYTHONPATH=../.. python3 -m tavmeas.blocks input_buffer_clock.sp input_buffer_clock.raw --name stress
.endc
.end
