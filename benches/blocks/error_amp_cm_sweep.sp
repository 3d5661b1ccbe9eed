error amplifier open-loop gain across the input common mode, 0 to 0.6 v
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/error_amp.sp

.param vdd=5.0
.param vm1v={vdd/3}
.param vcm=0.45
.param vout_target=0.8

vsup vm1 0 {vm1v}
ibias ib 0 20u
vhold hold 0 0

* inp carries the test signal, inn is servoed so that the output rests at vout_target
vinp inp 0 dc {vcm} ac 1
bservo srv 0 v = {vcm} + (v(outf) - {vout_target})
rf out outf 1g
cf outf 0 1
rs srv inn 1
xdut vm1 0 inp inn out ib hold error_amp
* comparator input and wiring, estimated
cl out 0 50f

.save v(out) v(inn) i(vsup)
.control
set num_threads=1
foreach cm 0 0.3 0.6
alterparam vcm = $cm
reset
op
let iq = -i(vsup)*1e6
let vin_diff_mv = (v(inn) - $cm)*1000
set iqv = $&iq
set dv = $&vin_diff_mv
ac lin 1 10 10
let gain_db = db(v(out))
echo "common mode $cm v"
echo "gain_db = $&gain_db"
echo "input_difference_mv = $dv"
echo "amp_current_ua = $iqv"
end
.endc
.end
