loop: loop gain from five tones injected between the output and the sense pin, from the regulated state
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_regulating.vvp"] delay=100p
.include board.sp
.include regulated.sp

ven en_source 0 {vio}
ren en_source en 1k
vload vout load 0
rload load 0 {1.8/iload}

* 0.5 us holds whole periods of every tone
vinj1 sense inj1 0 sin(0 8m 4meg)
vinj2 inj1 inj2 0 sin(0 8m 6meg)
vinj3 inj2 inj3 0 sin(0 8m 8meg)
vinj4 inj3 inj4 0 sin(0 8m 10meg)
vinj5 inj4 vout 0 sin(0 8m 12meg)

.option reltol=3e-3

.control
set num_threads=1
tran 0.05n 0.9u 0 0.5n
write loop.raw
echo "loop_window_start = 0.4e-6" > markers.txt
echo "tone1 = 4e6" >> markers.txt
echo "tone2 = 6e6" >> markers.txt
echo "tone3 = 8e6" >> markers.txt
echo "tone4 = 10e6" >> markers.txt
echo "tone5 = 12e6" >> markers.txt
.endc
.end
