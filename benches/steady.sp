steady: regulation, efficiency, ripple and device stress over the last 20 cycles of a wake-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"]
.include board.sp

* enabled at 10 ns from power-down
ven en_source 0 pwl(0 0 10n 0 10.2n {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3

.control
set num_threads=1
* the converter's operating point has more than one solution, so it is reached by a transient from zero
optran 0 0 0 10n 20u 0
tran 0.05n 2.5u 0 0.5n
write steady.raw
.endc
.end
