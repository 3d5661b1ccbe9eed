.subckt clock_buffer in out enable vm1 gnd

* enable complement
Xe1n enable_b enable gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ static, minimum
Xe1p enable_b enable vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ twice n

* gate latch, written while the pad is low
* the pad drives only the pass gates, so a running clock moves no charge from vm1 while the latch already holds the enable
Xwp gate in enable vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ overpowers the latch's long nfet
Xwn gate_b in enable_b vm1 sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ as wp
Xl1p gate_b gate vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ minimum
Xl1n gate_b gate gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ long, so a pass device can write the latch
Xl2p gate gate_b vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ minimum
Xl2n gate gate_b gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ as l1n

* pad stage
* the gate transistor sits next to mid, so the pad's own nfet only moves a node that is already at ground
Xi1p mid in vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ as the plain input buffer
Xi1g mid gate vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ holds mid high while gated
Xi1m mid gate stack gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ twice the plain buffer's nfet, two in series
Xi1n stack in gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ as i1m

* output stage
Xi2n out mid gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.1933 nrs=0.1933 $ about 50 ff of clock fan-out
Xi2p out mid vm1 vm1 sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0967 nrs=0.0967 $ twice n
.ends clock_buffer
