.subckt ref_divider ref vhalf gnd

* two equal 100k units, ratio set by matching
Xrtop ref vhalf gnd sky130_fd_pr__res_high_po w=0.35 l=99.6
Xrbot vhalf gnd gnd sky130_fd_pr__res_high_po w=0.35 l=99.6

.ends ref_divider
