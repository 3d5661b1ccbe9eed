* board around the macro: supply, off-chip passives, reference and clock

* supply
vsup vsup 0 {vdd}

* 100 mhz clock with 200 ps edges
vclk clk_source 0 pulse(0 {vio} 1n 0.2n 0.2n 4.8n 10n)

.include board_pins.sp
