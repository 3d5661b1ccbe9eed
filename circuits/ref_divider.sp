.subckt ref_divider ref vhalf gnd

* two equal 100k units, ratio set by matching
Xrtop ref vhalf gnd sky130_fd_pr__res_high_po w=0.35 l=99.6
Xrbot vhalf gnd gnd sky130_fd_pr__res_high_po w=0.35 l=99.6

* 20 pf: the input pair's 1.1 pf to the tail couples fast moves of the output into vhalf
Xcf vhalf gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=4

.ends ref_divider
