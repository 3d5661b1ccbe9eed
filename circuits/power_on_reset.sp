.subckt power_on_reset vm1 gnd reset

* threshold
* sense stays at ground until vm1 passes the diode's drop, and the first inverter then trips near the nfet threshold
Xd sense sense vm1 vm1 sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ 1/1: drop near the lvt threshold, which places the release between 0.7 and 1.4 v over the corners
Xr sense gnd gnd sky130_fd_pr__res_high_po w=0.35 l=2000 $ 2 mohm: under 1 ua from vm1 at ff and 85 c

* first inverter
Xi1p trip sense vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.42 l=2 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ weak, so the trip sits near the nfet threshold
Xi1n trip sense gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ strong against i1p
Xct vm1 trip sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 50 ff: holds trip at vm1 while vm1 ramps faster than sense can follow

* output
Xi2p released trip vm1 vm1 sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ twice n
Xi2n released trip gnd gnd sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ minimum, restores the edge of trip
Xi3p reset released vm1 vm1 sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.5 ps=3.5 nrd=0.1726 nrs=0.1726 $ twice n
Xi3n reset released gnd gnd sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0.3452 nrs=0.3452 $ fan-out 2, into about 50 ff of flip-flop resets
.ends power_on_reset
