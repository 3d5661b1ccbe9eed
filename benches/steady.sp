steady: regulation, efficiency, ripple and device stress over 20 settled cycles from the regulated state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_regulating.vvp"] delay=100p
.include board.sp
.include regulated.sp

ven en_source 0 {vio}
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3 klu

.control
set num_threads=1

* the window is the last 20 cycles, and the run stops once the cycle averages of the output and the rails
* agree between its first and last five cycles, checked from 0.4 us and going on 5 cycles at a time up to 1.2 us, a little tighter
* than the measurement (3.5 mV and 9 mV against 4 mV and 10 mV)
let stop_at = 0.4u
stop when time > $&stop_at
tran 0.05n 1.2u 0 0.5n
while stop_at < 1.2u
  let e3 = stop_at - 9n
  let e2 = e3 - 50n
  let e1 = e3 - 150n
  let e0 = e3 - 200n
  let i0 = mean(time lt e0) * length(time)
  let i1 = mean(time lt e1) * length(time)
  let i2 = mean(time lt e2) * length(time)
  let i3 = mean(time lt e3) * length(time)
  let area = integ(v(vout))
  let drift = (area[i3] - area[i2]) / (time[i3] - time[i2]) - (area[i1] - area[i0]) / (time[i1] - time[i0])
  let moved = abs(drift) gt 3.5m
  foreach node xdut.vm1 xdut.vm2
    let area = integ(v($node))
    let drift = (area[i3] - area[i2]) / (time[i3] - time[i2]) - (area[i1] - area[i0]) / (time[i1] - time[i0])
    let moved = moved + (abs(drift) gt 9m)
  end
  if moved eq 0
    break
  end
  delete all
  let stop_at = stop_at + 50n
  stop when time > $&stop_at
  resume
end
unlet area drift moved e0 e1 e2 e3 i0 i1 i2 i3 stop_at
write steady.raw
.endc
.end
