.subckt compensation vout vfb vea gnd

* output divider, three 33.3k units over one
Xr1a vout r1a gnd sky130_fd_pr__res_high_po w=0.69 l=69.66
Xr1b r1a r1b gnd sky130_fd_pr__res_high_po w=0.69 l=69.66
Xr1c r1b vfb gnd sky130_fd_pr__res_high_po w=0.69 l=69.66
Xrb vfb gnd gnd sky130_fd_pr__res_high_po w=0.69 l=69.66

* second zero and first pole
* 0.28 pf: zero at 5 mhz with the 100k input
Xc3 vout n3 sky130_fd_pr__cap_mim_m3_1 w=11.65 l=11.65
* 14.3k: pole at 40 mhz
Xr3 n3 vfb gnd sky130_fd_pr__res_high_po w=0.69 l=29.22

* integrator, first zero and second pole
* The power stage's 3.4 to 7 ohm of source resistance damps the lc to a q of 0.3 to 0.6, so its double pole at
* 5.1 mhz acts as two real poles. Both zeros sit on it and the loop falls at about 20 db a decade through the
* crossover, so the corners move the crossover about as much as they move the modulator's gain.
* 0.7 pf: crossover near 7 mhz at tt and 50 ma; 0.6 pf left ff with high passives 39 degrees at 3.4 ohm
Xc2 vfb n2 sky130_fd_pr__cap_mim_m3_1 w=18.56 l=18.56
* 45.5k: zero at 5 mhz
Xr2 n2 vea gnd sky130_fd_pr__res_high_po w=0.69 l=95.43
* 58 ff: pole at 60 mhz
Xc1 vfb vea sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25

.ends compensation
