.subckt rail_holder vin hi mid lo refn refp en_up en_dn

* source amplifier bias, domain above
* 10 ua from about 0.9 v over 87 kohm; the switch sits at the top so that its gate has the whole domain at the slow corner
Xupen up_top up_off hi hi sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xupbias up_top up_cascode mid sky130_fd_pr__res_high_po w=0.35 l=62.4
* 25 kohm: cascode gates 0.25 v above the sinks' gates
Xupcasr up_cascode up_nbias mid sky130_fd_pr__res_high_po w=0.35 l=24.7
Xupnb up_nbias up_nbias mid mid sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ unit of the sinks
Xupnm up_pbias up_nbias mid mid sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ 1:1 into the pmos bias
Xuppb up_pbias up_pbias hi hi sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ unit of the tail

* source amplifier, folded cascode
* the rail is this amplifier's own ground, so the lvt pair works with its gates at the bottom of the domain
Xuptail up_tail up_pbias hi hi sky130_fd_pr__pfet_01v8_lvt w=64 l=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 nrd=0.00453 nrs=0.00453 $ 16x, 160 ua: the diode takes about 20 ua at 7 ma
Xupina up_fold_a refn up_tail hi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 $ weak inversion at 80 ua
Xupinb up_fold_b mid up_tail hi sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9 nrd=0.003625 nrs=0.003625 $ as xupina
Xupska up_fold_a up_nbias mid mid sky130_fd_pr__nfet_01v8 w=68 l=1 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 nrd=0.00426 nrs=0.00426 $ 17x, above the whole tail
Xupskb up_fold_b up_nbias mid mid sky130_fd_pr__nfet_01v8 w=68 l=1 nf=4 ad=9.86 as=14.79 pd=69.16 ps=103.74 nrd=0.00426 nrs=0.00426 $ as xupska
Xupcga up_mirror up_cascode up_fold_a mid sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 $ long enough to hold the fold nodes level, wide enough to leave the sinks 0.2 v at 7 ma
Xupcgb gn up_cascode up_fold_b mid sky130_fd_pr__nfet_01v8 w=16 l=0.5 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.0181 nrs=0.0181 $ as xupcga
Xupmd up_mirror up_mirror hi hi sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 $ 2 um: gn swings 0.6 v against the diode
Xupmo gn up_mirror hi hi sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 $ as xupmd

* source follower
* the amplifier's output current lands in a diode of the follower's finger width, so the follower's current follows it
* the gate pole is the diode's transconductance over the follower's gate capacitance and falls with the current,
* so the follower is kept small and the diode 0.25 um long, which passes more than a 0.15 um finger and lowers the ratio
Xdrive gn gn mid mid sky130_fd_pr__nfet_01v8 w=0.5 l=0.25 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* 140 um in 0.5 um fingers: 7 ma within the gate's swing at slow
Xsrc hi gn mid mid sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=280 ad=20.3 as=20.445 pd=221.2 ps=222.78 nrd=0.00207 nrs=0.00207

* source side off
Xupinvp up_off en_up hi hi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xupinvn up_off en_up mid mid sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ inverter, switch only
Xupclg gn up_off mid mid sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ pulls gn to the rail, switch only
Xupclp up_pbias en_up hi hi sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ holds the tail off, switch only

* sink amplifier bias, domain below
Xdnen down_top down_off mid mid sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
* 110 kohm: 10 ua
Xdnr down_top down_nbias lo sky130_fd_pr__res_high_po w=0.35 l=116.2
Xdnnb down_nbias down_nbias lo lo sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 $ unit of the tail

* sink amplifier, current-mirror ota
* the folded cascode's output stops a threshold short of the rail, where a fast-corner pfet still passes milliamperes,
* so this side mirrors its loads and pulls gp all the way to the rail
Xdntail down_tail down_nbias lo lo sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd=0.00604 nrs=0.00604 $ 12x, 120 ua
Xdnina down_load_a refp down_tail lo sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 $ long, so its vgs leaves 0.3 v of drain room under the loads
Xdninb down_load_b mid down_tail lo sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 nrd=0.0145 nrs=0.0145 $ as xdnina
Xdnloa down_load_a down_load_a mid mid sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 nrd=0.003625 nrs=0.003625 $ weak inversion, leaves the pair its drop
Xdnlob down_load_b down_load_b mid mid sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 nrd=0.003625 nrs=0.003625 $ as xdnloa
Xdnma gp down_load_a mid mid sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 nrd=0.003625 nrs=0.003625 $ 1:1
Xdnmb down_mirror down_load_b mid mid sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=2 ad=11.6 as=23.2 pd=80.58 ps=161.16 nrd=0.003625 nrs=0.003625 $ 1:1
Xdnmd down_mirror down_mirror lo lo sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 $ 16/1: the 8/2 mirror left gp no room at 7 ma and slow
Xdnmo gp down_mirror lo lo sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16 nrd=0.01812 nrs=0.01812 $ as xdnmd

* sink follower
* regular vt: the lvt follower passed 0.1 ma with gp 0.2 v from the rail
Xdp gp gp mid mid sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 nrd=0.232 nrs=0.232 $ one finger of xsnk
* 270 um in 1.25 um fingers: small enough for the gp pole to clear the loop at 1 ma into the rail
Xsnk foot gp mid mid sky130_fd_pr__pfet_01v8 w=270 l=0.15 nf=216 ad=39.15 as=39.5125 pd=332.64 ps=334.18 nrd=0.00107 nrs=0.00107
* 1 mm footer: the follower leaks tens of microamperes at vgs 0 at the fast corner
Xfoot foot en_dn lo lo sky130_fd_pr__nfet_01v8 w=1000 l=0.15 nf=200 ad=145 as=146.45 pd=1058 ps=1068.58 nrd=0.00029 nrs=0.00029

* sink side off
Xdninvp down_off en_dn mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xdninvn down_off en_dn lo lo sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.6905 nrs=0.6905 $ inverter, switch only
Xdnclb down_nbias down_off lo lo sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ holds the bias off, switch only
Xdnclg gp en_dn mid mid sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 $ pulls gp to the rail, switch only

* power-down tie
* the ladder holds the rail through this switch while the followers are off
Xtie mid en_dn refn mid sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725

* p-wells to the deep n-well, estimated junction loads at 0.25 ff/um2
Cwellup mid vin 80f
Cwelldn lo vin 30f

.ends rail_holder
