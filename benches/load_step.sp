load_step: 50 to 100 ma and back with 10 ns edges, after a wake-up
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 vio=1.8 vref=0.9 refon=1

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"]
.include board.sp

ven en_source 0 pwl(0 0 10n 0 10.2n {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
* 36 ohm for 50 ma at 1.8 v, and 50 ma more from 2.3 us to 3.8 us
rload load 0 36
istep load 0 pwl(0 0 2.3u 0 2.31u 50m 3.8u 50m 3.81u 0)

.option reltol=3e-3

.control
set num_threads=1
* the converter's operating point has more than one solution, so it is reached by a transient from zero
optran 0 0 0 10n 20u 0
tran 0.05n 4u 0 0.5n
write load_step.raw
.endc
.end
