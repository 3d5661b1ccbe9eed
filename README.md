# tavstack

tavstack is a hard-macro synchronous buck converter for SKY130. It makes a 1.8 V core rail at up to 100 mA from a 4.75 to 5.25 V board supply, switching at 100 MHz, and it uses only 1.8 V core devices. The input is split into three stacked domains of VIN/3 (GND to VM1, VM1 to VM2, VM2 to VIN). The power stage is a three-transistor cascode bridge in which every device spans one domain, with blocking FETs that short the gate and source of each off cascode device, after "Cascode Monolithic DC-DC Converter for Reliable Operation at High Input Voltages" (Section 2) and "A 100 MHz, 91.5 % Peak Efficiency Integrated Buck Converter With a Three-MOSFETs Cascode Bridge" (Section II.A). A voltage-mode loop with type-III compensation runs in the bottom domain, and a SystemVerilog sequencer handles wake-up and power-down.

```
 VIN ─┬──── ladder (res_high_po) ── replica taps ── rail holders ── VM2, VM1
      │   top    VM2..VIN : level shift ─ driver_top ─ GT ─┐
      │   middle VM1..VM2 : level shift ─ driver_mid ─ GM ─┤ bridge ── LX ── 60 nH ──┬── VOUT
      │   bottom 0..VM1   : ───────────── driver_bot ─ GB ─┘                        16 nF
 CLK ─┼─ input buffer ─ ramp ─┐                                                       │
 REF ─┼─ divider ─ soft-start ─ error amp (type III) ─ PWM comparator ─ dead time ─ phases
      │                                                       LX-low detector ─┘
 EN ──┴─ input buffer ─ sequencer (SystemVerilog) ─ bias_en, ea_en, drv_en, ss_en, PGOOD
```

## Results

Every figure below is from `signoff run signoff/tavstack.toml` on 2026-12-20, on the schematic (no layout is extracted yet), at the typical (tt, 5.0 V, 27 C), slow (ss, 4.75 V, -40 C, high resistance and capacitance) and fast (ff, 5.25 V, 85 C, low resistance and capacitance) corners. The worst value over the row's points is given with the point that set it. Rows that are not met are listed with their reasons in signoff/pending.

| row | limit | worst figure | where | status |
|---|---|---|---|---|
| function_tt (output, 50 mA) | 1.746 to 1.854 V | 1.784 V | tt, 5.0 V | met |
| function | 1.746 to 1.854 V | 1.783 to 1.787 V | all corners | met |
| function_mismatch (5 samples) | 1.746 to 1.854 V | 1.754 V | tt, sample 1 | met |
| regulation (5 and 100 mA, 4.75 and 5.25 V) | 1.746 to 1.854 V | 1.738 V | slow, 4.75 V, 100 mA | not met |
| efficiency_100ma | at least 65 % | 74.9 % | fast, 5.0 V | met |
| load_step_dip | at most 180 mV | 86 mV | tt | met |
| load_step_settle | at most 2 us | 1.50 us | slow | met |
| idle_current | at most 1.5 mA | 0.53 mA | tt | met |
| ripple (stretch) | at most 50 mV | 150 mV | slow, 4.75 V, 100 mA | not met |
| stress_switching_steady | at most 1.98 V | 3.19 V | slow, 5.25 V, 100 mA | not met |
| stress_switching_peak | at most 2.2 V | 3.19 V | slow, 5.25 V, 100 mA | not met |
| stress_mismatch | at most 2.2 V | 2.74 V | tt, sample 1 | not met |
| stress_load_step | at most 2.2 V | 3.17 V | slow, 5.25 V | not met |
| stress_wakeup | at most 2.2 V | 3.66 V | slow, 5.25 V | not met |
| stress_sleep | at most 2.2 V | no figure | runs exceed their budget | not met |
| stress_powerdown | at most 1.98 V | 1.89 V | fast, 5.25 V | met |
| wakeup_settle | at most 3 us | 3.46 us | slow | not met |
| wakeup_overshoot | at most 3 % | 7.2 % | slow | not met |
| powerdown_current | at most 30 uA | 159 uA | fast, 85 C | not met |
| loop_phase_margin | at least 45 degrees | 19.8 degrees | slow; no crossover found at fast | not met |
| bias_startup | at most 500 ns | 33 ns | slow | met |
| model_agreement, model_efficiency_20ma | | not built | | not met |
| sequencer_bench, _reset, _routing, _slack_slow, _slack_fast | | not built | | not met |

Efficiency at 5.0 V is 71.8 % at 50 mA and 75.7 % at 100 mA at tt. At 5 mA it is 27 to 31 %, because the fixed gate-drive and holder losses dominate.

Time taken by one run of each testbench at tt, with eight runs sharing the eight cores of the machine (the same run):

| testbench | simulated | time |
|---|---|---|
| steady | 2.5 us | 5.4 to 7.0 min |
| load_step | 4 us | 12 to 13 min |
| wakeup | 3.5 us | 10 to 11 min |
| loop | 3 us | 9.2 min |
| idle | 1.5 us | 1.6 min |
| powerdown | 3 us | 1.7 to 2.1 min |
| bias_start | 1 us | under 1 s |
| sleep | 7 us | not finished in 30 min |

The plan allows 2 minutes for steady and 5 for any other run, so the converter is still too costly to simulate; signoff/pending records it.

## Block testbenches

The block testbenches in benches/blocks/ are plain ngspice decks run by hand while designing. The figures below come from runs at tt, 27 C and VIN 5.0 V (5.25 V where marked) on 2026-12-20; they are schematic figures and are not part of the sign-off.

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

The comparator misses its 0.6 ns target at low common mode, and the error amplifier's gain-bandwidth into the network is about 67 MHz against the plan's 150 MHz. The loop figures above include both.

## Running

Two commands set up and run the converter at the typical corner, and run the tests:

```
make sim BENCH=steady CORNER=tt
make test
```

`make sim` compiles the sequencer for ngspice's d_cosim and runs one bench through `signoff sim`. `make signoff` runs the whole sign-off, which is what CI runs.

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

EN must be low while VIN ramps, because the sequencer has no power-on reset, and for about 20 us after VIN is up, while the ladder charges the holders' bias taps. CLK must run whenever EN is high and until a power-down sequence has finished.

## Layout of the repository

| folder | contents |
|---|---|
| circuits/ | one SPICE subcircuit a block; circuits/tavstack.sp is the converter top |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | the sign-off testbenches, plain ngspice decks; benches/blocks/ holds block testbenches |
| tavmeas/ | measurement code that the benches run after ngspice (cycle averages, settling, overshoot, ripple, efficiency, loop gain, device stress) |
| tools/ | sizing_tables.py, which writes the gm/ID, on-resistance, gate-charge and inverter-delay tables in doc/sizing/ |
| tests/ | pytest tests of the measurement code and the sizing script |
| doc/ | design review, design notes, sizing tables |
| signoff/ | the sign-off configuration, the locked limits and the pending list |

## Tools

ngspice 45 with d_cosim and Icarus Verilog 13, Python 3 with numpy and pytest, GNU make and the `signoff` command. `.ci/run` installs the Python packages from requirements.txt and checks that the others are present.
