.subckt dead_time pwm drv_en sense shift hs bot_on mid_up vm2 vm1 gnd

* enable gate
Xnan1 pn pwm nx gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ series pair at twice the inverter
Xnan2 nx drv_en gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as xnan1
Xnap1 pn pwm vm1 vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ parallel pull-up
Xnap2 pn drv_en vm1 vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as xnap1

* power-down hold
* with drv_en low, e is pulled down directly and the n stack is held on, whatever level hold has, and hold is
* preset to vm1, so the release starts from the same delay after any power-up. after a supply ramp from 0 v
* hold comes up at ground, and the bleed alone charges it in microseconds only once vm1 is near its level
Xoffn drv_off drv_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ minimum, drives one gate
Xoffp drv_off drv_en vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ twice n
Xpreset hold drv_en vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ minimum, charges 350 ff within the 0.6 us before the drivers' release

* high-side request
* the starved pull-up holds the rise back by the rising dead time, the fall stays fast
Xhsn hs pn gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ drives the middle shifter input
Xhsp hx pn vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ switch, twice n
Xhss hs gnd hx hx sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ starves the rise of hs by about 0.3 ns

* low-side release
* e falls through a pull-down starved by hold once pwm falls, so hold sets the delay from gt's rise
Xep e pn vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ slowed to keep the rising dead time of the former four-stage path
Xen e pn ex gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ switch only
Xes ex hold gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ long, so hold moves the delay by hundreds of ps
Xeoff e drv_off gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ minimum, xep is off while drv_en is low
Xbn bot_on e gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ driver_bot and the correction
Xbp bot_on e vm1 vm1 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.7 ps=3.7 nrd=0.1726 nrs=0.1726 $ twice n

* release correction
* the delay ends early on purpose and the guard at gb holds gb until lx is low, so bot_on and a high sense
* overlap by the early margin, which pulls hold down, while the bleed raises hold by a fixed amount each cycle
Xchold hold gnd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 ff
Xwa hold bot_on wx gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ long, sets the gain against the bleed
Xwb wx sense gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ lx above about 1.5 v
Xbleed hold gnd vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ shortens the delay every cycle

* on-time feed-forward
* ramp climbs through the on-time and is cleared by bot_on, so a longer on-time raises hold in the same cycle
Xrp ramp pn vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ long, near-constant current
Xrn ramp bot_on gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ clears the ramp
Xcfeed ramp hold sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 150 ff

* middle phase
* mid_up rises about 0.4 ns after top_on and falls with it
Xm1n mx shift vm1 vm1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ switch only
Xm1r m1 mx vm1 sky130_fd_pr__res_high_po w=0.35 l=60 $ 57 kohm into xm2 delays the rise of mid_up
Xm1p m1 shift vm2 vm2 sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 $ matches the fall of mid_up to level_shift_top
Xm2n mid_up m1 vm1 vm1 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ loads m1 for the rc delay and drives driver_mid
Xm2p mid_up m1 vm2 vm2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ twice n
.ends dead_time
