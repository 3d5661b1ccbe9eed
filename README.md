# tavstack

tavstack is a hard-macro synchronous buck converter for SKY130. It makes a 1.8 V core rail at up to 100 mA from a 4.75 to 5.25 V board supply, switching at 100 MHz, and it uses only 1.8 V core devices. The input is split into three stacked domains of VIN/3 (GND to VM1, VM1 to VM2, VM2 to VIN). The power stage is a three-transistor cascode bridge in which every device spans one domain, with blocking FETs that short the gate and source of each off cascode device, after "Cascode Monolithic DC-DC Converter for Reliable Operation at High Input Voltages" (Section 2) and "A 100 MHz, 91.5 % Peak Efficiency Integrated Buck Converter With a Three-MOSFETs Cascode Bridge" (Section II.A). Each inner rail is held by a class-AB pair of source followers, each driven by an amplifier in its own domain against a plain tap of the ladder. A voltage-mode loop with type-III compensation runs in the bottom domain, and a SystemVerilog sequencer handles wake-up and power-down.

```
 VIN ─┬──── ladder (res_high_po) ── taps ── rail holders (amplifier per follower) ── VM2, VM1
      │   top    VM2..VIN : level shift ─ driver_top ─ GT ─┐
      │   middle VM1..VM2 : level shift ─ driver_mid ─ GM ─┤ bridge ── LX ── 60 nH ──┬── VOUT
      │   bottom 0..VM1   : ───────────── driver_bot ─ GB ─┘                        16 nF
 CLK ─┼─ gated buffer ─ ramp ─┐                                                       │
 REF ─┼─ divider ─ soft-start ─ error amp (type III) ─ PWM comparator ─ dead time ─ phases
      │                                                       LX-low detector ─┘
 EN ──┴─ input buffer ─ sequencer (SystemVerilog, power-on reset) ─ clk_en, bias_en, ea_en, drv_en, ss_en, PGOOD
```

## Results

The figures below are from the whole sign-off that `.ci/run` made on a clean clone of commit 518d098 on 2026-12-22, with an empty HOME and the stock ngspice that CI runs: `signoff run signoff/bridge.toml` ended SIGNOFF PASS and `signoff run signoff/tavstack.toml` SIGNOFF OPEN, with exit 0. Every converter row is judged with the bridge extracted from its drawing (Magic's netlist with its fingers merged) and every other block as its schematic, at the typical (tt, 5.0 V, 27 C), slow (ss, 4.75 V, -40 C, high resistance and capacitance) and fast (ff, 5.25 V, 85 C, low resistance and capacitance) corners. The worst value over the row's points is given with the point that set it. Rows that are not met are listed with their figures and reasons in signoff/pending. The power_up rows are the project's own and start from a ramp of VIN from 0 V with no analog starting state, and with the sequencer started in its off state with its reset released, so these runs do not show the power-on reset setting the logic from an unknown state (Pins, below).

| row | limit | worst figure | where | netlist | status |
|---|---|---|---|---|---|
| function_tt (output, 50 mA) | 1.746 to 1.854 V | 1.789 V | tt, 5.0 V | extracted bridge | met |
| function | 1.746 to 1.854 V | 1.7893 V | tt (1.7893 to 1.7908 V at every corner) | extracted bridge | met |
| function_mismatch (5 samples) | 1.746 to 1.854 V | 1.785 V | tt, sample 1 (1.785 to 1.791 V) | extracted bridge | met |
| regulation (5 and 100 mA, 4.75 and 5.25 V) | 1.746 to 1.854 V | 1.786 to 1.802 V | fast, 4.75 V, 100 mA and fast, 5.25 V, 5 mA | extracted bridge | met |
| efficiency_100ma | at least 65 % | 71.5 % | slow, 5.0 V (72.5 % at tt, 72.7 % at fast) | extracted bridge | met |
| load_step_dip | at most 180 mV | 92.7 mV | slow (67.8 mV at tt) | extracted bridge | met |
| load_step_settle | at most 2 us | 0.22 us | slow (0.09 us at tt) | extracted bridge | met |
| idle_current | at most 1.5 mA | 0.772 mA | tt | extracted bridge | met |
| ripple (stretch) | at most 50 mV | 28.7 mV | tt, 4.75 V, 100 mA | extracted bridge | met |
| rail_error (the project's own row) | -40 to 40 mV | -33.3 mV | fast, 4.75 V, 100 mA | extracted bridge | met |
| stress_switching_steady | at most 1.98 V | 1.979 V | slow, 5.25 V, 100 mA, NB's drain-source 1.0 ns after a rising edge (1.889 to 1.964 V at the other points) | extracted bridge | met |
| stress_switching_peak | at most 2.2 V | 3.275 V | slow, 5.25 V, 100 mA (2.930 V at tt) | extracted bridge | not met |
| stress_mismatch | at most 2.2 V | 2.918 V | tt, sample 3 | extracted bridge | not met |
| stress_load_step | at most 2.2 V | 3.373 V | slow, 5.25 V | extracted bridge | not met |
| stress_wakeup | at most 2.2 V | 3.836 V | slow, 5.25 V | extracted bridge | not met |
| stress_sleep | at most 2.2 V | 3.247 V | slow, 5.25 V, 100 mA | extracted bridge | not met |
| stress_powerdown | at most 1.98 V | 1.926 V | tt, 5.25 V | extracted bridge | met |
| wakeup_settle | at most 3 us | 2.40 us | slow (2.08 us at tt) | extracted bridge | met |
| wakeup_overshoot (on the output averaged over one clock period) | at most 3 % | 2.30 % | fast (0 % at tt, 0.04 % at slow) | extracted bridge | met |
| powerdown_current | at most 30 uA | 28.7 uA | fast, 85 C (17.8 uA at tt, 14.6 uA at slow) | extracted bridge | met |
| loop_phase_margin | at least 45 degrees | 59.5 degrees | fast, crossing at 7.27 MHz (75.5 degrees at 6.32 MHz at tt, 90.0 at 3.83 MHz at slow) | extracted bridge | met |
| bias_startup | at most 500 ns | 33 ns | slow | schematic (bias cell alone) | met |
| restart_settle (the project's own row) | at most 3 us | 0.44 us | slow | extracted bridge | met |
| power_up_stress, power_up_stress_own (2 us, 100 us and 1 ms ramps, EN low and high) | at most 1.98 V | 1.89 V | fast, 5.25 V, 85 C (1.62 to 1.80 V at tt and slow with their own supply) | extracted bridge | met |
| power_up_current (as power_up_stress) | at most 30 uA | 28.8 uA | fast, 5.25 V, 85 C (17.8 uA at tt, 14.6 uA at slow) | extracted bridge | met |
| power_up_peak, power_up_peak_own (through the ramp) | at most 2.2 V | 2.452 V | tt, 5.0 V, 2 us ramp (2.15 to 2.27 V with 5.25 V and 85 C; at most 1.89 V through 100 us and 1 ms ramps) | extracted bridge | not met |
| power_up_settle (EN 20 us after a 2 us ramp) | at most 3 us | 2.41 us | slow (2.09 us at tt, 1.91 us at fast) | extracted bridge | met |
| power_up_overshoot (as wakeup_overshoot) | at most 3 % | 2.38 % | fast (0 % at tt, 0.01 % at slow) | extracted bridge | met |
| power_up_idle_current | at most 1.5 mA | 0.772 mA | tt | extracted bridge | met |
| p_stack_resistance (signoff/bridge.toml, SIGNOFF PASS) | at most 2.5 ohm | 2.27 ohm | slow (2.01 ohm at tt, 1.92 ohm at fast) | extracted bridge | met |
| model_agreement, model_efficiency_20ma | | not built | | | not met |
| sequencer_bench, _reset, _routing, _slack_slow, _slack_fast | | not built | | | not met |

The settling rows (load_step_settle, wakeup_settle, restart_settle and power_up_settle) and the overshoot rows (wakeup_overshoot and power_up_overshoot) are read on the output averaged over one clock period, which leaves the switching ripple out, so the instantaneous output is not what these rows judge; load_step_dip is read on the instantaneous output. The REF source that the results assume is in the pin table (Pins, below).

At tt, 5.0 V and 100 mA the converter loses 68.6 mW for 174.4 mW out, and the design notes ("Where the power goes at 100 mA") split it block by block: the P stack's forced rising edge about 19 mW, the two rail holders 16 mW, conduction 11 mW and the bridge's output stages 9 mW. The domains stay within 34 mV of a third of VIN while switching at every point. In the wake-up the bias is enabled 24 ns after EN, the drivers are released at 611 ns and the soft-start at 661 ns, at every corner. The stress rows are set by PC's drain-source on the forced rising edge, for which the gate law of the plan's second revision is not built yet (design notes, "Forced rising edge on the revised scheme").

The settled-converter testbenches start from the regulated state (benches/regulated.sp) and run on until their windows have settled, powerdown, wakeup and idle start from the DC power-down state (benches/powered_down.sp), and the power_up testbenches start from VIN at 0 V. A run's minutes below are its wall-clock time with eight runs sharing the eight cores of the machine, in the clean-clone run of 518d098, as printed by the testbench (run_minutes). The converter's run took 137.8 minutes of user and 3.4 of system time on one core, 23.7 minutes on eight, and the bridge's 4.1 minutes of one core, 2.7 minutes on eight: about 145 minutes in all, within the 300 allowed. The same machine has given 233 and 360 minutes for the earlier sign-off without the power_up testbenches (clean-clone runs of a4d7ede and 6b1b9d0), so the cost moves by more than half between runs and signoff/pending keeps the budget open (cpu_budget).

| testbench | simulated | runs | minutes per run | minutes in all |
|---|---|---|---|---|
| wakeup | from power-down until the output has stayed in its band for 0.4 us: 2.35 to 2.85 us | 6 | 4.6 to 7.0 | 33.7 |
| steady | 0.4 to 0.6 us, until the 20-cycle window has settled | 28 | 0.8 to 1.5 | 29.7 |
| power_up_wake | a 2 us ramp, 20 us in power-down, then the wake-up until the output has stayed in its band for 0.4 us | 3 | 6.9 to 7.8 | 22.5 |
| load_step | 0.25 to 0.41 us, then 0.7 us around the step | 6 | 2.0 to 2.6 | 13.7 |
| power_up | a ramp of 2 us, 100 us or 1 ms, then 200 us, with EN low or high and the clock stopped | 30 | 0.2 to 0.6 | 12.8 |
| sleep | 0.63 to 0.77 us, enable falling at 0.3 us | 6 | 1.4 to 2.0 | 9.7 |
| loop | 0.25 us, then 0.6 us of tones | 3 | 1.9 to 2.2 | 6.1 |
| wakeup_restart | 1.35 us, enable low from 0.3 to 0.5 us | 1 | 3.4 | 3.4 |
| power_up_idle | a 2 us ramp, 20 us in power-down, then 1.5 us enabled | 1 | 3.0 | 3.0 |
| powerdown | operating point, then 2 us with the clock running | 6 | 0.4 to 0.5 | 2.4 |
| idle | 1.5 us | 1 | 1.1 | 1.1 |
| bias_start | 1 us, the bias cell alone | 3 | under 0.1 | 0.1 |
| planted fault (powerdown, stress_powerdown) | as powerdown | 3 | | about 1.5 |
| signoff/bridge.toml | DRC, LVS, extraction, stack resistance, planted LVS fault | | | 4.1 |

The machine's `ngspice` command runs a faster build when FARM_NGSPICE=1 is set, which gave the same figures in about a fifth of the time (72.7 minutes of user time for the converter's run of commit 1330329); CI runs the stock build.

## Block testbenches

The block testbenches in benches/blocks/ are plain ngspice decks run by hand while designing, with the sign-off's ngspice settings from benches/blocks/.spiceinit. Those that check device stress read it from their raw file with `python3 -m tavmeas.blocks`. The figures below are schematic figures and are not part of the sign-off. They come from runs at tt, 27 C and VIN 5.0 V (5.25 V where marked) on 2026-12-20, and on 2026-12-21 for the rail holders, the loop network, the soft-start, the gate drive's edges (with the drawn loads that the power stage now estimates from the extraction), the P devices, the reset and the clock gate, and on 2026-12-22 for gate_drive_held_off. The other gate-drive rows were run before the dead time gained its power-down hold (three devices, about 0.5 fF more on its node e) and were not run again. In the holder rows, slow is ss at -40 C with high resistance and capacitance at 4.75 and 5.25 V, and fast is ff at 85 C with low resistance and capacitance at 5.25 V. The gate-drive rows before the edge rows describe the gate drive as it was on 2026-12-20, before GB's release became predictive, with the bridge's earlier wire estimates.

| testbench | figure | value |
|---|---|---|
| error_amp_loop_ac | zeros of the type-III network | 4.97 and 4.91 MHz, on the damped filter's pole near 5 MHz |
| error_amp_loop_ac | poles of the network | 39.9 and 61.4 MHz (plan 40 and 60) |
| error_amp_loop_ac | amplifier DC gain, supply current, gain-bandwidth into the network | 59.3 dB, 232 uA, 234 MHz |
| error_amp_loop_ac | crossover and phase margin with the power stage as 3.4 and 5.0 ohm at 50 mA | 8.30 MHz and 65.2 degrees, 5.84 MHz and 77.2 degrees |
| error_amp_cm_sweep | amplifier gain at 0, 0.3 and 0.6 V of common mode | 59.1, 58.7 and 57.7 dB |
| controller_ramp | ramp bottom, top, reset time, maximum duty | 0.296 V, 1.289 V, 1.56 ns, 84.4 % |
| controller_comparator_delay | delay at 20 mV of overdrive, 0.4 V and 1.2 V of common mode | 0.80 / 0.90 ns and 0.61 / 0.64 ns (rise / fall) |
| gate_drive_power_stage (5.25 V) | stage efficiency at 100 mA and 5 mA, with the VM1 and VM2 power counted | 78.8 % and 33.4 % |
| gate_drive_power_stage (5.25 V) | rising and falling dead time at 100 mA | 0.285 ns and 0.50 ns |
| gate_drive_rest (5.25 V) | gate levels with drv_en low | GT 5.25 V, GM 1.75 V, GB 1.75 V, LX 0 V |
| level_shift_chain (5.0 V) | fall of the top output, with the latch PMOS at 2 um | 281 ps |
| input_buffer_clock | delay, rise / fall, into 50 fF | 163 / 181 ps |
| holder_loop_ac (tt, slow, fast) | lowest phase margin of either holder, 7 mA out to 7 mA in | 48.9 degrees at tt, 66.2 and 58.8 degrees at slow with 4.75 and 5.25 V, 54.5 degrees at fast |
| ladder_holder_load (tt, slow, fast) | domain error with 7 mA out of and into each rail | within 38 mV out of a rail, -40.1 to -64.9 mV into a rail (signoff/pending, holder_sink_error) |
| ladder_holder_load (tt, fast) | current from VIN with the holders enabled | 591 uA at tt, 982 uA at fast |
| holder_step (tt, slow, fast) | steps of domain current: last time outside 2 mV | within 301 ns, 650 ns for a slow rise across the dead band at slow and 5.25 V, no growing ringing |
| controller_wakeup_tran (tt, 50 mA) | settling after the soft-start's release, overshoot | 1.39 us, 0.99 % |
| gate_drive_edges (5.25 V, tt, ss, ff, drawn loads) | LX at GB's rise in the two cycles of a step from 148 to 250 mA, then at 250 mA | 3.04 and 3.85 V, 1.66 and 2.59 V, 2.70 and 3.72 V; then 0.49 to 0.53 V, -0.30 to 1.57 V and 0.89 to 1.28 V (signoff/pending, gb_guard_latency) |
| gate_drive_edges (5.25 V, tt, ss, ff, drawn loads) | worst pair on the rising and falling edges of that step | PC drain-source 3.70, 4.03 and 3.42 V; PB drain-source 2.55 and 2.75 V at tt and ss, NP2 gate-source 2.57 V at ff |
| p_stack_device (ff, 85 C) | off leakage of a P device at 0.15 um, standard and high threshold | 28 uA/mm and 5 nA/mm |
| power_on_reset_ramp (tt, 10 us ramp) | reset release, current from VM1 once up | VM1 at 1.03 V, 0.57 uA |
| clock_buffer_gate (tt, ss, ff) | pulses passed with the gate opened and closed in both clock phases, current when closed | 7 full pulses of 5.04 to 5.05 ns; 0.27 nA at tt, 55 nA at ff and 85 C |
| gate_drive_held_off (5.25 V; tt, ss, ff at 27 C) | GB with drv_en low, started with hold and GB at ground and e high | at VM1 within 0.81, 0.92 and 0.70 ns |

The comparator misses the plan's 0.6 ns at low common mode (signoff/pending, comparator_delay). The loop's margin on the converter includes it.

`python3 tools/finger_bins.py` reads every device of 20 um or more in its own finger and in fingers of 1 to 10 um at tt, slow and fast, because the kit's model bin follows the finger width; the bridge's stacks are written in the drawing's 10 um fingers for that reason (design notes, "Schematic fingers as drawn").

## Running

Two commands set up and run the converter at the typical corner, and run the tests:

```
make sim BENCH=steady CORNER=tt
make test
```

`make test` runs the sequencer's own cases in Icarus (`make sequencer_cases`, which fails on any failed case) and the pytest tests. `make sim` compiles the sequencer and its testbench-side starting states for ngspice's d_cosim and runs one bench through `signoff sim`, by default steady at the point of function_tt (SIMFLAGS sets others). `make signoff` runs the whole sign-off, the bridge's configuration and then the converter's, which is what CI runs. `make crossed` runs one block testbench of each block at the crossings of transistor corner, supply, temperature and passives that the locked corners leave out, which takes about 4 minutes on two cores (8.6 minutes of one core); it is not part of CI, its results are in the design notes ("Crossed corners"), and what fails there stands in signoff/pending.

The bridge has its own layout and sign-off. `make layout` writes build/gds/bridge.gds from layout/bridge.py, `make extracted` extracts it with Magic and merges its parallel fingers (build/extracted/bridge_merged.spice), and `signoff run signoff/bridge.toml` then runs DRC, LVS, extraction, the bridge's stack-resistance row and its planted fault. CI runs it ahead of the converter's sign-off. Each configuration carries a planted fault that the sign-off applies to a copy of the project and must see fail: in signoff/tavstack.toml the gate of a p cascode in the middle level shifter tied to ground instead of VM1 (tests/faults/level_shift_cascode_rail.patch, caught by stress_powerdown), and in signoff/bridge.toml PB's gate drawn onto X1 instead of VM2 (tests/faults/pb_gate_on_x1.patch, caught by LVS). `make layout_png` draws doc/bridge_layout.png with the Python that has the klayout module (PYTHON_EXE).

The sign-off command `signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository. It runs every bench of signoff/tavstack.toml at the typical, slow and fast corners, with mismatch samples where a row asks for them, and compares each figure with the locked limits in signoff/tavstack.limits.toml. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VIN | supply | 4.75 to 5.25 V | input, 33 nF off chip and 1 nF on chip |
| GND | supply | 0 V | ground and substrate |
| LX | output | 0 to VIN | switch node to the inductor |
| VOUT | input | 1.8 V | output sense for the feedback divider |
| REF | input | 0.9 V | reference, into a 200 kOhm divider to GND; the results are for 0.9 V through 1 kOhm, as every converter testbench drives it, which by division sets the output about 9 mV lower than a stiff 0.9 V source would (a stiff source was not run) |
| CLK | input | 0 to 1.8 V, 100 MHz | switching clock, also clocks the sequencer |
| EN | input | 0 to 1.8 V | high runs the converter, low is power-down |
| PGOOD | output | 0 to VM1 | asserted once the wake-up sequence has completed |

A power-on reset on VM1 is the sequencer's only asynchronous reset. While EN is low, the gate drive holds the N stack on (GB at VM1, so PN1 is off) from the first moments of a supply ramp, and the ladder brings the domains to thirds of VIN. Ramps of VIN from 0 V over 2 us, 100 us and 1 ms, with EN low or high and CLK stopped, were shown at tt with 5.0 V and 27 C, at slow with 4.75 V and -40 C, and at tt, slow and fast with 5.25 V and 85 C (power_up). 200 us after the ramp VM1 stands at 1.57 to 1.75 V, no device holds more than 1.89 V, and VIN draws at most 28.8 uA. EN must stay low until 20 us after VIN is up, while the ladder charges the holders' reference taps, or, with EN high through the ramp, CLK must stay stopped until then; that case was run with the sequencer started in its off state (power_on_reset in signoff/pending says why, at fast, a simulation that relies on the power-on reset does not show PGOOD valid before CLK runs). A wake-up with EN raised 20 us after a 2 us ramp meets the wake-up rows at every corner (power_up_wake, settled within 2.41 us with at most 2.38 % overshoot), and the idle current from that state is the same 0.772 mA at tt as from the DC power-down state. Otherwise CLK must run whenever EN is high and until a power-down sequence has finished. Its input buffer is gated off otherwise, so a clock left running in power-down draws no current from VM1.

Two power-up cases fail and are listed in signoff/pending. Through a 2 us ramp the top level shifter holds GT at VM2 until VIN passes about 2.9 V, so PA and PB conduct and PC's drain-source reaches 2.45 V at tt with 5.0 V and 2.15 to 2.27 V with 5.25 V and 85 C, against 2.2 V (power_up_peak). A 20 us ramp read 2.01 V at tt with 5.0 V. With EN high and CLK running through a 2 us ramp, the converter starts part-way up the ramp, as soon as the sequencer's reset has released and its synchroniser has passed EN, while the ladder's taps still lag the ramp. When VIN is up VM1 stands at 0.99 V at fast, with 3.04 V across the top level shifter's latch PMOS, and at 1.23 V at tt, although the output still settles within 2 % 0.9 to 2.3 us after VIN is up (power_up_enabled_ramp). Slower ramps with EN high and CLK running were not shown.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; circuits/tavstack.sp is the converter top |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | the sign-off testbenches, plain ngspice decks, with the board in board.sp and board_pins.sp, the regulated starting state in regulated.sp, the power-down starting state in powered_down.sp and the sequencer's starting states in sequencer/; the power_up testbenches ramp VIN from 0 V with no analog starting state and start the sequencer in its off state with its reset released (build/rtl/sequencer_off.vvp), so they do not show the power-on reset setting the logic from an unknown state; benches/blocks/ holds block testbenches and benches/bridge/ the bridge's own |
| layout/ | bridge.py, which draws the bridge with gdstk |
| tavmeas/ | measurement code that the benches run after ngspice (cycle averages, settling, overshoot, ripple, efficiency, loop gain, device stress), and blocks.py, which reads a block testbench's device stress from its raw file |
| tools/ | sizing_tables.py, which writes the gm/ID, on-resistance, gate-charge and inverter-delay tables in doc/sizing/; crossed_corners.py, which runs the block testbenches at the crossed corners; merge_fingers.py, which merges the extracted bridge's parallel fingers; finger_bins.py, which checks each wide device's finger width against the kit's model bins; render_layout.py, which draws a GDS to a PNG |
| tests/ | pytest tests of the measurement code, the crossed-corner, finger and sizing scripts; faults/ holds the planted faults |
| doc/ | design review, design notes, sizing tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, Python 3 with numpy, pytest and gdstk, GNU make and the `signoff` command. `.ci/run` installs the Python packages from requirements.txt and checks that the others are present.
