.subckt ladder vin gnd gn2 ref2 gp2 gn1 ref1 gp1

* resistors take up what the replica drops leave of each third (0.47 v nmos, 0.16 v lvt pmos at 13 ua)
.param rtop=92k rmid=80k rbot=116k
.param rw=0.69 rsq=325

* top third
Xrtop vin gn2 gnd sky130_fd_pr__res_high_po w={rw} l={rtop*rw/rsq}
* replica of the vm2 holder, 1/5 of its followers, so its drain bias makes up the rest
Xn2 gn2 gn2 ref2 ref2 sky130_fd_pr__nfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.3 ps=581.9 nrd=0.000537 nrs=0.000537
Xp2 gp2 gp2 ref2 ref2 sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 m=2 ad=130.5 as=131.9 pd=952.2 ps=962.8 nrd=0.000322 nrs=0.000322

* middle third
Xrmid gp2 gn1 gnd sky130_fd_pr__res_high_po w={rw} l={rmid*rw/rsq}
* replica of the vm1 holder
Xn1 gn1 gn1 ref1 ref1 sky130_fd_pr__nfet_01v8 w=540 l=0.15 nf=108 ad=78.3 as=79.75 pd=571.3 ps=581.9 nrd=0.000537 nrs=0.000537
Xp1 gp1 gp1 ref1 ref1 sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 m=2 ad=130.5 as=131.9 pd=952.2 ps=962.8 nrd=0.000322 nrs=0.000322

* bottom third
Xrbot gp1 gnd gnd sky130_fd_pr__res_high_po w={rw} l={rbot*rw/rsq}

* tap hold-up
* 20 pf each: the followers' gate capacitance would otherwise drag the 100 kohm taps with the rails
Xcgn2 gn2 gnd sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xcgp2 gp2 gnd sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xcgn1 gn1 gnd sky130_fd_pr__cap_mim_m3_1 w=100 l=100
Xcgp1 gp1 gnd sky130_fd_pr__cap_mim_m3_1 w=100 l=100

.ends ladder
