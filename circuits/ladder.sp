.subckt ladder vin gnd ref2p ref2n ref1p ref1n

* plain divider: each rail's source amplifier aims at its n tap, the sink amplifier at its p tap
* rband sets the 14 mv dead band between them; rhead takes out the two contact heads of each segment
.param rthird=110k rband=0.93k rhead=0.51k rsq=325 rw=0.69
Xra vin ref2p gnd sky130_fd_pr__res_high_po w={rw} l={(rthird-rband/2-rhead)*rw/rsq}
Xrd2 ref2p ref2n gnd sky130_fd_pr__res_high_po w={rw} l={(rband-rhead)*rw/rsq}
Xrb ref2n ref1p gnd sky130_fd_pr__res_high_po w={rw} l={(rthird-rband-rhead)*rw/rsq}
Xrd1 ref1p ref1n gnd sky130_fd_pr__res_high_po w={rw} l={(rband-rhead)*rw/rsq}
Xrc ref1n gnd gnd sky130_fd_pr__res_high_po w={rw} l={(rthird-rband/2-rhead)*rw/rsq}

* tap filters
* 5 pf each: 0.5 us through the 110 kohm taps, short against the 20 us start-up hold
Xc2p ref2p gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xc2n ref2n gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xc1p ref1p gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50
Xc1n ref1n gnd sky130_fd_pr__cap_mim_m3_1 w=50 l=50

.ends ladder
