.subckt bridge vin vm2 vm1 gnd lx pa_on gm_down na_off gt gm gb x1 x2 y1 y2 gmx

* p stack
* every stack device in 10 um fingers as drawn: under the sign-off's model selection the hvt bin of 5 um
* fingers doubles the on-resistance at ff
* high threshold: at 0.15 um the standard device leaks 28 ua/mm with its gate at its source (ff, 85 c), the hvt device 5 na/mm
* 7.25 mm: 0.73 ohm at 1.58 v drive, as the 6 mm standard device
Xpa x1 gt vin vin sky130_fd_pr__pfet_01v8_hvt w=250 l=0.15 nf=25 m=29 ad=37.7 as=37.7 pd=267.5 ps=267.5 nrd=0.00116 nrs=0.00116
* high threshold as pa: the blocking devices hold every off p device between two rails, so each must leak little
* 7.25 mm: matches pa
Xpb x2 vm2 x1 x1 sky130_fd_pr__pfet_01v8_hvt w=250 l=0.15 nf=25 m=29 ad=37.7 as=37.7 pd=267.5 ps=267.5 nrd=0.00116 nrs=0.00116
* 9.5 mm: 0.56 ohm at 1.58 v drive
* the lvt device at 0.35 um lowered the rising-edge drain-source peak by only 0.1 v for 50 % more gate charge, and leaks
* high threshold as pa; at the edge current it needs about 0.14 v more gate-source than the 8 mm standard device
Xpc lx gm x2 x2 sky130_fd_pr__pfet_01v8_hvt w=250 l=0.15 nf=25 m=38 ad=37.7 as=37.7 pd=267.5 ps=267.5 nrd=0.00116 nrs=0.00116

* n stack
* 4 mm: 0.26 ohm at 1.58 v drive
Xnc lx gm y2 y2 sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=25 m=16 ad=37.7 as=37.7 pd=267.5 ps=267.5 nrd=0.00116 nrs=0.00116
* 4 mm: matches nc
Xnb y2 vm1 y1 y1 sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=25 m=16 ad=37.7 as=37.7 pd=267.5 ps=267.5 nrd=0.00116 nrs=0.00116
* 4 mm: matches nc
Xna y1 gb gnd gnd sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=25 m=16 ad=37.7 as=37.7 pd=267.5 ps=267.5 nrd=0.00116 nrs=0.00116

* blocking devices
* 100 um: recharges x1 to vm2 within a few hundred ps
Xnp1 x1 gt vm2 vm2 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029
* 20 um: weak, so x2 can rise above gm and turn pc on during the hard rising edge
Xnp2 x2 vm2 gm gm sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145
* 100 um: as np1
Xpn1 y1 gb vm1 vm1 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029
* 100 um: as np1
Xpn2 y2 vm1 gm gm sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029

* gt output stage
* 500 um pull-up: pa turns off within 0.2 ns, so lx starts to fall at once
Xgtp gt pa_on vin vin sky130_fd_pr__pfet_01v8 w=500 l=0.15 nf=100 ad=72.5 as=73.95 pd=529 ps=539.6 nrd=0.00058 nrs=0.00058
* 60 um pull-down: pa turns on over about 0.4 ns, which limits the rise of x2 ahead of lx
Xgtn gt pa_on vm2 vm2 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd=0.004833 nrs=0.004833

* gm output stage
* each switch drives gm through a clamp whose gate sits inside the middle domain (1.0 v above vm1 for n,
* 1.0 v below vm2 for p), so the stage pulls gm only weakly while gm is inside the domain and hard once it
* passes the rail. gm then follows lx on slow edges, while the gate charge of pc and nc, which carries most of
* a fast lx step into gm, is absorbed at the rail
* the pull-up switch is high threshold in 10 um fingers, two 580 um devices for the drive of 960 um of the standard one, because
* it is off across the middle domain in power-down, where the standard device leaked 7 ua per 480 um (ff, 85 c)
Xgmp gmy gm_down vm2 vm2 sky130_fd_pr__pfet_01v8_hvt w=580 l=0.15 nf=58 m=2 ad=84.1 as=87 pd=596.8 ps=617.4 nrd=0.0005 nrs=0.0005 $ switch
Xgmcp gm gmcp gmy gmy sky130_fd_pr__pfet_01v8 w=720 l=0.15 nf=144 m=2 ad=104.4 as=105.85 pd=761.8 ps=772.4 nrd=0.0004028 nrs=0.0004028 $ clamp at vm2, 1.44 mm, since the kit's bins end near 1 mm
Xgmn gmx gm_down vm1 vm1 sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.7 ps=1026.3 nrd=0.0003021 nrs=0.0003021 $ switch
Xgmcn gm gmcn gmx gmx sky130_fd_pr__nfet_01v8 w=960 l=0.15 nf=192 ad=139.2 as=140.65 pd=1015.7 ps=1026.3 nrd=0.0003021 nrs=0.0003021 $ clamp at vm1, wider trades the fast falling edge against gm rising with lx at 5 ma

* gb output stage
* 400/200 um: fan-out 8 into na
Xgbp gb na_off vm1 vm1 sky130_fd_pr__pfet_01v8 w=400 l=0.15 nf=80 ad=58 as=59.45 pd=423.2 ps=433.8 nrd=0.000725 nrs=0.000725
Xgbn gb na_off gnd gnd sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2 nrd=0.00145 nrs=0.00145

* gb guard
* holds gb low until lx is below about 1.4 v, whenever the release comes early
* the divider sits at a third of lx and two inverters square it, because a guard gated by the divider itself
* gives way gradually against xgbp long before its threshold
Xgsa lx gsense sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 98 ff
Xgsb gsense gnd sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7 $ 151 ff, a third of lx with the inverter's gate
Xgrst gsense gb gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ clears the divider while na conducts
Xgin glow gsense gnd gnd sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01813 nrs=0.01813 $ low vt, trips near 0.45 v of gsense
Xgip glow gsense vm1 vm1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.01813 nrs=0.01813 $ as wide as n, so the trip stays low
Xgon ghold glow gnd gnd sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd=0.00725 nrs=0.00725 $ releases the guard, fan-out 6
Xgop ghold glow vm1 vm1 sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 $ half of n
Xguard gb ghold gnd gnd sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1 nrd=0.00116 nrs=0.00116 $ holds gb under na's threshold against xgbp

* gm clamp bias
* a divider of about 1 mohm draws 1.75 ua from vm2 to vm1, and 10 pf holds each gate against the clamps' gate coupling
Xgbias1 vm2 gmcn vm2 sky130_fd_pr__res_high_po w=0.35 l=463 $ 430 kohm
Xgbias2 gmcn gmcp vm2 sky130_fd_pr__res_high_po w=0.35 l=154 $ 143 kohm
Xgbias3 gmcp vm1 vm2 sky130_fd_pr__res_high_po w=0.35 l=463 $ 430 kohm
Xgdcn gmcn vm1 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pf
Xgdcp gmcp vm1 sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7 $ 10 pf

* lx to gm tracking
* 3 pf: makes gm follow lx rather than x2 through the edge
Xtrack lx gm sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7

.ends bridge
