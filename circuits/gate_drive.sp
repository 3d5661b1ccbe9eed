.include dead_time.sp
.include lx_detect.sp
.include level_shift_mid.sp
.include level_shift_top.sp

.subckt gate_drive vin vm2 vm1 gnd pwm drv_en lx top_on mid_up bot_on

Xtiming pwm drv_en sense shift hs bot_on mid_up vm2 vm1 gnd dead_time
Xdetect lx bot_on sense gnd lx_detect

* one shifter feeds both upper paths, the middle phase is delayed in its own domain
Xshift_mid hs shift vm2 vm1 gnd level_shift_mid
Xshift_top shift top_on vin vm2 vm1 level_shift_top

.ends gate_drive
