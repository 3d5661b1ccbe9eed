pwm comparator delay at 20 mv of overdrive, both ways, at three common-mode levels
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/pwm_comparator.sp

.param vdd=5.0
.param vm1v={vdd/3}
.param vcm=0.8
.param vtrip=0.8
.param vod=0.02
.param vpre=0.1
.csparam halfv={vdd/6}

vsup vm1 0 {vm1v}
ibias ib 0 20u
ven ea_en 0 {vm1v}
vrst rst 0 0

* inn held at the common mode, inp stepped from 100 mv below the trip point to 20 mv above it and back to 20 mv below
vinn inn_src 0 {vcm}
rinn inn_src inn 1k
cinn inn 0 10f
vinp inp_src 0 pwl(0 {vtrip-vpre} 5n {vtrip-vpre} 5.15n {vtrip+vod} 15n {vtrip+vod} 15.1n {vtrip+vpre} 25n {vtrip+vpre} 25.15n {vtrip-vod} 35n {vtrip-vod})
rinp inp_src inp 1k
cinp inp 0 10f

xdut vm1 0 inp inn rst ea_en ib pwm pwm_comparator
* gate-drive input, estimated
cpwm pwm 0 10f

.save v(inp) v(inn) v(pwm) i(vsup) v(inp_src)
.control
set num_threads=1
foreach cm 0.4 0.8 1.2
alterparam vcm = $cm
reset

* trip point from a slow sweep, then overdrive beyond it
let lo = $cm - 0.03
let hi = $cm + 0.03
dc vinp $&lo $&hi 0.0002
meas dc vt when v(pwm)=halfv rise=1
let offset_mv = (vt - $cm)*1000
set vtv = $&vt
set offv = $&offset_mv
alterparam vtrip = $vtv
reset
tran 10p 35n 0 20p
meas tran tin_r when v(inp)=$vtv rise=1
meas tran tout_r when v(pwm)=halfv rise=1
meas tran tin_f when v(inp)=$vtv fall=1 from=24n
meas tran tout_f when v(pwm)=halfv fall=1
meas tran isup avg i(vsup) from=10n to=15n
let delay_rise_ns = (tout_r - tin_r)*1e9
let delay_fall_ns = (tout_f - tin_f)*1e9
let comparator_current_ua = -isup*1e6
echo "common mode $cm v"
echo "offset_mv = $offv"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "comparator_current_ua = $&comparator_current_ua"
end
.endc
.end
