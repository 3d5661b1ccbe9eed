controller closing the loop through a behavioural bridge and the off-chip lc, started near the steady state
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

* sequencer outputs, already high, and the buffered clock
ven en_src 0 {vm1v}
ren1 en_src bias_en 1k
ren2 en_src ea_en 1k
ren3 en_src ss_en 1k
cen1 bias_en 0 10f
cen2 ea_en 0 10f
cen3 ss_en 0 10f
vclk clk_src 0 pulse(0 {vm1v} 1n 100p 100p 4.9n 10n)
rclk clk_src clk_i 1k
cclk clk_i 0 10f

xctl vm1 0 ref vout clk_i bias_en ea_en ss_en pwm controller
* gate-drive input, estimated
cpwm pwm 0 10f

* bridge in place of the power stage, 2 ns of shifter and driver delay
bdrv m0 0 v = 2*{vdd}*(0.5 + 0.5*tanh(20*(v(pwm) - {vm1v/2})))
rsrc m0 m1 50
tdly m1 0 m2 0 z0=50 td=2n
rterm m2 0 50
blx lx 0 v = v(m2)
rb lx l1 {rbridge}
ll l1 l2 60n ic={iload}
rdcr l2 vout 0.042
co vout c1 16n ic=1.8
resr c1 0 0.11
rload vout 0 {1.8/iload}

.ic v(vout)=1.8 v(c1)=1.8 v(xctl.vss)=0.45 v(xctl.vea)=0.70 v(xctl.vfb)=0.45 v(xctl.xcomp.n2)=0.70 v(xctl.xcomp.n3)=0.45 v(xctl.xramp.vbot)=0.28 v(xctl.xramp.gramp)=0.99 v(xctl.xramp.gsh)=0.74 v(xctl.vhalf)=0.45

.save v(vout) v(pwm) v(xctl.vea) v(xctl.vramp) v(xctl.vss) i(vsup) i(ll)
.control
set num_threads=1
tran 0.1n 2u 0 0.1n uic
meas tran vout_avg_v avg v(vout) from=1.5u to=2u
meas tran vout_max max v(vout) from=1.5u to=2u
meas tran vout_min min v(vout) from=1.5u to=2u
meas tran duty avg v(pwm) from=1.5u to=2u
meas tran vea_avg avg v(xctl.vea) from=1.5u to=2u
meas tran isup avg i(vsup) from=1.5u to=2u
let ripple_mv = (vout_max - vout_min)*1000
let duty_pct = 50*duty/halfv
let controller_current_ua = -isup*1e6
echo "vout_avg_v = $&vout_avg_v"
echo "ripple_mv = $&ripple_mv"
echo "duty_pct = $&duty_pct"
echo "vea_avg_v = $&vea_avg"
echo "controller_current_ua = $&controller_current_ua"
.endc
.end
