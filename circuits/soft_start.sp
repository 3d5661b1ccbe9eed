.subckt soft_start vm1 gnd ref vhalf ibias ss_en ea_en vss hold

* release inverter
* 0.42/0.35 and 0.42/0.15: static
Xinvp ss_b ss_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xinvn ss_b ss_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* charge path
* vss charges towards ref, twice its final level, and is then clamped to vhalf, so the output capacitor takes
* 15 to 30 ma through the whole ramp rather than the 100 ma that a plain rc towards vhalf draws at its release
* 1/0.35 lvt, body at ref: some tens of kohm at the slow corner, small against 450k
Xsc ref_sw ss_b ref ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 1/0.35 lvt: opens once the clamp has closed
Xsd2 ref_ch done ref_sw ref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 450k: tau 1.8 us with 4 pf, vhalf reached 1.25 us after the release
Xrc ref_ch vss gnd sky130_fd_pr__res_high_po w=0.35 l=448

* 4 pf
Xcss vss gnd sky130_fd_pr__cap_mim_m3_1 w=44.72 l=44.72

* end-of-ramp comparator
* 1/1 lvt: 2.5 ua, an eighth of the error amplifier's bias diode, on with ea_en
Xct ctail ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 4/1 lvt: about 3 mv of offset sigma, which the clamp turns into a step of a few mv
Xca cma vss ctail vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 5/1 against 4/1: trips about 8 mv below vhalf, so the output stays firmly high once the clamp has closed
Xcb reached vhalf ctail vm1 sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* 1/1 mirror
Xcm1 cma cma gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xcm2 reached cma gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* done latch, set once vss reaches vhalf and cleared while ss_en is low
* 0.84/0.35 stacks and 0.42/0.15: nor latch, static
Xd1 dq1 ss_b vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xd2 done done_b dq1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xd3 done ss_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xd4 done done_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xd5 dq2 reached vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xd6 done_b done dq2 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
Xd7 done_b reached gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
Xd8 done_b done gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* clamp
* 1/0.15: a few kohm against the 24 pf of vss and vhalf, so kicks through the amplifier's input pair stay small
Xcl vss done vhalf gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* discharge path
* 187k: tau 0.75 us from vhalf, which keeps the sink current under 50 ma
Xrd vss nd gnd sky130_fd_pr__res_high_po w=0.35 l=186.7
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
