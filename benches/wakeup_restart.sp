wakeup_restart: enable low for 0.2 us in regulation, so that the wake-up resumes during the soft stop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_regulating.vvp"] delay=100p
.include board.sp
.include regulated.sp

* enable falls once the loops have settled and returns 0.2 us later
ven en_source 0 pwl(0 {vio} 0.3u {vio} 0.3002u 0 0.5u 0 0.5002u {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3 klu

.control
set num_threads=1
* the reference falls to about 0.35 v in 0.2 us and recharges towards ref; the run ends once the output has stayed
* inside the 2 % band for 0.4 us, checked every 5 cycles from 1.0 us, and at 2.5 us at the latest
let stop_at = 1.0u
stop when time > $&stop_at
tran 0.05n 2.5u 0 0.5n
while stop_at < 2.5u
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
write wakeup_restart.raw
.endc
.end
