.subckt rail_holder hi mid lo gn ref gp en_up en_dn

* source side, hi to mid
* 2.7 mm: 10x the ladder replica, 130 ua quiescent, weak inversion up to a few ma
Xsrc hi gn srcs srcs sky130_fd_pr__nfet_01v8 w=900 l=0.15 nf=180 m=3 ad=130.5 as=131.9 pd=952.2 ps=962.8 nrd=0.000322 nrs=0.000322
* 1 mm switch: 1.5 ohm in series with the follower
Xsrcen srcs en_up mid mid sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 m=2 ad=72.5 as=73.95 pd=529 ps=539.6 nrd=0.00058 nrs=0.00058

* 500k bleed: without it the node between the off follower and the off switch floats above hi in power-down
Xbleed srcs mid lo sky130_fd_pr__res_high_po w=0.35 l=538

* sink side, mid to lo
* 5.4 mm lvt: 10x the replica, as strong as the source side
Xsnk snkd gp mid mid sky130_fd_pr__pfet_01v8_lvt w=900 l=0.35 nf=180 m=6 ad=130.5 as=131.9 pd=952.2 ps=962.8 nrd=0.000322 nrs=0.000322
* 1 mm footer, enabled from the domain below
Xsnken snkd en_dn lo lo sky130_fd_pr__nfet_01v8 w=500 l=0.15 nf=100 m=2 ad=72.5 as=73.95 pd=529 ps=539.6 nrd=0.00058 nrs=0.00058

* power-down tie
* the ladder holds the rail through this switch while the followers are off
Xtie mid en_dn ref mid sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

.ends rail_holder
