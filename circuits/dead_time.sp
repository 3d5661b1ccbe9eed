.subckt dead_time pwm drv_en sense shift hs bot_on mid_up vm2 vm1 gnd

* enable gate
Xnan1 pn pwm nx gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ series pair at twice the inverter
Xnan2 nx drv_en gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as xnan1
Xnap1 pn pwm vm1 vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ parallel pull-up
Xnap2 pn drv_en vm1 vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as xnap1

* high-side request
* the starved pull-up holds the rise back by the rising dead time, the fall stays fast
Xhsn hs pn gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ drives the middle shifter input
Xhsp hx pn vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ switch, twice n
Xhss hs gnd hx hx sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ starves the rise of hs by about 0.3 ns

* low-side hold-off
* d1 rises through the resistor rather than a long channel, whose charge would kick d1 below ground
Xfan hf pn gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ unstarved copy of hs
Xfap hf pn vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ twice n
Xd1n d1 hf gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ fast fall, so bot_on falls ahead of top_on
Xd1p dx hf vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ switch only
Xd1r dx d1 gnd sky130_fd_pr__res_high_po w=0.35 l=100 $ 95 kohm into xd2 sets the falling dead time near 0.3 ns
Xd2n pl d1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ squares the rc edge
Xd2p pl d1 vm1 vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as xd2n

* bot_on low while pl is high or the detector sees lx high
Xbn1 bot_on pl gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ nor into driver_bot and the detector reset
Xbn2 bot_on sense gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ weak, raises the sense trip
Xbp1 bx pl vm1 vm1 sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 $ series pair at four times n
Xbp2 bot_on sense bx bx sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 nrd=0.0967 nrs=0.0967 $ low vt puts the sense trip near 0.95 v (lx near 3 v) to make up for driver_bot delay

* middle phase
* mid_up rises about 0.4 ns after top_on and falls with it
Xm1n mx shift vm1 vm1 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ switch only
Xm1r m1 mx vm1 sky130_fd_pr__res_high_po w=0.35 l=60 $ 57 kohm into xm2 delays the rise of mid_up
Xm1p m1 shift vm2 vm2 sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833 $ matches the fall of mid_up to level_shift_top
Xm2n mid_up m1 vm1 vm1 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ loads m1 for the rc delay and drives driver_mid
Xm2p mid_up m1 vm2 vm2 sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ twice n
.ends dead_time
