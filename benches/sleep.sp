sleep: from the regulated state into the soft stop, until the reference is below the ramp floor
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.25 iload=0.1 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_regulating.vvp"] delay=100p
.include board.sp
.include regulated.sp

* enable falls once the loops have settled
ven en_source 0 pwl(0 {vio} 0.3u {vio} 0.3002u 0)
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3 klu

.control
set num_threads=1

* the reference decays with 0.75 us from 0.45 v and passes the ramp floor, near 0.3 v, 0.35 to 0.45 us after enable
* falls, and the run ends one cycle after it has, checked every 2 cycles from 0.6 us and at 1.1 us at the latest
let stop_at = 0.6u
stop when time > $&stop_at
tran 0.05n 1.1u 0 0.5n
while stop_at < 1.1u
  let last = length(time) - 1
  let above = v(xdut.xctl.vss)[last] - v(xdut.xctl.xramp.vbot)[last]
  if above < 0
    break
  end
  delete all
  let stop_at = stop_at + 20n
  stop when time > $&stop_at
  resume
end
let end_at = stop_at + 10n
delete all
stop when time > $&end_at
resume
unlet last above stop_at end_at
write sleep.raw
.endc
.end
