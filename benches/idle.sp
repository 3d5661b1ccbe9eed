idle: enabled at zero duty with the output sense held above regulation, current from the supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p
.include board.sp

ven en_source 0 pwl(0 0 10n 0 10.2n {vio})
ren en_source en 1k
* the sense pin 0.2 v above regulation, so the amplifier holds the duty at zero whatever its offset. with REF
* grounded instead, the amplifier's output rose to the ramp floor once released and the bridge switched
vsense sense 0 2.0
vload vout load 0
rload load 0 36

.include powered_down.sp
.option reltol=3e-3 klu

.control
set num_threads=1
tran 0.05n 1.5u 0 0.5n
write idle.raw
.endc
.end
