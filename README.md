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

The figures below are from the whole sign-off that `.ci/run` made on a clean clone on 2026-12-21 (commit 4f83953): `signoff run signoff/bridge.toml` (SIGNOFF PASS) and `signoff run signoff/tavstack.toml` (SIGNOFF OPEN). The converter's rows are judged on the schematic, because the converter's configuration does not yet take the extracted bridge (bridge_in_converter in signoff/pending), at the typical (tt, 5.0 V, 27 C), slow (ss, 4.75 V, -40 C, high resistance and capacitance) and fast (ff, 5.25 V, 85 C, low resistance and capacitance) corners. The worst value over the row's points is given with the point that set it. Rows that are not met are listed with their reasons in signoff/pending.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (output, 50 mA) | 1.746 to 1.854 V | 1.785 V | tt, 5.0 V | met |
| function | 1.746 to 1.854 V | 1.782 to 1.792 V | all corners | met |
| function_mismatch (5 samples) | 1.746 to 1.854 V | 1.781 V | tt, sample 4 (1.781 to 1.792 V) | met |
| regulation (5 and 100 mA, 4.75 and 5.25 V) | 1.746 to 1.854 V | 1.787 to 1.802 V | not measured at slow and at fast with 4.75 V and 100 mA | not met |
| efficiency_100ma | at least 65 % | 66.8 % | fast, 5.0 V (75.3 % at tt) | met |
| load_step_dip | at most 180 mV | 152 mV | slow (99 mV at tt) | met |
| load_step_settle | at most 2 us | 0.70 us | slow (0.38 us at tt) | met |
| idle_current | at most 1.5 mA | 0.92 mA | tt | met |
| ripple (stretch) | at most 50 mV | 35.2 mV | slow, 5.25 V, 100 mA; not measured at slow and fast with 4.75 V | met where measured |
| rail_error (the project's own row) | -40 to 40 mV | -22.8 mV | fast, 5.25 V, 100 mA; not measured at slow and fast with 4.75 V and 100 mA | not met |
| stress_switching_steady | at most 1.98 V | 2.23 V | slow, 5.25 V, 5 mA (1.89 to 1.91 V at the other points) | not met |
| stress_switching_peak | at most 2.2 V | 3.48 V | slow, 5.25 V, 100 mA (3.03 V at tt) | not met |
| stress_mismatch | at most 2.2 V | 3.06 V | tt, sample 4 | not met |
| stress_load_step | at most 2.2 V | 3.78 V | slow, 4.75 V; not measured at slow, 5.25 V | not met |
| stress_wakeup | at most 2.2 V | 4.00 V | slow, 5.25 V | not met |
| stress_sleep | at most 2.2 V | 3.51 V | slow, 5.25 V, 100 mA | not met |
| stress_powerdown | at most 1.98 V | 1.94 V | fast, 5.25 V | met |
| wakeup_settle | at most 3 us | 2.44 us | slow, 5.25 V; not measured at tt with 5.0 V and at slow with 4.75 V | not met |
| wakeup_overshoot | at most 3 % | 0 % | every run measured; not measured at tt with 5.0 V and at slow with 4.75 V | not met |
| powerdown_current | at most 30 uA | 26.3 uA | fast, 85 C (17.4 uA at tt, 14.6 uA at slow) | met |
| loop_phase_margin | at least 45 degrees | 99.8 degrees | fast, crossing at 1.13 MHz (117.8 degrees at 2.03 MHz at tt); not measured at slow | not met |
| bias_startup | at most 500 ns | 33 ns | slow | met |
| restart_settle (the project's own row) | at most 3 us | 0.55 us | slow | met |
| p_stack_resistance (signoff/bridge.toml, extracted bridge) | at most 2.5 ohm | 2.27 ohm | slow (2.01 ohm at tt) | met |
| model_agreement, model_efficiency_20ma | | not built | | not met |
| sequencer_bench, _reset, _routing, _slack_slow, _slack_fast | | not built | | not met |

Efficiency at tt is 71.8 % at 50 mA and 75.3 % at 100 mA (5.0 V). At 5 mA it is 19 to 31 %, because the fixed gate-drive and holder losses dominate. The domains stay within 23 mV of a third of VIN while switching wherever measured. In the wake-up the bias is enabled 24 ns after EN, the drivers are released at 611 ns and the soft-start at 661 ns, at every corner. The stress rows are set by PC's drain-source on the forced rising edge, for which no remedy works yet (design notes, "Forced rising edge on the revised scheme").

The settled-converter testbenches start from the regulated state (benches/regulated.sp) and run on until their windows have settled. A run's minutes below are its wall-clock time with eight runs sharing the eight cores of the machine, in the same whole run, as printed by the testbench (run_minutes) or, where its measurement failed, from the times of its deck and log. The converter's run took 390 minutes of user and 5 of system time on one core, 59 minutes on eight, and the bridge's 6 minutes of one core, 4 minutes on eight (401 in all).

| testbench | simulated | runs | minutes per run | minutes in all |
|---|---|---|---|---|
| steady | 0.4 to 1.2 us, until the 20-cycle window has settled | 28 | 2.0 to 8.1 | 140 |
| wakeup | from power-down until the output has stayed in its band for 0.4 us, 3.4 us at most | 6 | 13.1 to 22.2 | 101 |
| load_step | 0.25 to 1.5 us, then 1.2 us around the step | 6 | 9.0 to 20.0 | 70 |
| loop | 0.25 to 1.5 us, then 1.1 us of tones | 3 | 8.8 to 12.6 | 31 |
| sleep | 0.63 to 0.77 us, enable falling at 0.3 us | 6 | 4.0 to 5.9 | 30 |
| wakeup_restart | 1.55 us, enable low from 0.3 to 0.5 us | 1 | 11.3 | 11 |
| powerdown | operating point, then 2 us with the clock running | 6 | 1.1 to 1.4 | 7 |
| idle | 1.5 us | 1 | 2.4 | 2 |
| bias_start | 1 us, the bias cell alone | 3 | under 0.1 | 0.1 |
| planted fault (powerdown, stress_powerdown) | as powerdown | 3 | | about 4 |
| signoff/bridge.toml | DRC, LVS, extraction, stack resistance, planted LVS fault | | | 6 |

The plan allows 150 minutes of one core for the whole sign-off, so that CI fits on two cores; the run above needs 2.7 times that, and signoff/pending records it (cpu_budget).

## Block testbenches

The block testbenches in benches/blocks/ are plain ngspice decks run by hand while designing. The figures below come from runs at tt, 27 C and VIN 5.0 V (5.25 V where marked) on 2026-12-20, and for the rail holders, the soft-start, the gate drive's edges, the P devices, the reset and the clock gate on 2026-12-21; they are schematic figures and are not part of the sign-off. In the holder rows, slow is ss at -40 C with high resistance and capacitance at 4.75 and 5.25 V, and fast is ff at 85 C with low resistance and capacitance at 5.25 V. The gate-drive rows before these edge rows describe the gate drive as it was on 2026-12-20, before GB's release became predictive.

| testbench | figure | value |
|---|---|---|
| error_amp_loop_ac | zeros of the type-III network | 2.49 and 2.30 MHz (plan 2.5 and 2.5) |
| error_amp_loop_ac | poles of the network | 39.2 and 60.4 MHz (plan 40 and 60) |
| error_amp_loop_ac | amplifier DC gain, supply current | 58.0 dB, 234 uA |
| error_amp_loop_ac | crossover and phase margin with 2 ns of loop delay | 7.97 MHz, 61.8 degrees |
| error_amp_cm_sweep | amplifier gain at 0, 0.3 and 0.6 V of common mode | 59.1, 58.7 and 57.7 dB |
| controller_ramp | ramp bottom, top, reset time, maximum duty | 0.296 V, 1.289 V, 1.56 ns, 84.4 % |
| controller_comparator_delay | delay at 20 mV of overdrive, 0.4 V and 1.2 V of common mode | 0.80 / 0.90 ns and 0.61 / 0.64 ns (rise / fall) |
| gate_drive_power_stage (5.25 V) | stage efficiency at 100 mA and 5 mA, with the VM1 and VM2 power counted | 78.8 % and 33.4 % |
| gate_drive_power_stage (5.25 V) | rising and falling dead time at 100 mA | 0.285 ns and 0.50 ns |
| gate_drive_rest (5.25 V) | gate levels with drv_en low | GT 5.25 V, GM 1.75 V, GB 1.75 V, LX 0 V |
| level_shift_chain (5.25 V) | delay of the middle and top shifters, rise / fall | 126 / 206 ps and 137 / 177 ps |
| input_buffer_clock | delay, rise / fall, into 50 fF | 163 / 181 ps |
| ladder_holder_load (tt, slow, fast) | domain error for -5, 0 and +5 mA into each rail | within 40 mV, worst -39.5 mV (middle domain, 5 mA into VM1, slow) |
| ladder_holder_load (tt, fast) | current from VIN with the holders enabled and disabled | 273 and 15.2 uA at tt, 968 and 20.3 uA at fast |
| holder_step (tt, slow, fast) | 4 mA steps of domain current with 10 ns edges: peak against the settled level, last time outside 2 mV | 12 to 35 mV, 149 to 563 ns |
| holder_step (tt, slow, fast) | steps between 0.3 and 1 mA out of each rail: last time outside 2 mV | 52 to 253 ns; at slow and 5.25 V VM1 still rings at the end of the run, with a 131 ns period growing by 9 % each period at 1 mA |
| holder_loop_ac (tt, slow, fast) | phase margin of each holder's source side with 0.3 and 1 mA out of its rail | VM1 -3.0 to 10.7 degrees at tt and slow and 30.8 to 38.7 at fast, VM2 19.7 to 31.0 degrees at tt and slow and 38.2 to 41.9 at fast |
| controller_wakeup_tran (tt, 50 mA) | soft-start: output capacitor current, settling after the release, overshoot | about 50 mA for 0.1 us, then 13 to 23 mA; 1.43 us; 0.83 % |
| gate_drive_edges (5.25 V, tt, ss, ff) | LX at GB's rise at 196 mA, and through a step from 148 to 250 mA | 0.37, 0.04 and 0.51 V; -0.23 to +0.29 V |
| gate_drive_edges (5.25 V, tt, ss, ff) | worst pair on forced rising edges, valley 0 to +150 mA | PC drain-source 3.01 to 3.55, 3.61 to 3.93 and 2.52 to 3.13 V |
| p_stack_device (ff, 85 C) | off leakage of a P device at 0.15 um, standard and high threshold | 28 uA/mm and 5 nA/mm |
| power_on_reset_ramp (tt, 10 us ramp) | reset release, current from VM1 once up | VM1 at 1.03 V, 0.57 uA |
| clock_buffer_gate (tt, ss, ff) | pulses passed with the gate opened and closed in both clock phases, current when closed | 7 full pulses of 5.04 to 5.05 ns; 0.27 nA at tt, 55 nA at ff and 85 C |

The comparator misses its 0.6 ns target at low common mode, and the error amplifier's gain-bandwidth into the network is about 67 MHz against the plan's 150 MHz. The loop figures above include both.

## Running

Two commands set up and run the converter at the typical corner, and run the tests:

```
make sim BENCH=steady CORNER=tt
make test
```

`make test` runs the sequencer's own cases in Icarus (`make sequencer_cases`, which fails on any failed case) and the pytest tests. `make sim` compiles the sequencer and its testbench-side starting states for ngspice's d_cosim and runs one bench through `signoff sim`, by default steady at the point of function_tt (SIMFLAGS sets others). `make signoff` runs the whole sign-off, the bridge's configuration and then the converter's, which is what CI runs. `make crossed` runs one block testbench of each block at the crossings of transistor corner, supply, temperature and passives that the locked corners leave out, which takes about 8 minutes on two cores; it is not part of CI, and its results are in the design notes ("Crossed corners").

The bridge has its own layout and sign-off. `make layout` writes build/gds/bridge.gds from layout/bridge.py, `make extracted` extracts it with Magic and merges its parallel fingers (build/extracted/bridge_merged.spice), and `signoff run signoff/bridge.toml` then runs DRC, LVS, extraction, the bridge's stack-resistance row and its planted fault. CI runs it ahead of the converter's sign-off. Each configuration carries a planted fault that the sign-off applies to a copy of the project and must see fail: in signoff/tavstack.toml the gate of a p cascode in the middle level shifter tied to ground instead of VM1 (tests/faults/level_shift_cascode_rail.patch, caught by stress_powerdown), and in signoff/bridge.toml PB's gate drawn onto X1 instead of VM2 (tests/faults/pb_gate_on_x1.patch, caught by LVS). `make layout_png` draws doc/bridge_layout.png with the Python that has the klayout module (PYTHON_EXE).

The sign-off command `signoff` is a tool that the project needs; it is installed on the machine and is not part of this repository. It runs every bench of signoff/tavstack.toml at the typical, slow and fast corners, with mismatch samples where a row asks for them, and compares each figure with the locked limits in signoff/tavstack.limits.toml. Its last line decides: only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

## Pins

| pin | direction | range | function |
|---|---|---|---|
| VIN | supply | 4.75 to 5.25 V | input, 33 nF off chip and 1 nF on chip |
| GND | supply | 0 V | ground and substrate |
| LX | output | 0 to VIN | switch node to the inductor |
| VOUT | input | 1.8 V | output sense for the feedback divider |
| REF | input | 0.9 V | reference |
| CLK | input | 0 to 1.8 V, 100 MHz | switching clock, also clocks the sequencer |
| EN | input | 0 to 1.8 V | high runs the converter, low is power-down |
| PGOOD | output | 0 to VM1 | asserted once the wake-up sequence has completed |

A power-on reset on VM1 is the sequencer's only asynchronous reset, so EN may be high or low while VIN ramps. EN should still stay low for about 20 us after VIN is up, while the ladder charges the holders' reference taps. CLK must run whenever EN is high and until a power-down sequence has finished. Its input buffer is gated off otherwise, so a clock left running in power-down draws no current from VM1.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; circuits/tavstack.sp is the converter top |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | the sign-off testbenches, plain ngspice decks, with the regulated starting state in regulated.sp and the sequencer's starting states in sequencer/; benches/blocks/ holds block testbenches and benches/bridge/ the bridge's own |
| layout/ | bridge.py, which draws the bridge with gdstk |
| tavmeas/ | measurement code that the benches run after ngspice (cycle averages, settling, overshoot, ripple, efficiency, loop gain, device stress) |
| tools/ | sizing_tables.py, which writes the gm/ID, on-resistance, gate-charge and inverter-delay tables in doc/sizing/; crossed_corners.py, which runs the block testbenches at the crossed corners; merge_fingers.py, which merges the extracted bridge's parallel fingers; render_layout.py, which draws a GDS to a PNG |
| tests/ | pytest tests of the measurement code, the crossed-corner script and the sizing script; faults/ holds the planted faults |
| doc/ | design review, design notes, sizing tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, Python 3 with numpy, pytest and gdstk, GNU make and the `signoff` command. `.ci/run` installs the Python packages from requirements.txt and checks that the others are present.
