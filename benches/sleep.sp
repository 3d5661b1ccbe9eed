sleep: from regulation into power-down
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.25 iload=0.1 vio=1.8 vref=0.9 refon=1

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"]
.include board.sp

* enable rises at 10 ns and falls at 2.3 us, once the output has settled
ven en_source 0 pwl(0 0 10n 0 10.2n {vio} 2.3u {vio} 2.3002u 0)
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

.option reltol=3e-3

.control
set num_threads=1
* the converter's operating point has more than one solution, so it is reached by a transient from zero
optran 0 0 0 10n 20u 0
tran 0.05n 7u 0 0.5n
write sleep.raw
.endc
.end
