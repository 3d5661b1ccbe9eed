.subckt level_shift_top in out vin vm2 vm1

* input buffers
Xinn xa in vm1 vm1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ drives the kick on a
Xinp xa in vm2 vm2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ twice n
Xbufn xb xa vm1 vm1 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ drives the kick on b
Xbufp xb xa vm2 vm2 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ twice n

* kicks
* each edge moves both latch nodes by most of a domain, so the latch flips within 0.1 ns
* and the cascodes below never see the whole swing of a node that lags its buffer
Xkicka xa a sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 60 ff, about five times the latch node
Xkickb xb b sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ as xkicka

* dc branches
* both cascode gates sit at vm2, so a branch stops conducting once its latch node is down at vm2
* and neither state draws current, which keeps a static input defined from the operating point on
Xcna za vm2 xa xa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ holds za's lower end inside the middle domain
Xcpa za vm2 a a sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ low vt conducts down to vm2 plus 0.3 v, below the latch trip, and outruns xlpa there
Xcnb zb vm2 xb xb sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ as xcna
Xcpb zb vm2 b b sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as xcpa

* latch
Xlpa a b vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ long so that a dc branch alone can flip the latch, also at sf
Xlpb b a vin vin sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ as xlpa
Xlna a b vm2 vm2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ settles the low node at vm2 after the kick
Xlnb b a vm2 vm2 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ as xlna

* output
Xoutn out a vm2 vm2 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ driver input and wiring
Xoutp out a vin vin sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 nrd=0.2302 nrs=0.2302 $ 1.5 times n
.ends level_shift_top
