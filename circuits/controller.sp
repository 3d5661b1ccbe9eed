.include bias.sp
.include ref_divider.sp
.include soft_start.sp
.include error_amp.sp
.include compensation.sp
.include ramp.sp
.include pwm_comparator.sp

.subckt controller vm1 gnd ref vout clk_i bias_en ea_en ss_en pwm

xbias vm1 gnd bias_en ea_en ib_ea ib_cmp ib_ramp bias
xref ref vhalf gnd ref_divider
xss vm1 gnd ref vhalf ib_ea ss_en ea_en vss hold soft_start
xea vm1 gnd vss vfb vea ib_ea hold error_amp
xcomp vout vfb vea gnd compensation
xramp vm1 gnd ref clk_i bias_en ib_ramp vramp rst ramp
xpwm vm1 gnd vea vramp rst ea_en ib_cmp pwm pwm_comparator

.ends controller
