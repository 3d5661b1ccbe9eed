ramp bottom, top, reset width and maximum duty at 100 mhz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/ramp.sp

.param vdd=5.0
.param vm1v={vdd/3}
.param vref=0.9
.param tper=10n
.csparam halfv={vdd/6}

vsup vm1 0 {vm1v}
vrefs ref 0 {vref}
ibias ib 0 10u
ven en 0 {vm1v}

* buffered clock, 100 ps edges through the buffer's output resistance
vclk clk_src 0 pulse(0 {vm1v} 1n 100p 100p {tper/2-100p} {tper})
rclk clk_src clk_i 1k
cclk clk_i 0 10f

xdut vm1 0 ref clk_i en ib vramp rst ramp
* comparator inputs, estimated
cvr vramp 0 30f
crst rst 0 10f

.save v(vramp) v(rst) v(clk_i) i(vsup)
.control
set num_threads=1
tran 20p 400n 0 50p
meas tran vbot min v(vramp) from=301n to=311n
meas tran vtop max v(vramp) from=301n to=311n
meas tran trst_r when v(rst)=halfv rise=1 from=300n
meas tran trst_f when v(rst)=halfv fall=1 from=300n
let reset_ns = (trst_f - trst_r)*1e9
let max_duty_pct = 100*(1 - (trst_f - trst_r)/10e-9)
meas tran v3 find v(vramp) at=305n
meas tran v7 find v(vramp) at=309n
let slope_v_per_ns = (v7 - v3)/4
meas tran isup avg i(vsup) from=300n to=400n
let ramp_current_ua = -isup*1e6
echo "ramp_bottom_v = $&vbot"
echo "ramp_top_v = $&vtop"
echo "reset_ns = $&reset_ns"
echo "max_duty_pct = $&max_duty_pct"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "ramp_current_ua = $&ramp_current_ua"
.endc
.end
