wakeup: from power-down to regulation at 50 ma
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p
.include board.sp

* enable at 10 ns with 200 ps edges
ven en_source 0 pwl(0 0 10n 0 10.2n {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.include powered_down.sp
.option reltol=3e-3

.control
set num_threads=1
* the run ends once the output has stayed inside the 2 % band for 0.4 us, checked every 5 cycles from 1.6 us,
* and at 3.4 us at the latest, so that a settling time beyond the limit reads as one
let stop_at = 1.6u
stop when time > $&stop_at
tran 0.05n 3.4u 0 0.5n
while stop_at < 3.4u
  let since = stop_at - 0.4u
  let high = vecmax(v(vout) * (time ge since))
  let low = vecmin(v(vout) + 10 * (time lt since))
  if high < 1.836
    if low > 1.764
      break
    end
  end
  delete all
  let stop_at = stop_at + 50n
  stop when time > $&stop_at
  resume
end
unlet since high low stop_at
write wakeup.raw
.endc
.end
