.include ladder.sp
.include rail_holder.sp
.include domain_decap.sp
.include input_buffer.sp
.include clock_buffer.sp
.include power_on_reset.sp
.include sequencer.sp
.include controller.sp
.include gate_drive.sp
.include power_stage.sp

.subckt tavstack vin gnd lx vout ref clk en pgood

* domain rails
xladder vin gnd ref2p ref2n ref1p ref1n ladder
xhold2 vin vin vm2 vm1 ref2n ref2p hold_top hold_mid rail_holder
xhold1 vin vm2 vm1 gnd ref1n ref1p hold_mid bias_en rail_holder
xdecap3 vin vm2 domain_decap
xdecap2 vm2 vm1 domain_decap
xdecap1 vm1 gnd domain_decap

* holder enables carried up the stack
xhold_mid bias_en hold_mid vm2 vm1 gnd level_shift_mid
xhold_top hold_mid hold_top vin vm2 vm1 level_shift_top

* pins
* the clock's buffer is gated by the sequencer, so a clock left running in power-down draws nothing from vm1
xclk clk clk_i clk_en vm1 gnd clock_buffer
xen en en_i vm1 gnd input_buffer

* sequencing and regulation
xpor vm1 gnd reset power_on_reset
xseq clk_i en_i reset vm1 gnd clk_en bias_en ea_en drv_en ss_en pgood sequencer
xctl vm1 gnd ref vout clk_i bias_en ea_en ss_en pwm controller

* power path
xgd vin vm2 vm1 gnd pwm drv_en lx top_on mid_up bot_on gate_drive
* the bridge's wiring and wells come with its extraction, so the power stage's estimates are left out
xps vin vm2 vm1 gnd lx top_on mid_up bot_on power_stage wiring=0

* estimated wire loads
* rails run the height of the macro, the pwm net crosses the controller
cwire_vm2 vm2 gnd 2p
cwire_vm1 vm1 gnd 2p
cwire_pwm pwm gnd 5f
cwire_clk clk_i gnd 10f

.ends tavstack
