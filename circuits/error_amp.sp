.subckt error_amp vm1 gnd inp inn out ibias hold

* bias from the 20 ua input
* 8/1: 20 ua input diode
Xpd ibias ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725
* 40/1: five units, 100 ua tail
Xtail tail ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.0725 nrs=0.0725
* 8/1: 20 ua into the sink diode
Xb1 nbd ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725
* 6/3: quarter of a sink
Xnd nbd nbd gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* 8/1: 20 ua into the cascode diode
Xb2 ncas ibias vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725
* 2.2/2: weak diode, puts the folding nodes near 0.3 v
Xncb ncas ncas gnd gnd sky130_fd_pr__nfet_01v8 w=2.2 l=2 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 nrd=0.1318 nrs=0.1318
* 6/3: 20 ua out of the pfet cascode diode
Xb3 pcas nbd gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483
* 1.5/1: weak diode, leaves 0.4 v across the mirror sources
Xpcb pcas pcas vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1.5 l=1 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0.1933 nrs=0.1933

* input pair
* 192/1: 192 um2 for 1.1 mv offset sigma, gm/id near 15 at 45 ua
Xin1 fa inp tail vm1 sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 nrd=0.0242 nrs=0.0242
* 192/1: matched to in1
Xin2 fb inn tail vm1 sky130_fd_pr__pfet_01v8_lvt w=192 l=1 nf=16 ad=27.84 as=31.32 pd=196.64 ps=221.22 nrd=0.0242 nrs=0.0242

* folding sinks and cascodes
* 24/3: 80 ua, long and at 0.25 v vdsat so that their offset share stays near 0.4 mv
Xs1 fa nbd gnd gnd sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0483 nrs=0.0483
* 24/3: matched to s1
Xs2 fb nbd gnd gnd sky130_fd_pr__nfet_01v8 w=24 l=3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.0483 nrs=0.0483
* 8/0.5: 30 ua lvt cascode, low vgs for output swing
Xc1 ga ncas fa gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725
* 8/0.5: matched to c1
Xc2 out ncas fb gnd sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0725 nrs=0.0725

* wide-swing pfet mirror
* 32/3: 30 ua, 96 um2 keeps their offset share near 0.3 mv
Xt1 ta ga vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0362 nrs=0.0362
* 32/3: matched to t1
Xt2 tb ga vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=32 l=3 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74 nrd=0.0362 nrs=0.0362
* 16/0.5: 30 ua cascode
Xtc1 ga pcas ta vm1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725
* 16/0.5: matched to tc1
Xtc2 out pcas tb vm1 sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0725 nrs=0.0725

* output held low until the soft-start is first released
* 1/0.15: empties the integrator before the loop is released
Xhold out hold gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

.ends error_amp
