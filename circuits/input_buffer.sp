.subckt input_buffer in out vm1 gnd

* pad stage
Xi1n mid in gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ trip near 0.8 v from a 1.8 v pad
Xi1p mid in vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 $ twice n, off when the pad sits above vm1

* output stage
Xi2n out mid gnd gnd sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 nrd=0.1933 nrs=0.1933 $ about 50 ff of clock or enable fan-out
Xi2p out mid vm1 vm1 sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.0967 nrs=0.0967 $ twice n
.ends input_buffer
