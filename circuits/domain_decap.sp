.subckt domain_decap top bottom

* 3 nf: three in series make the 1 nf across vin
* 5/5 cells in inversion, 0.21 pf each, well at the domain top
Xcap top bottom top top sky130_fd_pr__pfet_01v8 w=5 l=5 m=14000 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058

.ends domain_decap
