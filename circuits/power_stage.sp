.include bridge.sp
.include driver_top.sp
.include driver_mid.sp
.include driver_bot.sp

.subckt power_stage vin vm2 vm1 gnd lx top_on mid_up bot_on
Xtop top_on pa_on vin vm2 driver_top
Xmid mid_up gm_down vin vm2 vm1 driver_mid
Xbot bot_on na_off vm1 gnd driver_bot

* the bridge's inner nets are named as seen from here, xbridge.gt and so on, so that probes such as
* v(xps.xbridge.gt) find them now that the ideal loads below sit outside the drawn cell
Xbridge vin vm2 vm1 gnd lx pa_on gm_down na_off
+ xbridge.gt xbridge.gm xbridge.gb xbridge.x1 xbridge.x2 xbridge.y1 xbridge.y2 xbridge.gmx bridge

* fixed p-wells to the deep n-well as estimated junction loads at 0.25 ff/um2
* the kit's p-well to deep n-well diode draws amperes in reverse bias in ngspice, so wells are capacitors
Cwna gnd vin 1.2p
Cwnp1 vm2 vin 30f
Cwgtn vm2 vin 20f
Cwgmn vm1 vin 290f

* switching p-wells, same estimate
Cwnc xbridge.y2 vin 1.2p
Cwnb xbridge.y1 vin 1.2p
Cwnp2 xbridge.gm vin 0.01p
Cwgmx xbridge.gmx vin 290f

* estimated wire loads
Clx lx gnd 1p
Cgm xbridge.gm gnd 0.3p
Cgt xbridge.gt gnd 0.3p
Cgb xbridge.gb gnd 0.3p
Cx1 xbridge.x1 gnd 0.2p
Cx2 xbridge.x2 gnd 0.2p
Cy1 xbridge.y1 gnd 0.2p
Cy2 xbridge.y2 gnd 0.2p
.ends power_stage
