powerdown: supply current and device voltages with EN low, from the DC operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.25 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p
.include board.sp

ven en_source 0 0
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 36

.include powered_down.sp
.option reltol=3e-3

.control
set num_threads=1
* the rails settle with about 260 us through the ladder, so the figures come from the DC solution at the
* transient's first point; the measurement fails if ngspice reached it by its transient fallback instead.
* the clock then runs from that state, and what it draws counts as well.
* the cosimulation runs once per deck, so there is no separate op analysis
tran 1n 2u 0 10n
write powerdown.raw
.endc
.end
