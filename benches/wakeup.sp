wakeup: from power-down to regulation at 50 ma
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/tavstack.sp
.param vdd=5.0 iload=0.05 vio=1.8 vref=0.9 refon=1

* 100 ps clock-to-output ahead of the bridges' edge; much less and the cosimulation reports time reversals
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer_off.vvp"] delay=100p
.include board.sp

* enable at 10 ns with 200 ps edges
ven en_source 0 pwl(0 0 10n 0 10.2n {vio})
ren en_source en 1k
vsense sense vout 0
vload vout load 0
rload load 0 {1.8/iload}

* the run starts from the power-down operating point, found from the same starting state as the powerdown testbench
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
* the run ends once the output has stayed inside the 2 % band for 0.4 us, checked every 5 cycles from 1.6 us,
* and at 3.4 us at the latest, so that a settling time beyond the limit reads as one
let stop_at = 1.6u
stop when time > $&stop_at
tran 0.05n 3.4u 0 0.5n
while stop_at < 3.4u
  let since = stop_at - 0.4u
  let high = vecmax(v(vout) * (time ge since))
  let low = vecmin(v(vout) + 10 * (time lt since))
  if high < 1.836
    if low > 1.764
      break
    end
  end
  delete all
  let stop_at = stop_at + 50n
  stop when time > $&stop_at
  resume
end
unlet since high low stop_at
write wakeup.raw
.endc
.end
