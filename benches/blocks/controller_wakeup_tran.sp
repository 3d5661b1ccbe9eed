controller wake-up from power-down through a behavioural bridge and the off-chip lc, sequencer timing from enable
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/controller.sp

.param vdd=5.0
.param vm1v={vdd/3}
.param vref=0.9
.param iload=0.1
.param rbridge=0.84
.csparam halfv={vdd/6}

vsup vm1 0 {vm1v}
vrefs ref_src 0 {vref}
rref ref_src ref 1k

* sequencer outputs at 20 ns, 0.6 us and 0.65 us, 200 ps edges through the output resistance
vb b_src 0 pulse(0 {vm1v} 20n 200p 200p 10u 20u)
va a_src 0 pulse(0 {vm1v} 600n 200p 200p 10u 20u)
vs s_src 0 pulse(0 {vm1v} 650n 200p 200p 10u 20u)
rb1 b_src bias_en 1k
ra1 a_src ea_en 1k
rs1 s_src ss_en 1k
cb1 bias_en 0 10f
ca1 ea_en 0 10f
cs1 ss_en 0 10f
vclk clk_src 0 pulse(0 {vm1v} 1n 100p 100p 4.9n 10n)
rclk clk_src clk_i 1k
cclk clk_i 0 10f

xctl vm1 0 ref vout clk_i bias_en ea_en ss_en pwm controller
* gate-drive input, estimated
cpwm pwm 0 10f

* bridge in place of the power stage, 2 ns of shifter and driver delay, lx grounded while pwm is low
bdrv m0 0 v = 2*{vdd}*(0.5 + 0.5*tanh(20*(v(pwm) - {vm1v/2})))
rsrc m0 m1 50
tdly m1 0 m2 0 z0=50 td=2n
rterm m2 0 50
blx lx 0 v = v(m2)
rbr lx l1 {rbridge}
ll l1 l2 60n
rdcr l2 vout 0.042
co vout c1 16n
resr c1 0 0.11
rload vout 0 {1.8/iload}

.save v(vout) v(pwm) i(vsup) v(ss_en)
.control
set num_threads=1
tran 0.1n 3.5u 0 0.1n
meas tran ioff avg i(vsup) from=5n to=15n
meas tran vout_final avg v(vout) from=3u to=3.5u
meas tran vout_peak max v(vout) from=0.65u to=3.5u
meas tran t_ss when v(ss_en)=halfv rise=1
let lo = 0.98*vout_final
meas tran t_in when v(vout)=$&lo rise=1
let settle_us = (t_in - t_ss)*1e6
let overshoot_pct = 100*(vout_peak - vout_final)/vout_final
let powerdown_current_na = -ioff*1e9
echo "powerdown_current_na = $&powerdown_current_na"
echo "vout_final_v = $&vout_final"
echo "settle_from_release_us = $&settle_us"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
