.subckt sequencer clk_i en_i reset vm1 gnd clk_en bias_en ea_en drv_en ss_en pgood

* pin sampling
* thresholds near half of vm1 at every corner
Aclk [reset clk_i en_i] [reset_d clk_d en_d] sequencer_sample
Alogic [reset_d clk_d en_d] [clk_en_d bias_d ea_d drv_d ss_d pgood_d] sequencer_logic
Aout [clk_en_d bias_d ea_d drv_d ss_d pgood_d] [clk_en_r bias_r ea_r drv_r ss_r pgood_r] sequencer_drive

* supply load of the logic
* the cosimulated logic draws nothing, so this inverter charges the logic's estimated switched capacitance from the clock
* 170 ff each cycle: 23 flip-flops at about 5 ff of clock load each, 30 ff of clock buffers and wiring, two counter bits at 10 ff
* about 28 ua from vm1 while the clock runs; 2/1 um gives edges near 0.5 ns, so the charge is drawn over the edge as in the logic
Xload1 load clk_i vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xload0 load clk_i gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
cload_logic load gnd 170f

* output buffers on vm1
* the bridges stand for the flip-flops' own output stage; these inverters set the levels
* 2/1 then 4/2 um: minimum first stage off the bridge, then fan-out 2 into a few 10 ff enable inputs
Xclk1 clk_en_n clk_en_r vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xclk0 clk_en_n clk_en_r gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xclk3 clk_en clk_en_n vm1 vm1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xclk2 clk_en clk_en_n gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

Xbias1 bias_n bias_r vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xbias0 bias_n bias_r gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xbias3 bias_en bias_n vm1 vm1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xbias2 bias_en bias_n gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

Xea1 ea_n ea_r vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xea0 ea_n ea_r gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xea3 ea_en ea_n vm1 vm1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xea2 ea_en ea_n gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

Xdrv1 drv_n drv_r vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xdrv0 drv_n drv_r gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xdrv3 drv_en drv_n vm1 vm1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xdrv2 drv_en drv_n gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

Xss1 ss_n ss_r vm1 vm1 sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xss0 ss_n ss_r gnd gnd sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
Xss3 ss_en ss_n vm1 vm1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xss2 ss_en ss_n gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* pgood leaves the macro: 4x the others
* 4/2 then 16/8 um: drives the pin and its 2 pf of board load in about 1 ns
Xpg1 pgood_n pgood_r vm1 vm1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
Xpg0 pgood_n pgood_r gnd gnd sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
Xpg3 pgood pgood_n vm1 vm1 sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.036 nrs=0.036
Xpg2 pgood pgood_n gnd gnd sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.74 pd=8.58 ps=12.87 nrd=0.0725 nrs=0.0725

* 20 ps sampling and 150 ps edges, about a flip-flop's clock-to-output
* one threshold, because a band between two passes x to the logic, and 0 to x then x to 1 are two rising clock edges
.model sequencer_sample adc_bridge(in_low=0.8 in_high=0.8 rise_delay=20p fall_delay=20p)
.model sequencer_drive dac_bridge(out_low=0 out_high=1.55 out_undef=0.8 input_load=1f t_rise=150p t_fall=150p)

.ends sequencer
