wakeup_restart: enable low for 0.2 us in regulation, so that the wake-up resumes during the soft stop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_regulating.vvp"] delay=100p
.include board.sp
.include regulated.sp

* enable falls once the loops have settled and returns 0.2 us later
ven en_source 0 pwl(0 {vio} 0.4u {vio} 0.4002u 0 0.6u 0 0.6002u {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3

.control
set num_threads=1
* the reference falls to about 0.35 v in 0.2 us and recharges with 0.3 us, so the output is back within 2 % about
* 1 us after enable returns; the run ends 0.3 us later, and a run whose output has not settled by then fails
tran 0.05n 1.9u 0 0.5n
write wakeup_restart.raw
.endc
.end
