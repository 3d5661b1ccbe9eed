.subckt lx_detect lx bot_on sense gnd

* divider, sense at about 0.3 of lx
Xctop lx sense sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 $ 14.6 ff
Xcbot sense gnd sky130_fd_pr__cap_mim_m3_1 w=3.6 l=3.6 $ 26 ff keeps sense under vm1 at the top of lx

* reset while the n stack is on
Xrst sense bot_on gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ clears the divider within a few tens of ps of bot_on
.ends lx_detect
