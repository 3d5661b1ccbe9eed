* power-down starting state, written from the deck's own parameters
* newton iteration fails from every node at zero, so it starts from the power-down state: each domain a third of
* vin, the ladder taps with their rails, both holder enables low in their domains, and the bridge with gt at vin,
* gm and gb at vm1 and the n stack on. a nodeset is released after the first iterations, so the rails settle where
* the circuit holds them
.nodeset v(xdut.vm1)={vdd/3} v(xdut.vm2)={2*vdd/3}
.nodeset v(xdut.ref1n)={vdd/3} v(xdut.ref1p)={vdd/3} v(xdut.ref2n)={2*vdd/3} v(xdut.ref2p)={2*vdd/3}
.nodeset v(xdut.hold_mid)={vdd/3} v(xdut.hold_top)={2*vdd/3}
.nodeset v(xdut.xhold_mid.a)={2*vdd/3} v(xdut.xhold_mid.b)={vdd/3} v(xdut.xhold_top.a)={vdd} v(xdut.xhold_top.b)={2*vdd/3}
.nodeset v(xdut.xps.xbridge.gt)={vdd} v(xdut.xps.xbridge.x1)={2*vdd/3} v(xdut.xps.xbridge.x2)={vdd/3} v(xdut.xps.xbridge.gm)={vdd/3}
.nodeset v(xdut.xps.xbridge.gb)={vdd/3} v(lx)=0 v(xdut.xps.xbridge.y1)=0 v(xdut.xps.xbridge.y2)=0
.nodeset v(xdut.xps.pa_on)={2*vdd/3} v(xdut.xps.gm_down)={2*vdd/3} v(xdut.xps.na_off)=0

* the gate drive's shifters with their inputs low, as the holder enables' shifters above; without them newton
* iteration failed at tt with 5.0 v and at slow with 4.75 v, and gmin stepping then settled at slow in a second
* state with vm1 at 3.1 v and the middle domain at 0.8 v
.nodeset v(xdut.xgd.xshift_mid.a)={2*vdd/3} v(xdut.xgd.xshift_mid.b)={vdd/3} v(xdut.xgd.xshift_top.a)={vdd} v(xdut.xgd.xshift_top.b)={2*vdd/3}

* the sequencer's output inverters with every enable low; without them newton iteration failed at tt with 5.25 v
* once the holders were resized
.nodeset v(xdut.xseq.clk_en_n)={vdd/3} v(xdut.xseq.bias_n)={vdd/3} v(xdut.xseq.ea_n)={vdd/3} v(xdut.xseq.drv_n)={vdd/3}
.nodeset v(xdut.xseq.ss_n)={vdd/3} v(xdut.xseq.pgood_n)={vdd/3} v(xdut.xseq.load)={vdd/3}

* the controller's bias held off by its power-down clamps; without it newton iteration fails at tt and 5.0 v
.nodeset v(xdut.xctl.xbias.pb)={vdd/3} v(xdut.xctl.xbias.nb)=0 v(xdut.xctl.xbias.en_b)={vdd/3}

* the dead time's power-down hold, with e pulled down and hold preset to vm1; without it newton iteration failed in
* the idle testbench at tt with 5.0 v
.nodeset v(xdut.xgd.xtiming.drv_off)={vdd/3} v(xdut.xgd.xtiming.hold)={vdd/3} v(xdut.xgd.xtiming.e)=0 v(xdut.bot_on)={vdd/3}

* with every p device of the stack off, newton iteration can take more than the default 100 steps, and the
* operating point is solved once, because ngspice would otherwise solve it again on any change of a cosimulation pin
.option itl1=500 noopalter
