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

RESULTS_TABLE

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

EN must be low while VIN ramps, because the sequencer has no power-on reset. CLK must run whenever EN is high and until a power-down sequence has finished.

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
