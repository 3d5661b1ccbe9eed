idle: enabled at zero duty with REF grounded, current from the supply
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 vio=1.8 vref=0.9 refon=0

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p
.include board.sp

ven en_source 0 pwl(0 0 10n 0 10.2n {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 36

* the power-on reset pulses while the transient operating point ramps the rails, and a second pass of that
* operating point, which ngspice would otherwise start on any change of a cosimulation pin, fails
.option reltol=3e-3 klu noopalter

.control
set num_threads=1
* the converter's operating point has more than one solution, so it is reached by a transient from zero
optran 0 0 0 10n 20u 0
tran 0.05n 1.5u 0 0.5n
write idle.raw
.endc
.end
