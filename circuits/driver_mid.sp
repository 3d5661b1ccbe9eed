.subckt driver_mid in out vin vm2 vm1

* 1/2 um: about 5 ff at the input
Xp1 s1 in vm2 vm2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xn1 s1 in vm1 vm1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* taper of 5 per stage
Xp2 s2 s1 vm2 vm2 sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0.029 nrs=0.029
Xn2 s2 s1 vm1 vm1 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
* 100/50 um: fan-out 13 into the gm switches
Xp3 out s2 vm2 vm2 sky130_fd_pr__pfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.4 nrd=0.0029 nrs=0.0029
Xn3 out s2 vm1 vm1 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48 nrd=0.0058 nrs=0.0058

* isolated p-well to the deep n-well, estimated junction load
Cwell vm1 vin 10f

.ends driver_mid
