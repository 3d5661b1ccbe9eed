.include bridge.sp
.include driver_top.sp
.include driver_mid.sp
.include driver_bot.sp

.subckt power_stage vin vm2 vm1 gnd lx top_on mid_up bot_on
Xtop top_on pa_on vin vm2 driver_top
Xmid mid_up gm_down vin vm2 vm1 driver_mid
Xbot bot_on na_off vm1 gnd driver_bot
Xbridge vin vm2 vm1 gnd lx pa_on gm_down na_off bridge
.ends power_stage
