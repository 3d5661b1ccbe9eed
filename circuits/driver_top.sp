.subckt driver_top in out vin vm2

* 1/2 um: about 5 ff at the input
Xp1 s1 in vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xn1 s1 in vm2 vm2 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29

* taper of 3.5 per stage
Xp2 s2 s1 vin vin sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 nrd=0.04143 nrs=0.04143
Xn2 s2 s1 vm2 vm2 sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 nrd=0.08286 nrs=0.08286
Xp3 s3 s2 vin vin sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74 nrd=0.01208 nrs=0.01208
Xn3 s3 s2 vm2 vm2 sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16 nrd=0.02417 nrs=0.02417
* 90/45 um: fan-out 5.5 into the gt output stage
Xp4 out s3 vin vin sky130_fd_pr__pfet_01v8 w=90 l=0.15 nf=18 ad=13.05 as=14.5 pd=95.22 ps=105.8 nrd=0.003222 nrs=0.003222
Xn4 out s3 vm2 vm2 sky130_fd_pr__nfet_01v8 w=45 l=0.15 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 nrd=0.006444 nrs=0.006444

* isolated p-well to the deep n-well, estimated junction load
Cwell vm2 vin 18.8f

.ends driver_top
