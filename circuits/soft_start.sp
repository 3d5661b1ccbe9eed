.subckt soft_start vm1 gnd vhalf ss_en ea_en vss hold

* release inverter
* 0.42/0.35 and 0.42/0.15: static
Xinvp ss_b ss_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xinvn ss_b ss_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* charge path, 100k plus the 50k of the divider
* 1/0.15: switch at 0.45 v, small against 150k
Xsc vhalf ss_en nc gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xrc nc vss gnd sky130_fd_pr__res_high_po w=0.35 l=99.6

* 2 pf: tau 0.3 us
Xcss vss gnd sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* discharge path, 2.5 times the charge resistance
* 375k: tau 0.75 us
Xrd vss nd gnd sky130_fd_pr__res_high_po w=0.35 l=376.3
* 1/0.15: closed while ss_en is low
Xsd nd ss_b gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* start latch, set by the first ss_en after ea_en and cleared by ea_en low
* hold grounds vss and the amplifier output until then, so the turn-on kick of the amplifier cannot start the loop. It stays released through the soft stop.
* 0.42/0.35 and 0.42/0.15: static
Xeip ea_b ea_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xein ea_b ea_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 0.84/0.35 stacks and 0.42/0.15: nor latch, static
Xq1 q1 ea_b vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xq2 started hold q1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xq3 started ea_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xq4 started hold gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xq5 q2 ss_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xq6 hold started q2 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xq7 hold ss_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xq8 hold started gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 2/0.15: holds vss against the kick through the amplifier's input pair
Xvh vss hold gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

.ends soft_start
