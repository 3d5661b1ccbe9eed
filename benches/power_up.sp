power_up: vin ramped from 0 v with no nodeset or initial condition, power-down state 200 us after the ramp
.include ../circuits/tavstack.sp
.param vdd=5.0 vio=1.8 vref=0.9 refon=1 rise=2u enable=0

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p

* supply ramp from 0 v, clock stopped
* the clock's buffer is gated in power-down, and with EN high the sequencer waits for a clock edge
vsup vsup 0 pwl(0 0 {rise} {vdd})
vclk clk_source 0 0
.include board_pins.sp

ven en_source 0 {enable*vio}
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 36

.csparam stop={rise+200u}
.csparam largest={min(rise/50, 1u)}

.control
set num_threads=1
tran 1n $&stop 0 $&largest
write power_up.raw
.endc
.end
