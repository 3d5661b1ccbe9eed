gate drive with drv_en low from a wrong start: hold at ground, e high, bot_on and gb low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gate_drive.sp
.include ../../circuits/power_stage.sp

.param supply=5.25

* rails at thirds
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}

* drv_en and pwm low throughout
vpwm pwm_source 0 0
rpwm pwm_source pwm 1k
cpwm pwm 0 10f
ven en_source 0 0
ren en_source drv_en 1k
cen drv_en 0 10f

xgd vin vm2 vm1 0 pwm drv_en lx top_on mid_up bot_on gate_drive
xps vin vm2 vm1 0 lx top_on mid_up bot_on power_stage

* output filter, no load
lout lx inductor 60n
rdcr inductor vout 0.042
cout vout esr 16n
resr esr 0 0.11

* the state that a supply ramp left before the power-down hold: the operating point is solved with these nodes held,
* and the transient then shows where the gate drive takes them
.ic v(xgd.xtiming.hold)=0 v(xgd.xtiming.e)={supply/3} v(bot_on)=0 v(xps.na_off)={supply/3} v(xps.xbridge.gb)=0

.save v(bot_on) v(xps.xbridge.gb) v(xgd.xtiming.hold) v(xgd.xtiming.e) v(lx)

.control
set num_threads=1
tran 0.1n 1u 0 10n
meas tran gb_start find v(xps.xbridge.gb) at=0
meas tran gb_v find v(xps.xbridge.gb) at=1u
meas tran bot_on_v find v(bot_on) at=1u
meas tran hold_v find v(xgd.xtiming.hold) at=1u
meas tran gb_ns when v(xps.xbridge.gb)={0.9*5.25/3} rise=1
.endc
.end
