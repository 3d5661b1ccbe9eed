.subckt driver_bot in out vm1 gnd

* 1/2 um: about 5 ff at the input
Xp1 s1 in vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xn1 s1 in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* taper of 6 per stage
Xp2 s2 s1 vm1 vm1 sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417
Xn2 s2 s1 gnd gnd sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.04833 nrs=0.04833
* 70/35 um: fan-out 5.7 into the gb output stage
Xp3 out s2 vm1 vm1 sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=14 ad=10.15 as=11.6 pd=74.06 ps=84.64 nrd=0.004143 nrs=0.004143
Xn3 out s2 gnd gnd sky130_fd_pr__nfet_01v8 w=35 l=0.15 nf=7 ad=5.8 as=5.8 pd=42.32 ps=42.32 nrd=0.008286 nrs=0.008286

.ends driver_bot
