.subckt compensation vout vfb vea gnd

* output divider, three 33.3k units over one
Xr1a vout r1a gnd sky130_fd_pr__res_high_po w=0.69 l=69.66
Xr1b r1a r1b gnd sky130_fd_pr__res_high_po w=0.69 l=69.66
Xr1c r1b vfb gnd sky130_fd_pr__res_high_po w=0.69 l=69.66
Xrb vfb gnd gnd sky130_fd_pr__res_high_po w=0.69 l=69.66

* second zero and first pole
* 0.64 pf: zero at 2.5 mhz with the 100k input
Xc3 vout n3 sky130_fd_pr__cap_mim_m3_1 w=17.84 l=17.84
* 6.25k: pole at 40 mhz
Xr3 n3 vfb gnd sky130_fd_pr__res_high_po w=0.69 l=12.15

* integrator, first zero and second pole
* 4.75 pf: sets the crossover near 8 mhz
Xc2 vfb n2 sky130_fd_pr__cap_mim_m3_1 w=48.73 l=48.73
* 13.4k: zero at 2.5 mhz
Xr2 n2 vea gnd sky130_fd_pr__res_high_po w=0.69 l=27.33
* 0.2 pf: pole at 60 mhz
Xc1 vfb vea sky130_fd_pr__cap_mim_m3_1 w=9.95 l=9.95

.ends compensation
