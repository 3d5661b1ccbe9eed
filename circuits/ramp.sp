.subckt ramp vm1 gnd ref clk_i en ibias vramp rst

* bias from the 10 ua input
* 4/1: 10 ua input diode
Xpd ibias ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 4/1: 10 ua tail of the bottom regulator
Xpt2 tail2 ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 4/1: 10 ua into the nfet diode
Xpn nd ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 2/2: diode for the current loop tail
Xnd nd nd gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 2/2: 10 ua tail
Xnt1 tail1 nd gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* ref over a poly resistor, copied nine times into the ramp capacitor
* 2/1: nfet pair at 0.9 v common mode
Xa1 la r tail1 gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 2/1: matched to a1
Xa2 gramp ref tail1 gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 2/1: mirror load
Xla la la vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 2/1: mirror load
Xlb gramp la vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 6/1: 8 ua pass device
Xpass r gramp vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* 112k: 8 ua at 0.9 v
Xrr r gnd gnd sky130_fd_pr__res_high_po w=0.35 l=112.21
* 54/1: nine passes, 72 ua
Xpout vramp gramp vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=54 l=1 nf=9 ad=8.7 as=8.7 pd=62.9 ps=62.9 nrd=0.0483 nrs=0.0483
* 0.42/0.35: turns the copies off while disabled, because the loop no longer holds gramp
Xgoff gramp en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 1 pf: dominant pole of the current loop, also holds gramp against reset kicks
Xcg vm1 gramp sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36

* ramp capacitor on the bottom node, so that a reset moves no charge into vbot
* 0.51 pf: with the drains and wiring, 1.0 v in 8.5 ns at 72 ua
Xcr vramp vbot sky130_fd_pr__cap_mim_m3_1 w=15.82 l=15.82
* 8/0.15: 0.25 ns reset time constant
Xsw vramp rst vbot gnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.0362 nrs=0.0362

* ramp bottom, about 0.17 of vm1, held by a shunt regulator that sinks the ramp current
* 279k over 55k, set 20 mv low because the reset lands on the top of the bottom ripple
Xrt vm1 vset gnd sky130_fd_pr__res_high_po w=0.35 l=278.7
Xrbt vset rsw gnd sky130_fd_pr__res_high_po w=0.35 l=54.36
* 1/0.15: no divider current while disabled
Xrsw rsw en gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 4/1: lvt pair at 0.3 v common mode
Xb1 lc vbot tail2 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 4/1: matched to b1
Xb2 gsh vset tail2 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 2/1: mirror load
Xlc lc lc gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 2/1: mirror load
Xld gsh lc gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 4/1: 10 ua floor into the bottom node, so the shunt keeps it at vset with REF at 0 and no ramp current
Xpfloor vbot ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 16/0.5: sinks the 72 ua ramp current
Xsh vbot gsh gnd gnd sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0362 nrs=0.0362
* 1.5 pf: miller compensation around the shunt, loop near 8 mhz
Xcsh gsh vbot sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
* 4 pf: bottom ripple under 20 mv
Xcb vbot gnd sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* reset pulse from the clock edge to the end of the rc delay
* 1/0.15 and 1/0.35: clock gated by the enable
Xn1a n1 clk_i n1m gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xn1b n1m en gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xp1a n1 clk_i vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xp1b n1 en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 1/0.15 and 2/0.35: drives the rc
Xn2 c n1 gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xp2 c n1 vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 11k and 0.11 pf: 1.5 ns, the minimum off time
Xrd c x gnd sky130_fd_pr__res_high_po w=0.35 l=10.1
Xcd x gnd sky130_fd_pr__cap_mim_m3_1 w=7.35 l=7.35
* 0.42/0.15 and 0.84/0.35: small, slow input
Xn3 xdb x gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xp3 xdb x vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
* 1/0.15 and 1/0.35: nand of clock and delayed inverse
Xn4a rstb c n4m gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xn4b n4m xdb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xp4a rstb c vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xp4b rstb xdb vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 2/0.15 and 4/0.35: drives the reset switch and the comparator gate
Xn5 rst rstb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xp5 rst rstb vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.ends ramp
