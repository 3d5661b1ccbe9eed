gate drive and power stage, open loop with the edge current set cycle by cycle
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../circuits/gate_drive.sp
.include ../../circuits/power_stage.sp

* slow corner: ss with .temp -40, fast corner: ff with .temp 85, capacitors and resistors at typical

* profile 1: peak current stepped from pk0 to pk1 at cycle kstep by one longer on-time
* profile 2: peak current ramped from 0 to pk1 over five cycles from kstep at on-time ton0, as after the soft-start's
* release with the output low (vout about 0.3 v), and no pulse before kstep
* profile 3: constant peak pk0 and on-time ton0, so the valley is pk0 less the rise over ton0
.param profile=1
.param supply=5.25
.param pk0=0.148
.param pk1=0.25
.param ton0=3.5n
.param kstep=20
.param cycles=30
.param period=10n
.param delay=1n
.param edge=100p
.param vout=1.8
.param inductance=60n
* the current's cycle lags pwm by about the gate drive's delay
.param lag=0.5n
.param rise={(supply-vout)/inductance}
.csparam supply={supply}
.csparam period={period}
.csparam delay={delay}
.csparam kstep={kstep}
.csparam cycles={cycles}

* peak and valley of cycle k, and the on-time that joins them
.func peak(k) {profile==2 ? pk1*min(max((k-kstep+1)/5, 0), 1) : (profile==1 ? (k<kstep ? pk0 : pk1) : pk0)}
.func valley(k) {profile==2 ? (k<kstep ? 0 : peak(k)-rise*ton0) : (profile==1 ? (k<=kstep ? pk0 : pk1)-rise*ton0 : pk0-rise*ton0)}
.func ontime(k) {profile==2 ? (k<kstep ? 0 : ton0) : (peak(k)-valley(k))/rise}
.func cycle(t) {floor((t-delay)/period)}
.func phase(t) {t-delay-cycle(t)*period}

* supplies, rails from ideal sources
vvin vin 0 {supply}
vvm2 vm2 0 {2*supply/3}
vvm1 vm1 0 {supply/3}
rcin vin cin 0.07
ccin cin 0 33n

* pwm with 100 ps ramps, through 1 kohm and 10 ff
bpwm pwm_source 0 v=time<delay ? 0 : supply/3*min(max(phase(time)/edge, 0), 1)*min(max((ontime(cycle(time))-phase(time))/edge, 0), 1)
rpwm pwm_source pwm 1k
cpwm pwm 0 10f
ven en_source 0 {supply/3}
ren en_source drv_en 1k
cen drv_en 0 10f

xgd vin vm2 vm1 0 pwm drv_en lx top_on mid_up bot_on gate_drive
xps vin vm2 vm1 0 lx top_on mid_up bot_on power_stage

* inductor current as a source, since 60 nh holds its current through an edge
* it rises from the valley over the on-time and falls to the next valley over the rest of the cycle
binductor lx 0 i=time<delay+lag ? valley(0) : (phase(time-lag)<ontime(cycle(time-lag))
+ ? valley(cycle(time-lag))+rise*phase(time-lag)
+ : peak(cycle(time-lag))+(valley(cycle(time-lag)+1)-peak(cycle(time-lag)))*(phase(time-lag)-ontime(cycle(time-lag)))/(period-ontime(cycle(time-lag))))

.control
set num_threads=1
let stop = delay + cycles*period
tran 0.1n $&stop 0 0.1n

let h1 = supply/6
let h3 = 5*supply/6

* every cycle: lx at gb's rise, gb's rise and bot_on's rise after gt's rise, the time by which na_off leads gb,
* the time from lx falling through 1 v to gb's rise, and the delay's control voltage
* the falling-edge window runs from 0.1 ns before gt rises to 2 ns after, the rising-edge window from 1 ns
* before gt falls to 1.5 ns after, and both skip the first five cycles
let fall = 0*time
let rise = 0*time
let k = 1
while k lt cycles
  let t0 = delay + k*period
  let gtr = -1
  let gtf = -1
  let gbr = -1
  meas tran gtr when v(xps.xbridge.gt)=$&h3 rise=1 td=$&t0
  meas tran gtf when v(xps.xbridge.gt)=$&h3 fall=1 td=$&t0
  meas tran gbr when v(xps.xbridge.gb)=$&h1 rise=1 td=$&t0
  meas tran lxg find v(lx) when v(xps.xbridge.gb)=$&h1 rise=1 td=$&t0
  meas tran bor when v(bot_on)=$&h1 rise=1 td=$&t0
  meas tran naf when v(xps.na_off)=$&h1 fall=1 td=$&t0
  meas tran lxf when v(lx)=1 fall=1 td=$&t0
  meas tran ctl find v(xgd.xtiming.hold) when v(xps.xbridge.gt)=$&h3 rise=1 td=$&t0
  let gb_after_gt_ps = 1e12*(gbr - gtr)
  let bot_on_after_gt_ps = 1e12*(bor - gtr)
  let na_off_lead_ps = 1e12*(gbr - naf)
  let gb_after_lx_ps = 1e12*(gbr - lxf)
  if gtr gt t0 and gtr lt t0 + period
    echo "cycle $&k lx_at_gb_rise_v = $&lxg gb_after_gt_ps = $&gb_after_gt_ps bot_on_after_gt_ps = $&bot_on_after_gt_ps na_off_lead_ps = $&na_off_lead_ps gb_after_lx_ps = $&gb_after_lx_ps hold_v = $&ctl"
  end
  if k ge 5
    if gtr gt t0 and gtr lt t0 + period
      let fall = fall + (time ge gtr - 0.1n)*(time lt gtr + 2n)
    end
    if gtf gt t0 and gtf lt t0 + period
      let rise = rise + (time ge gtf - 1n)*(time lt gtf + 1.5n)
    end
  end
  let k = k + 1
end

* terminal pairs of every device in each edge's window
let fall = fall gt 0
let rise = rise gt 0
write gate_drive_edges.raw all
shell PYTHONPATH=../.. python3 -m tavmeas.blocks gate_drive_edges.sp gate_drive_edges.raw --name fall --mask fall --over 2.2
shell PYTHONPATH=../.. python3 -m tavmeas.blocks gate_drive_edges.sp gate_drive_edges.raw --name rise --mask rise --over 2.2

rusage totalcputime
.endc
.end
