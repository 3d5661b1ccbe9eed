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

* newton iteration fails from all nodes at zero, so it starts from the power-down state written from vdd:
* each domain a third of vin, the ladder taps with their rails, both holder enables low in their domains,
* and the bridge with gt at vin, gm and gb at vm1 and the n stack on.
* a nodeset is released after the first iterations, so the rails settle where the circuit holds them
.nodeset v(xdut.vm1)={vdd/3} v(xdut.vm2)={2*vdd/3}
.nodeset v(xdut.ref1n)={vdd/3} v(xdut.ref1p)={vdd/3} v(xdut.ref2n)={2*vdd/3} v(xdut.ref2p)={2*vdd/3}
.nodeset v(xdut.hold_mid)={vdd/3} v(xdut.hold_top)={2*vdd/3}
.nodeset v(xdut.xhold_mid.a)={2*vdd/3} v(xdut.xhold_mid.b)={vdd/3} v(xdut.xhold_top.a)={vdd} v(xdut.xhold_top.b)={2*vdd/3}
.nodeset v(xdut.xps.xbridge.gt)={vdd} v(xdut.xps.xbridge.x1)={2*vdd/3} v(xdut.xps.xbridge.x2)={vdd/3} v(xdut.xps.xbridge.gm)={vdd/3}
.nodeset v(xdut.xps.xbridge.gb)={vdd/3} v(lx)=0 v(xdut.xps.xbridge.y1)=0 v(xdut.xps.xbridge.y2)=0
.nodeset v(xdut.xps.pa_on)={2*vdd/3} v(xdut.xps.gm_down)={2*vdd/3} v(xdut.xps.na_off)=0
* the controller's bias held off by its power-down clamps; without it newton iteration fails at tt and 5.0 v
.nodeset v(xdut.xctl.xbias.pb)={vdd/3} v(xdut.xctl.xbias.nb)=0 v(xdut.xctl.xbias.en_b)={vdd/3}

* with every p device of the stack off, newton iteration can take more than the default 100 steps, and the
* operating point is solved once, because ngspice would otherwise solve it again on any change of a cosimulation pin
.option reltol=3e-3 itl1=500 noopalter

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
