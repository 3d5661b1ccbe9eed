.subckt lx_detect lx bot_on sense gnd

* divider, sense at about 0.3 of lx
Xctop lx sense sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ 14.6 ff
Xcbot sense gnd sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff keeps sense under vm1 at the top of lx

* reset while the n stack is on
Xrst sense bot_on gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ slow, so sense still follows lx while gb is held
.ends lx_detect
