.include bridge.sp
.include driver_top.sp
.include driver_mid.sp
.include driver_bot.sp

.subckt power_stage vin vm2 vm1 gnd lx top_on mid_up bot_on wiring=1
Xtop top_on pa_on vin vm2 driver_top
Xmid mid_up gm_down vin vm2 vm1 driver_mid
Xbot bot_on na_off vm1 gnd driver_bot

* the bridge's inner nets are named as seen from here, xbridge.gt and so on, so that probes such as
* v(xps.xbridge.gt) find them, and so that the wiring below reaches them from outside the drawn cell
Xbridge vin vm2 vm1 gnd lx pa_on gm_down na_off
+ xbridge.gt xbridge.gm xbridge.gb xbridge.x1 xbridge.x2 xbridge.y1 xbridge.y2 xbridge.gmx bridge

* drawn wiring and wells
* the bridge's extracted capacitance (make extracted, 2026-12-21): couplings of 0.1 pf or more as drawn, the rest of
* each net to ground. The converter simulates the extracted bridge itself and sets wiring=0; block testbenches
* on the schematic keep it. Inner nets are reached by their flattened names, xbridge.gsense and so on.
Cw_lx_x2 lx xbridge.x2 {2.78p*wiring}
Cw_vin_x1 vin xbridge.x1 {2.19p*wiring}
Cw_x1_x2 xbridge.x1 xbridge.x2 {2.18p*wiring}
Cw_vin vin gnd {2.32p*wiring}
Cw_y1 xbridge.y1 gnd {1.38p*wiring}
Cw_y1_y2 xbridge.y1 xbridge.y2 {1.2p*wiring}
Cw_lx_y2 lx xbridge.y2 {1.2p*wiring}
Cw_x2 xbridge.x2 gnd {0.86p*wiring}
Cw_x1 xbridge.x1 gnd {0.8p*wiring}
Cw_vm2 vm2 gnd {1.02p*wiring}
Cw_vm1 vm1 gnd {1.81p*wiring}
Cw_gb xbridge.gb gnd {0.77p*wiring}
Cw_gm_gmy xbridge.gm xbridge.gmy {0.42p*wiring}
Cw_gt_vin xbridge.gt vin {0.41p*wiring}
Cw_gm_lx xbridge.gm lx {0.41p*wiring}
Cw_gmy_vm2 xbridge.gmy vm2 {0.37p*wiring}
Cw_vin_y2 vin xbridge.y2 {0.36p*wiring}
Cw_vin_y1 vin xbridge.y1 {0.36p*wiring}
Cw_gm_x2 xbridge.gm xbridge.x2 {0.36p*wiring}
Cw_vm2_x1 vm2 xbridge.x1 {0.32p*wiring}
Cw_gmx_vm1 xbridge.gmx vm1 {0.29p*wiring}
Cw_gm_gmx xbridge.gm xbridge.gmx {0.29p*wiring}
Cw_gm xbridge.gm gnd {0.61p*wiring}
Cw_gmy xbridge.gmy gnd {0.53p*wiring}
Cw_vm1_y1 vm1 xbridge.y1 {0.21p*wiring}
Cw_gm_y2 xbridge.gm xbridge.y2 {0.2p*wiring}
Cw_gt xbridge.gt gnd {0.45p*wiring}
Cw_vm2_x2 vm2 xbridge.x2 {0.17p*wiring}
Cw_gt_x1 xbridge.gt xbridge.x1 {0.17p*wiring}
Cw_gsense xbridge.gsense gnd {0.4p*wiring}
Cw_gb_vm1 xbridge.gb vm1 {0.15p*wiring}
Cw_ghold xbridge.ghold gnd {0.32p*wiring}
Cw_lx lx gnd {0.29p*wiring}
Cw_gmx_vin xbridge.gmx vin {0.13p*wiring}
Cw_vm1_y2 vm1 xbridge.y2 {0.13p*wiring}
Cw_glow xbridge.glow gnd {0.36p*wiring}
Cw_gb_y1 xbridge.gb xbridge.y1 {0.12p*wiring}
Cw_gmx xbridge.gmx gnd {0.35p*wiring}
Cw_y2 xbridge.y2 gnd {0.18p*wiring}
Cw_pa_on pa_on gnd {0.26p*wiring}
Cw_gm_down gm_down gnd {0.35p*wiring}
Cw_na_off na_off gnd {0.26p*wiring}
.ends power_stage
