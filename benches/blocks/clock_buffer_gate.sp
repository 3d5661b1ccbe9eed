clock input buffer with its gate opened and closed at both clock phases
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/clock_buffer.sp

.param vinv=5.0
.param vpad=1.8

* rail and pad, bench only
vvm1 vm1 0 {vinv/3}
vclk pad 0 pulse(0 {vpad} 1n 200p 200p 4.8n 10n)
rpad pad in 1k
cpad in 0 10f

* enable through an output stage's resistance: opens with the pad high (23 ns), closes with it low (58 ns),
* opens with it low (79 ns), closes with it high (113 ns)
ven en_source 0 pwl(0 0 23n 0 23.15n {vinv/3} 58n {vinv/3} 58.15n 0 79n 0 79.15n {vinv/3} 113n {vinv/3} 113.15n 0)
ren en_source enable 1k
cen enable 0 5f

xdut in out enable vm1 0 clock_buffer
cload out 0 50f $ wire and fan-out estimate

.save v(in) v(out) v(enable) v(xdut.gate) v(xdut.mid) i(vvm1)
.control
set num_threads=1
tran 10p 160n 0 20p
* every pulse that passes, rise and width: expected at 31, 41, 51, 81, 91, 101 and 111 ns, each about 5 ns wide
meas tran rise1 when v(out)=0.8333 rise=1
meas tran width1 trig v(out) val=0.8333 rise=1 targ v(out) val=0.8333 fall=1
meas tran rise2 when v(out)=0.8333 rise=2
meas tran width2 trig v(out) val=0.8333 rise=2 targ v(out) val=0.8333 fall=2
meas tran rise3 when v(out)=0.8333 rise=3
meas tran width3 trig v(out) val=0.8333 rise=3 targ v(out) val=0.8333 fall=3
meas tran rise4 when v(out)=0.8333 rise=4
meas tran width4 trig v(out) val=0.8333 rise=4 targ v(out) val=0.8333 fall=4
meas tran rise5 when v(out)=0.8333 rise=5
meas tran width5 trig v(out) val=0.8333 rise=5 targ v(out) val=0.8333 fall=5
meas tran rise6 when v(out)=0.8333 rise=6
meas tran width6 trig v(out) val=0.8333 rise=6 targ v(out) val=0.8333 fall=6
meas tran rise7 when v(out)=0.8333 rise=7
meas tran width7 trig v(out) val=0.8333 rise=7 targ v(out) val=0.8333 fall=7
meas tran closed_max max v(out) from=117n to=160n
meas tran ioff avg i(vvm1) from=120n to=160n
meas tran ion avg i(vvm1) from=30n to=50n
let ioff_na = -ioff*1e9
let ion_ua = -ion*1e6
echo "gated_current_na = $&ioff_na"
echo "running_current_ua = $&ion_ua"
.endc
.end
