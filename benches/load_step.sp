load_step: 50 to 100 ma and back with 10 ns edges, from the regulated state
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

* step of 50 ma, up at the time held by tstep and back 0.5 us later, which bounds the settling time that can be shown;
* a run that has not settled by then fails rather than reading low
* tstep starts a second out and is set by the control block once the loops have settled
vtstep tstep 0 1
bstep load 0 i = 50m * min(max((time - v(tstep)) / 10n, 0), 1) * (1 - min(max((time - v(tstep) - 0.5u) / 10n, 0), 1))

.option reltol=3e-3 klu

.control
set num_threads=1

* the step waits until the cycle averages of the output and the rails agree between the first and last five of
* the ten cycles before it, checked on clock edges every 5 cycles from 0.251 us and at most until 1.501 us,
* a little tighter than the measurement (3.5 mV and 9 mV against 4 mV and 10 mV)
let stop_at = 0.251u
stop when time > $&stop_at
tran 0.05n 3u 0 0.5n
while stop_at < 1.501u
  let e3 = stop_at
  let e2 = e3 - 50n
  let e1 = e2
  let e0 = e3 - 100n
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
let step_at = stop_at + 4n
alter vtstep dc = $&step_at
let end_at = step_at + 0.7u
delete all
stop when time > $&end_at
resume
unlet area drift moved e0 e1 e2 e3 i0 i1 i2 i3 stop_at step_at end_at
write load_step.raw
.endc
.end
