gate drive held at rest by drv_en
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gate_drive.sp
.include ../../circuits/power_stage.sp

.param supply=5.25
.csparam supply={supply}

* gate drive rails apart from the power stage's, so that its own currents are seen
vgvin gvin 0 {supply}
vgvm2 gvm2 0 {2*supply/3}
vgvm1 gvm1 0 {supply/3}
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}

* drv_en low throughout, pwm low, then switching, then high
vpwm pwm_source 0 pwl(0 0 30n 0 30.1n {supply/3} 34n {supply/3} 34.1n 0 40n 0 40.1n {supply/3} 44n {supply/3} 44.1n 0
+ 50n 0 50.1n {supply/3} 54n {supply/3} 54.1n 0 60n 0 60.1n {supply/3})
rpwm pwm_source pwm 1k
cpwm pwm 0 10f
ven en_source 0 0
ren en_source drv_en 1k
cen drv_en 0 10f

xgd gvin gvm2 gvm1 0 pwm drv_en lx top_on mid_up bot_on gate_drive
xps vin vm2 vm1 0 lx top_on mid_up bot_on power_stage

* output filter, no load
lout lx inductor 60n
rdcr inductor vout 0.042
cout vout esr 16n
resr esr 0 0.11

.save v(top_on) v(mid_up) v(bot_on) v(lx) v(xgd.sense) v(xps.xbridge.gt) v(xps.xbridge.gm) v(xps.xbridge.gb)
.save i(vgvin) i(vgvm2) i(vgvm1)

.control
set num_threads=1
tran 0.1n 90n 0 0.1n

* levels with pwm high
meas tran top_on_v find v(top_on) at=88n
meas tran mid_up_v find v(mid_up) at=88n
meas tran bot_on_v find v(bot_on) at=88n
meas tran gt_v find v(xps.xbridge.gt) at=88n
meas tran gm_v find v(xps.xbridge.gm) at=88n
meas tran gb_v find v(xps.xbridge.gb) at=88n
meas tran lx_v find v(lx) at=88n
meas tran sense_max_v max v(xgd.sense) from=1n to=90n

* gate drive supply currents, pwm low and pwm high
meas tran vin_low avg i(vgvin) from=20n to=30n
meas tran vm2_low avg i(vgvm2) from=20n to=30n
meas tran vm1_low avg i(vgvm1) from=20n to=30n
meas tran vin_high avg i(vgvin) from=80n to=90n
meas tran vm2_high avg i(vgvm2) from=80n to=90n
meas tran vm1_high avg i(vgvm1) from=80n to=90n
let vin_pwm_low_na = -1e9*vin_low
let vm2_pwm_low_na = -1e9*vm2_low
let vm1_pwm_low_na = -1e9*vm1_low
let vin_pwm_high_na = -1e9*vin_high
let vm2_pwm_high_na = -1e9*vm2_high
let vm1_pwm_high_na = -1e9*vm1_high
echo "vin_pwm_low_na = $&vin_pwm_low_na"
echo "vm2_pwm_low_na = $&vm2_pwm_low_na"
echo "vm1_pwm_low_na = $&vm1_pwm_low_na"
echo "vin_pwm_high_na = $&vin_pwm_high_na"
echo "vm2_pwm_high_na = $&vm2_pwm_high_na"
echo "vm1_pwm_high_na = $&vm1_pwm_high_na"

* any output edge while drv_en is low
meas tran top_on_max max v(top_on) from=1n to=90n
meas tran mid_up_max max v(mid_up) from=1n to=90n
meas tran bot_on_min min v(bot_on) from=1n to=90n
.endc
.end
