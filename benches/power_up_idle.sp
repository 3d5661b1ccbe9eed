power_up_idle: vin ramped from 0 v with no nodeset or initial condition, then enabled at zero duty, current from the supply
.include ../circuits/tavstack.sp
.param vdd=5.0 vio=1.8 vref=0.9 refon=1 rise=2u wait=20u

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p

* supply ramp from 0 v, the clock from 0.5 us ahead of the enable, as power_up_wake
vsup vsup 0 pwl(0 0 {rise} {vdd})
vclk clk_source 0 pulse(0 {vio} {rise+wait-0.5u} 0.2n 0.2n 4.8n 10n)
.include board_pins.sp

ven en_source 0 pwl(0 0 {rise+wait} 0 {rise+wait+0.2n} {vio})
ren en_source en 1k
* the sense pin above regulation, as the idle testbench
vsense sense 0 2.0
vload vout load 0
rload load 0 36

.option reltol=3e-3 klu
.csparam stop={rise+wait+1.5u}

.control
set num_threads=1
tran 0.05n $&stop 0 0.5n
write power_up_idle.raw
.endc
.end
