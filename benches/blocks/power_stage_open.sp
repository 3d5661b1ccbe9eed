power stage, open loop at fixed duty
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/power_stage.sp

.param supply=5.0
.param iload=0.1
.param vdomain={supply/3}
.param period=10n
.param edge=150p
.param start=1n
.param ontime=3.5n
* rising edge dead time between gb falling and gt falling
.param deadrise=0.25n
* bot_on waits for lx to fall, as the lx-low detector would
.param deadfall=0.25n
* input-to-gate delays of the three drivers, so that the gates move in the intended order
.param delaytop=0.30n
.param delaybot=0.25n
* mid_up rises once lx has risen and falls with top_on, as gm must follow lx
.param midlag=0.4n
.param risestart={start+deadrise+delaybot-delaytop}
.csparam supply={supply}
.csparam iload={iload}
.csparam period={period}
.csparam start={start}
.csparam ontime={ontime}
.csparam risestart={risestart}
.csparam delaytop={delaytop}
.csparam deadfall={deadfall}

* supplies
Vvin vin 0 {supply}
Vvm2 vm2 0 {2*vdomain}
Vvm1 vm1 0 {vdomain}
Rcin vin cin 0.07
Cin cin 0 33n

* phase inputs, each through 1 kohm and 10 fF
Vtop top_source vm2 pulse(0 {vdomain} {risestart} {edge} {edge} {ontime} {period})
Rtop top_source top_on 1k
Ctop top_on vm2 10f
Vmid mid_source vm1 pulse(0 {vdomain} {risestart+midlag} {edge} {edge} {ontime-midlag} {period})
Rmid mid_source mid_up 1k
Cmid mid_up vm1 10f
Vbot bot_source 0 pulse({vdomain} 0 {start} {edge} {edge} {deadrise+ontime+deadfall+delaytop-delaybot} {period})
Rbot bot_source bot_on 1k
Cbot bot_on 0 10f

Xps vin vm2 vm1 0 lx top_on mid_up bot_on power_stage

* output filter and load
Lout lx inductor 60n
Rdcr inductor sense 0.042
Vsense sense vout 0
Cout vout esr 16n
Resr esr 0 0.11
Iload vout 0 {iload}

* the inductor starts at the load current
.ic v(vout)=1.8 v(lx)={1.8+iload*0.042}

.save v(vin) v(vm1) v(vm2) v(lx) v(vout) v(top_on) v(mid_up) v(bot_on)
.save i(vvin) i(vvm1) i(vvm2) i(vsense)
.save v(xps.xbridge.gt) v(xps.xbridge.gm) v(xps.xbridge.gb)
.save v(xps.xbridge.x1) v(xps.xbridge.x2) v(xps.xbridge.y1) v(xps.xbridge.y2)
.save v(xps.pa_on) v(xps.gm_down) v(xps.na_off) v(xps.xbridge.gmx) v(xps.xbridge.gmy)
.save v(xps.xbridge.gmcn) v(xps.xbridge.gmcp) v(xps.xbridge.gsense) v(xps.xbridge.glow) v(xps.xbridge.ghold)
.save @m.xps.xbridge.xgtp.msky130_fd_pr__pfet_01v8[id]
.save @m.xps.xbridge.xgmp.msky130_fd_pr__pfet_01v8[id]
.save @m.xps.xbridge.xgbp.msky130_fd_pr__pfet_01v8[id]

.control
set num_threads=1
tran 0.1n 400n 0 0.1n

* whole cycles after the filter has settled
let first = 30
let last = 39
let from = start + first*period
let to = start + (last+1)*period

let pin = -v(vin)*i(vvin)
let pvm1 = -v(vm1)*i(vvm1)
let pvm2 = -v(vm2)*i(vvm2)
let pout = v(vout)*iload
meas tran pin_avg avg pin from=$&from to=$&to
meas tran pvm1_avg avg pvm1 from=$&from to=$&to
meas tran pvm2_avg avg pvm2 from=$&from to=$&to
meas tran pout_avg avg pout from=$&from to=$&to
meas tran ivm1_avg avg i(vvm1) from=$&from to=$&to
meas tran ivm2_avg avg i(vvm2) from=$&from to=$&to
meas tran vout_avg avg v(vout) from=$&from to=$&to
meas tran il_avg avg i(vsense) from=$&from to=$&to
meas tran lx_min min v(lx) from=$&from to=$&to
meas tran lx_max max v(lx) from=$&from to=$&to
let efficiency_pct = 100*pout_avg/pin_avg
let efficiency_rails_pct = 100*pout_avg/(pin_avg+pvm1_avg+pvm2_avg)
let ivm1_ma = -1000*ivm1_avg
let ivm2_ma = -1000*ivm2_avg
let vout_v = vout_avg
let il_ma = 1000*il_avg
let lx_min_v = lx_min
let lx_max_v = lx_max
echo "efficiency_pct = $&efficiency_pct"
echo "efficiency_rails_pct = $&efficiency_rails_pct"
echo "vm1_current_ma = $&ivm1_ma"
echo "vm2_current_ma = $&ivm2_ma"
echo "vout_v = $&vout_v"
echo "inductor_current_ma = $&il_ma"
echo "lx_min_v = $&lx_min_v"
echo "lx_max_v = $&lx_max_v"

* lx edges, 10 to 90 percent of the supply
let low = 0.1*supply
let high = 0.9*supply
meas tran lx_rise trig v(lx) val=$&low td=$&from rise=1 targ v(lx) val=$&high td=$&from rise=1
meas tran lx_fall trig v(lx) val=$&high td=$&from fall=1 targ v(lx) val=$&low td=$&from fall=1
let lx_rise_ps = 1e12*lx_rise
let lx_fall_ps = 1e12*lx_fall
echo "lx_rise_ps = $&lx_rise_ps"
echo "lx_fall_ps = $&lx_fall_ps"

* input to gate delays
let gt_mid = 2.5*supply/3
let gm_mid = 1.5*supply/3
let gb_mid = 0.5*supply/3
meas tran top_delay trig v(top_on) val=$&gt_mid td=$&from rise=1 targ v(xps.xbridge.gt) val=$&gt_mid td=$&from fall=1
meas tran mid_delay trig v(mid_up) val=$&gm_mid td=$&from rise=1 targ v(xps.xbridge.gm) val=$&gm_mid td=$&from rise=1
meas tran bot_delay trig v(bot_on) val=$&gb_mid td=$&from fall=1 targ v(xps.xbridge.gb) val=$&gb_mid td=$&from fall=1
let top_delay_ps = 1e12*top_delay
let mid_delay_ps = 1e12*mid_delay
let bot_delay_ps = 1e12*bot_delay
echo "top_delay_ps = $&top_delay_ps"
echo "mid_delay_ps = $&mid_delay_ps"
echo "bot_delay_ps = $&bot_delay_ps"

* charge drawn by each gate's output stage in one cycle
let cycle_to = from + period
meas tran qgt integ @m.xps.xbridge.xgtp.msky130_fd_pr__pfet_01v8[id] from=$&from to=$&cycle_to
meas tran qgm integ @m.xps.xbridge.xgmp.msky130_fd_pr__pfet_01v8[id] from=$&from to=$&cycle_to
meas tran qgb integ @m.xps.xbridge.xgbp.msky130_fd_pr__pfet_01v8[id] from=$&from to=$&cycle_to
let qgt_pc = 1e12*abs(qgt)
let qgm_pc = 1e12*abs(qgm)
let qgb_pc = 1e12*abs(qgb)
echo "gt_charge_pc = $&qgt_pc"
echo "gm_charge_pc = $&qgm_pc"
echo "gb_charge_pc = $&qgb_pc"

* on-resistance of each stack in the middle of its phase
let p_from = risestart + first*period + delaytop + 1n
let p_to = p_from + ontime - 2n
let n_from = p_to + 2n + deadfall + 1n
let n_to = start + (first+1)*period - 0.5n
let pdrop = v(vin)-v(lx)
meas tran vp avg pdrop from=$&p_from to=$&p_to
meas tran ip avg i(vsense) from=$&p_from to=$&p_to
meas tran vn avg v(lx) from=$&n_from to=$&n_to
meas tran in avg i(vsense) from=$&n_from to=$&n_to
let p_stack_ohm = vp/ip
let n_stack_ohm = -vn/in
echo "p_stack_ohm = $&p_stack_ohm"
echo "n_stack_ohm = $&n_stack_ohm"

* peak voltage across every terminal pair of the bridge
let window = (time ge from) * (time le to)
write power_stage_open.raw all
shell PYTHONPATH=../.. python3 -m tavmeas.blocks power_stage_open.sp power_stage_open.raw --plain --under xps.xbridge. --mask window --each

.endc
.end
