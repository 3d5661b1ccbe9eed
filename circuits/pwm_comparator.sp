.subckt pwm_comparator vm1 gnd inp inn rst ea_en ibias pwm

* bias from the 20 ua input
* 4/0.5: 20 ua diode
Xpd ibias ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 10/0.5: 50 ua tail of the pfet pair
Xpt ptail ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.058 nrs=0.058
* 2/0.5: 10 ua into the nfet diode
Xpn nd ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 1/0.5: 10 ua diode
Xnd nd nd gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 5/0.5: 50 ua tail of the nfet pair
Xnt ntail nd gnd gnd sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 nrd=0.116 nrs=0.116
* 5.5/0.5: 55 ua folding sinks, just above the pfet tail
Xsa fa nd gnd gnd sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 nrd=0.1055 nrs=0.1055
Xsb fb nd gnd gnd sky130_fd_pr__nfet_01v8 w=5.5 l=0.5 nf=2 ad=0.7975 as=1.595 pd=6.08 ps=12.16 nrd=0.1055 nrs=0.1055
* 2/0.5 and 0.6/1: 10 ua into a weak diode, cascode gate near 0.8 v
Xpc ncas ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xnc ncas ncas gnd gnd sky130_fd_pr__nfet_01v8 w=0.6 l=1 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78 nrd=0.4833 nrs=0.4833

* complementary input pairs, so that the 0.3 to 1.3 v ramp range is covered
* 24/0.35: lvt pair for the lower half, wide for gm at 25 ua
Xip1 fa inp ptail vm1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0483 nrs=0.0483
Xip2 fb inn ptail vm1 sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0483 nrs=0.0483
* 4/0.15: lvt pair for the upper half
Xin1 ua inp ntail gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145
Xin2 x inn ntail gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145

* folding cascodes, so that both pairs sum into one mirror
* 4/0.15: lvt cascodes
Xca ua ncas fa gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145
Xcb x ncas fb gnd sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145
* 6/0.35: short lvt mirror for speed
Xda ua ua vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0967 nrs=0.0967
Xdb x ua vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0967 nrs=0.0967

* x is held near the trip point of the next stage by a self-biased inverter, so that it swings little and fast
* 0.84/0.35 and 0.42/0.15: about 4 kohm at the trip point
Xkp x x kp vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xkn x x gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 2/0.35: opens the clamp while disabled
Xks kp en_b vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 0.42/0.15: holds x low while disabled, so that no stage draws crowbar current and pwm starts low
Xkh x en_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 3.36/0.35 and 1.3/0.15: four times the clamp, nfet trimmed so that x1 reaches the nor threshold with x at the clamp point
Xgp x1 x vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=3.36 l=0.35 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 nrd=0.0863 nrs=0.0863
Xgn x1 x gnd gnd sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18 nrd=0.2231 nrs=0.2231

* output, high while inp is above inn, low during the ramp reset and while disabled
* 1/0.35 and 0.42/0.15: static enable inverter
Xep en_b ea_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xen en_b ea_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 4/0.35 stack and 1.5/0.15: nor of x1, rst and en_b into the 10 ff driver input
* rst sits at the top of the stack: turning off, its device injects its channel charge into its drain, which
* lower in the stack was isolated with x1 high and rose 0.27 v above vm1, across xo3
Xo1 o2 en_b o1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xo2 o1 rst vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xo3 pwm x1 o2 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xo4 pwm x1 gnd gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
Xo5 pwm rst gnd gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
Xo6 pwm en_b gnd gnd sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933
* 0.42/1: keeper on the node above xo3 while pwm is low, which would otherwise float with x1 high
Xo7 o2 pwm vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

.ends pwm_comparator
