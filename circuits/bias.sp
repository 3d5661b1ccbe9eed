.subckt bias vm1 gnd bias_en ea_en ib_ea ib_cmp ib_ramp

* enable inverter
* 0.42/0.35: minimum lvt, static
Xeninvp en_b bias_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 0.42/0.15: minimum, static
Xeninvn en_b bias_en gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* constant-gm core
* 4/1: 10 ua, lvt so that the core fits 1.58 v
Xmp1 nb pb vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 4/1: matched to mp1
Xmp2 pb pb vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
* 2/2: unit device, 10 ua
Xmn1 nb nb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 8/2: four units, sets the gm ratio
Xmn2 pb nb rs gnd sky130_fd_pr__nfet_01v8 w=8 l=2 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.145 nrs=0.145
* 13k: sets 10 ua with the 4:1 ratio
Xrs rs gnd gnd sky130_fd_pr__res_high_po w=0.69 l=27

* start-up
* 0.42/12: weak pull-up, about 1 ua
Xstp st en_b vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=12 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905
* 1/1: overrides the pull-up once nb is up
Xstn st nb gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
* 1/0.5: pulls pb down until the core conducts
Xstk pb st gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* power-down clamps
* 0.84/0.35: holds pb at vm1, leakage only
Xoffp pb bias_en vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
* 0.84/0.15: holds nb at ground
Xoffn nb en_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452
* 0.42/0.15: keeps the start-up device off
Xoffs st en_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905

* gated mirror outputs
* 4/2: two units, 20 ua
Xoea oea nb gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145
* 2/0.15: enable switch
Xsea ib_ea ea_en oea gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 4/2: two units, 20 ua
Xocmp ocmp nb gnd gnd sky130_fd_pr__nfet_01v8 w=4 l=2 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.145 nrs=0.145
* 2/0.15: enable switch
Xscmp ib_cmp ea_en ocmp gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 2/2: one unit, 10 ua, on with the bias so that the ramp has settled before the loop starts
Xoramp oramp nb gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 1/0.15: enable switch
Xsramp ib_ramp bias_en oramp gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends bias
