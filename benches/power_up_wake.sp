power_up_wake: vin ramped from 0 v with no nodeset or initial condition, then a wake-up at 50 ma
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1 rise=2u wait=20u enable=0

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p

* supply ramp from 0 v, then the enable wait after the supply is up with 200 ps edges
* the clock starts 0.5 us ahead of the enable; until then its buffer is gated and a running clock would only cost steps.
* with enable=1, EN is high and the clock runs from the start, and the converter wakes once the sequencer is out of reset and its synchroniser has passed EN
vsup vsup 0 pwl(0 0 {rise} {vdd})
vclk clk_source 0 pulse(0 {vio} {enable > 0.5 ? 1n : rise+wait-0.5u} 0.2n 0.2n 4.8n 10n)
.include board_pins.sp

ven en_source 0 pwl(0 {enable*vio} {rise+wait} {enable*vio} {rise+wait+0.2n} {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3
.csparam wake={enable > 0.5 ? rise : rise+wait}

.control
set num_threads=1
* as the wakeup testbench: the run ends once the output has stayed inside the 2 % band for 0.4 us, checked every
* 5 cycles from 1.6 us after the enable (or the supply, with enable=1), and 3.4 us after it at the latest
let stop_at = wake + 1.6u
let last = wake + 3.4u
stop when time > $&stop_at
tran 0.05n $&last 0 0.5n
while stop_at < last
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
unlet since high low stop_at last
write power_up_wake.raw
.endc
.end
