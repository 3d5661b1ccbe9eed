Design review
=============

The plan of the converter was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was shown with a concrete failing case. The last column names the testbench or run that covers it. Rows and benches named here are those of the sign-off configuration signoff/tavstack.toml.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The falling LX edge takes 0.3 ns at the 196 mA peak of full load and 0.8 ns at the 101 mA peak of 5 mA. GB must be up within 0.33 ns at full load, or the body diode of NA pulls Y1 to -0.7 V and NB sees 2.45 V from gate to source, but must wait until LX is below about 1.3 V at 5 mA, or NC and NB take 2.7 to 2.9 V. No single fixed dead time fits both.
     - blocker
     - GB rises at the later of the fixed dead time, set for full load, and an LX-low detector in the bottom domain. The rising edge keeps the plain fixed dead time.
     - steady at 5.25 V, 5 and 100 mA (stress_switching_peak), which also prints LX's minimum, LX when GB rises and the device and terminal pair that set the peak; load_step (stress_load_step)
   * - 2
     - Zeros at the LC pole and poles at 25 and 50 MHz give about 15 degrees of phase margin once 2 ns of loop delay and the amplifier pole are counted, against a filter that lags 158 degrees at 10 MHz.
     - blocker
     - Two zeros near 2.5 MHz, poles near 40 and 60 MHz, crossover at 7 to 8 MHz, the network at high impedance (input resistor near 50 kOhm) and a ramp whose amplitude follows 1/RC from REF.
     - loop (loop_phase_margin), which prints crossover and margin at 50 mA; the AC testbench of the error amplifier on its network, benches/blocks/error_amp_loop_ac.sp
   * - 3
     - An NMOS input pair needs about 0.8 V of common mode at ss and -40 C, so the loop stays open for 0.5 to 0.9 us after the soft-start is released, duty reaches 85 % and the output overshoots toward 2.7 V.
     - major
     - pfet_01v8_lvt input pair regulating at 0.45 V, REF halved ahead of the soft-start, a 1/4 feedback divider and an offset sigma of at most 1.5 mV.
     - wakeup (wakeup_overshoot, wakeup_settle, stress_wakeup); a DC sweep of the amplifier's input from 0 to 0.6 V in the amplifier's block testbenches
   * - 4
     - The loop was released 0.3 us after EN while the bias cell may take 500 ns to start, so ramp, comparator and delay cells could run under-biased for 15 cycles.
     - major
     - Drivers are released at 0.6 us and the soft-start at 0.65 us.
     - bias_start (bias_startup); wakeup, which prints the bias enable, driver release and soft-start release times
   * - 5
     - With a fully-off bridge in power-down, PN1 holds Y1 at VM1 and NB and NC pass ladder current into LX and the output divider. VM1 collapses and the upper domains exceed 1.98 V.
     - major
     - In power-down and at zero duty the N stack stays on (GB and GM at VM1, GT at VIN), so LX is grounded and PN1 is off.
     - powerdown and sleep at 5.25 V with the load and divider connected (stress_powerdown, stress_sleep, powerdown_current)
   * - 6
     - Discharging the soft-start with its charging time constant needs 123 mA of sink current at fast, so at 5 mA the inductor current is -19 mA when PA turns off, LX rises through the body diode of PA and NC later sees 3.3 V.
     - major
     - The soft-start discharges through about 2.5 times its charging resistance (tau near 0.75 us), keeping the sink current under 50 mA.
     - sleep at 5 and 100 mA (stress_sleep)
   * - 7
     - Near 100 mA the valley current is 0 to +6 mA, so the P stack forces LX up and PC conducts only once X2 exceeds VM1 by its gate-source voltage at the edge current, which raises the drain-source voltage of PC.
     - major
     - PC is a pfet_01v8_lvt device, chosen from the stress runs of the power stage.
     - steady at 5.25 V and 100 mA (stress_switching_peak), with the device and terminal pair that set the peak printed
   * - 8
     - With CLK stopped the sequencer never enables the bias or the holders, so an idle testbench would read the ladder current.
     - minor
     - The idle testbench runs enabled with REF at 0 V, so the duty is zero, and refuses a run whose enables are not high or whose LX switches in its window.
     - idle (idle_current)
   * - 9
     - A 250 kOhm ladder falls to 220 kOhm at low resistance and 85 C and draws 23.9 uA at 5.25 V, which leaves little of the power-down budget.
     - minor
     - The ladder is a plain divider of about 330 kOhm, drawing 15.1 uA at 5.0 V and 27 C in the holders' block testbench (benches/blocks/ladder_holder_load.sp).
     - powerdown at the fast corner (powerdown_current), which also prints the rail voltages
   * - 10
     - At 5 to 10 um fingers the six power devices make 2,700 to 5,400 gate stripes, and an extraction that keeps them apart would slow every efficiency and stress run by an order of magnitude.
     - major for CI time
     - The device count and the steady run's time on the extracted bridge are measured before other layout work, and the fingers are merged or drawn wider if needed.
     - not yet run: the bridge is not drawn
   * - 11
     - A count of 80 to 85 runs took mismatch samples at every corner, while the sign-off tool runs them at the typical corner only.
     - minor
     - The plan counts about 70 runs and sets a time budget for each testbench.
     - CI's wall time, recorded in the README with each landing

The first converter run was then read edge by edge, and the revised plan was reviewed again. Each finding and what answers it so far is below. Rows that are still open stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - While switching at 100 mA, VM1 sat at 1.58 V and VM2 at 3.40 V, so off devices already held 1.82 to 1.85 V before any edge. The open-loop followers droop about 0.05 V per mA of domain current.
     - major
     - Each follower is driven by an amplifier in its own domain against a plain tap of the ladder.
     - steady at every corner, with the rail error as the project's row rail_error; holder_step and ladder_holder_load in benches/blocks/
   * - 13
     - GB rose 0.45 ns after LX crossed VIN/2 at 100 mA, with LX already at -0.34 V and falling to -0.93 V, so NB's gate-source reached 2.43 V.
     - blocker
     - GB is released by a delay from GT's rise that starts short and is corrected each cycle from the overlap of its release with a high LX, with feed-forward from the on-time and a guard at the GB output stage that holds GB until LX is below about 1.4 V. On the open-loop testbench LX at GB's rise stays between -0.23 and +1.28 V at every corner through a step to 250 mA and a ramp from 0 to 190 mA, and NB's gate-source stays at or below 1.96 V. The guard's latency is 93 to 192 ps against the 85 ps asked for, and the feed-forward acts only in the step's own cycle.
     - benches/blocks/gate_drive_edges.sp at tt, slow and fast; steady, which prints LX at GB's rise in the first and in every window cycle
   * - 14
     - A cascode whose gate sits at a rail conducts on a forced rising edge only once its source passes the gate by the gate-source voltage of the edge current, so PC held 2.65 V at 100 mA and 3.66 V in the wake-up at slow.
     - blocker
     - Not met. Ten attempts on the open-loop testbench (a GB held near NA's threshold, kicks of GM from the top domain, an LX-conditioned pull-up on GM, shorter rising dead times) are recorded in the design notes. The best lowered the forced edges by 0.2 to 0.6 V but broke the edges that the inductor commutates, and none reached 2.2 V. The high-threshold P devices that power-down needs raised PC's peak by about 0.5 V.
     - stress rows, all in signoff/pending; benches/blocks/gate_drive_edges.sp at valley currents from -100 to +150 mA
   * - 15
     - GM left its domain by 0.42 V above VM2 and 0.67 V below VM1 at 100 mA, which put 2.4 to 2.5 V on the middle driver, NP2 and PN2, and at 5 mA it fell ahead of LX.
     - major
     - The GM stage drives GM through clamps whose gates sit 1.0 V inside the middle domain, so it pulls weakly inside the domain and hard beyond the rails. This lowered the falling edge's peak by 0.2 to 0.4 V on the open-loop testbench. GM moved by LX is not built, and NP2's gate-source still reaches 2.22 to 2.40 V at a step to 250 mA.
     - benches/blocks/gate_drive_edges.sp; stress rows in signoff/pending
   * - 16
     - stress_steady_v equalled stress_peak_v (PC, 2.69 V), because a forced edge starts with the gates up to 0.6 ns before LX moves and the steady window looked at LX alone.
     - major
     - Crossings of GT, GM and GB at the middle of their swings count as events, like LX and the sequencer outputs.
     - a measurement test with a forced edge that starts 0.6 ns ahead of LX (tests/test_bench.py)
   * - 17
     - The drivers were released 0.32 us after EN instead of 0.6 us, because the bridge that samples CLK had an undefined band between its thresholds and each rising edge reached the logic as 0 to x and x to 1.
     - major
     - One threshold, with no band.
     - wakeup, which prints the bias enable, driver release and soft-start release times
   * - 18
     - The landed sign-off used 259 minutes of one core, with the six sleep runs cut off at their time-out, so CI would not fit 120 minutes on 2 cores.
     - blocker for landing
     - The settled-converter testbenches start from the regulated state and end once settled, sleep ends once the reference is below the ramp floor, the wake-up ends once the output has stayed in its band for 0.4 us, and the soft-start no longer kicks the reference. The whole run still costs more than the 150 minutes, so the finding stays open.
     - the whole run's minutes in the README; cpu_budget in signoff/pending
   * - 19
     - loop_phase_margin read 92.5 degrees at tt, 19.8 at slow and no crossover at fast, against 62 degrees from the amplifier's AC testbench.
     - major
     - The tones start once the output has settled, are fitted together over a whole number of their periods and of the clock, and run from 1 to 6 MHz. On the controller with a behavioural bridge the same injection reads 7.3 MHz and 60.2 degrees against 8.0 MHz and 61.7 degrees, so the method holds. On the converter the power stage gives 7 to 10 dB less gain than the ideal modulator with the LC, and the loop crosses at 1.5 MHz with 111 degrees at tt and at 1.2 MHz with 95 degrees at fast (clean-clone run of 2026-12-21). At slow the middle rail drifted 41 mV across the window, so that corner is not measured. The design notes give the likely cause.
     - loop at every corner; controller_loop_tran with the tones added
   * - 20
     - powerdown_current read 159 uA at fast and 85 C, from a run too short to show where the rails settle, and the deep n-well junctions were ideal capacitors.
     - major
     - The powerdown testbench takes its figures from the DC operating point with CLK running after it. PA, PB, PC and the GM pull-up are high-threshold devices, and powerdown_current reads 26.2 uA at fast (clean-clone run of 2026-12-21). The kit's deep n-well diode stops the simulator through its series resistance of about 0.2 pOhm, which the design notes record as a model fault with an estimated 0.24 nA of leakage.
     - powerdown at every corner; benches/blocks/deep_nwell_junction.sp
   * - 21
     - A GB delay that starts long is unsafe, because a late GB always leaves NA's body diode on, and the soft-start draws about 100 mA at its release.
     - blocker
     - The delay starts short and converges from the early side, with the guard at GB (finding 13).
     - benches/blocks/gate_drive_edges.sp with the current stepped from 148 to 250 mA and ramped from 0 to 190 mA
   * - 22
     - Neither placing the inner nodes before a forced edge nor a kick of a whole threshold works as first written.
     - major
     - Not built. The kicks of PB's gate and GM are among the attempts of finding 14, and PB's gate stays tied to VM2.
     - stress rows in signoff/pending
   * - 23
     - Starting from the regulated state, a testbench could open its window while a slow loop was still moving.
     - major
     - Each settled-converter testbench checks the cycle averages of the output and the rails before its window or event and fails beyond 4 mV on the output or 10 mV on a rail. The starting state now also sets the ramp floor and the output at their switching levels and the soft-start's latch. The delay loop of GB starts at its short end, which is its safe side, and settles within 30 cycles.
     - steady, load_step, loop and sleep; a measurement test with a drifting output
   * - 24
     - At the measured rate the testbenches as planned would cost about 190 minutes of one core.
     - major for CI time
     - As finding 18.
     - the whole run's minutes in the README; cpu_budget in signoff/pending
   * - 25
     - EN falling in the bias phase and returning 0.1 us later released the soft-start at 0.22 us, before the bias could be up.
     - major
     - A stop requested before the drivers were released goes straight to power-down, and a returning EN releases the soft-start no sooner than 63 cycles after the bias was enabled.
     - the sequencer's Icarus cases (make sequencer_cases, 58 checks); wakeup_restart
   * - 26
     - Forced rising edges in the first soft-start cycles carried up to about 150 mA and started from NA's body diode.
     - blocker
     - The soft-start charges towards REF and is clamped to the halved reference once it gets there, so the output capacitor takes about 50 mA for the first 0.1 us, while the amplifier's integrator winds up, and 13 to 23 mA after that, instead of 96 to 123 mA at the release (controller_wakeup_tran at tt, 50 mA, 2026-12-21). The predictive rising dead time is among the attempts of finding 14 and is not built.
     - wakeup (stress_wakeup) in signoff/pending

A second review of the revised plan, by reading alone, gave six more cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The sequencer was held in reset while EN was low, yet it must run the stop sequence after EN falls, and without a reset its flops could start in any state while VIN ramps.
     - major
     - A power-on reset on VM1 is the logic's only asynchronous reset, and EN is a synchronised request whose fall starts the stop sequence. The sleep run prints VOUT's lowest value.
     - the sequencer's Icarus cases; benches/blocks/power_on_reset_ramp.sp; sleep (vout_min_v)
   * - 28
     - On a hard-switched rising edge PB's drain-source is a domain plus PB's gate-source, and raising GM early makes PC worse.
     - blocker
     - Open, as finding 14.
     - stress rows in signoff/pending
   * - 29
     - A 5 us power-down run from .ic on the rails cannot show where rails with a 260 us time constant settle.
     - major
     - The powerdown testbench takes its figures from the DC operating point, and the wake-up starts from the same operating point.
     - powerdown and wakeup at every corner
   * - 30
     - A clock left running in power-down would load VM1 through the sequencer's clock pin, and the cosimulated logic draws no current.
     - major
     - The clock's input buffer is gated by the sequencer, open only while EN is high or a stop sequence runs, and a small inverter charges an estimate of the logic's switched capacitance from the gated clock. The powerdown testbench runs CLK after its operating point and takes the larger of the two currents.
     - powerdown; benches/blocks/clock_buffer_gate.sp
   * - 31
     - No single LX-low threshold can time GB at both 5 and 100 mA.
     - blocker
     - GB's release is predictive (finding 13).
     - benches/blocks/gate_drive_edges.sp
   * - 32
     - EN returning 0.2 us after it fell would wait for the whole stop sequence, so the output would be back about 5.9 us after EN at slow.
     - major
     - A returning EN stops the discharge and resumes the wake-up at once, with the PGOOD count restarted.
     - wakeup_restart at the slow corner (the project's row restart_settle)
   * - 33
     - The power-down state reached by Newton iteration depends on the nodesets, and at tt and 5.0 V none was reached, so the wake-up there had no starting point. The transient fallback's state (VM1 at 1.305 V) is not a DC solution.
     - major
     - The controller's bias core gets power-down nodesets of its own in powerdown and wakeup.
     - wakeup at tt and 5.0 V; powerdown at every corner
   * - 34
     - The reset edge of the PWM comparator's NOR injected the rst device's channel charge into an isolated stack node, which rose 0.27 V above VM1 and put 2.03 V across xo3 at 5.25 V in a steady interval.
     - major
     - rst's device sits at the top of the stack, and a keeper holds the node above xo3 while PWM is low.
     - steady at 5.25 V (stress_switching_steady); a comparator run with x1 high and a reset pulse
   * - 35
     - The steady stress window took the bridge gates as the start of an edge, but the gate drive's level shifters switch up to 1 ns earlier, so a shifter's 0.1 ns excursion read as a steady 1.99 V.
     - minor
     - PWM's transitions also mark the start of an edge, with a measurement test of an excursion between PWM and GT.
     - tests/test_bench.py; steady (stress_switching_steady)
   * - 36
     - The crossings that the locked corners leave out were not run. At ff and 85 C the power-on reset releases at 0.68 V against its 0.7 V floor, at the skew corner sf the holder-enable shifter starts in the wrong state and its devices reach 2.60 V, and at fs the wake-up overshoots by 13.3 %.
     - major
     - `make crossed` runs each block's shortest testbench at six crossings and at sf and fs; each failure stands in signoff/pending.
     - make crossed (design notes, "Crossed corners")

The fourth landing, with the bridge drawn, was reviewed again by reading the bridge, the gate drive, the holders and the notes' attempts, tracing the efficiency block by block, running two of the pending list's claims again and driving the landed bridge's devices with ideal gate laws. A reviewer who had only the specification, that study and the circuits then read the revised forced-edge law. Findings 44 to 48 concern that law, which is built after the rest of the specification, so their fixes are the plan until then.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 37
     - Under the sign-off's ngspice settings the kit picks a model bin by finger width. The schematic's P stack in 5 um fingers read 3.80 Ohm at fast against 1.9 to 2.0 Ohm drawn in 10 um fingers, and most of the schematic's 66.8 % at fast, 5.0 V and 100 mA came from it.
     - major
     - The bridge schematic writes the drawing's 10 um fingers. Every device of 20 um or more is checked at tt, slow and fast in its own finger and in 1 to 10 um fingers.
     - tools/finger_bins.py; stack_resistance in signoff/bridge.toml; steady at fast, 5.0 V and 100 mA (efficiency_100ma)
   * - 38
     - Block testbenches ran without ng_nomodcheck and ngbehavior=hsa. The comparator's testbench stopped at ff on the BSIM4 check, so nine crossed-corner rows read no figure, and the model bins followed total width.
     - major
     - benches/blocks/.spiceinit carries the sign-off's settings, and the crossed-corner script copies it and checks the log for it.
     - make crossed
   * - 39
     - The schematic lacked the drawn bridge's loads: 5.7 pF on X1, 6.4 pF on X2, 4.7 pF on LX and 3.3 pF on Y1 and Y2 in the extraction, against 0.2 pF on X1 and X2 in the estimates.
     - major
     - The power stage's estimates are taken from the extraction, within 10 % on every bridge port, and are dropped where the converter simulates the extraction.
     - the gate drive's block testbenches; every converter row on the extracted bridge
   * - 40
     - The converter's rows simulated the schematic bridge, while efficiency and stress are specified on the extracted one.
     - blocker for release
     - signoff/tavstack.toml gives the bridge its layout and the merged extraction.
     - every converter row
   * - 41
     - At 100 mA the bridge draws about 6.4 mA net from VM1 and returns about 4.4 mA to VM2, beyond the holders' 5 mA, and the two holders lose about 16 mW.
     - major
     - The rail error is judged on the extracted bridge, and the loss is split block by block in the design notes. Balancing the domains' net currents is the remaining lever.
     - steady (rail_error, efficiency_100ma); design notes, "Where the power goes at 100 mA"
   * - 42
     - The power stage acts as 3.4 to 4.1 ohm of source resistance at 50 mA, against 0.84 ohm in the loop's plan, so the LC's peak that the compensation relied on is gone and the loop crosses at 1.1 to 2 MHz.
     - major
     - The AC testbench takes the measured source resistance, and the network is chosen for 7 to 8 MHz against it. The loop bench's tones reach 12 MHz.
     - loop (loop_phase_margin); load_step; benches/blocks/error_amp_loop_ac.sp
   * - 43
     - With NP2's gate at VM2 no gate law keeps a forced rising edge within 2.2 V at 5.25 V, because NP2's gate-source bounds GM to about 0.45 V below VM1.
     - blocker
     - NP2's gate on PB's gate, and kicks of PB's gate and GM carried back by LX, after the plan's second revision. Not built yet.
     - the stress rows (signoff/pending)
   * - 44
     - A GM kick to 1.2 V below VM1 overstresses the landed GM stage's clamps and forward-biases its switch's drain junction.
     - blocker
     - Separate drives for GM's two switches, the clamps' gates moved during the kick, and a sink in the bottom domain under a cascode. Not built yet.
     - the edge testbench with the GM stage's devices in its stress check
   * - 45
     - Fixed kicks on edges that the inductor commutates leave GM 1.2 V below where it should track (2.51 to 2.99 V in an earlier attempt).
     - major
     - Kicks that follow LX from the moment they land, timed from the top phase. Not built yet.
     - the edge testbench down to -150 mA; sleep at 5 mA
   * - 46
     - A 50 ps skew between the two kicks puts 2.25 V on NP2, and a PB gate released before GM on a slow edge about 2.95 V.
     - major
     - Both kicks from one node through capacitors sized to their loads, released by one signal. Not built yet.
     - the edge testbench with the kicks 50 ps apart in both orders
   * - 47
     - On a narrow pulse the top phase ends before LX moves, the kicks stay, and PA holds about 2.2 V in a steady interval.
     - major
     - Release at the earlier of LX passing its threshold and the top phase's end. Not built yet.
     - the edge testbench with the comparator's minimum pulse; wakeup
   * - 48
     - The rails' 40 mV of error adds one for one to PA's and PC's drain-source on the edge, and no kick size tried passes at tt with it.
     - major
     - Kicks sized per corner from the P devices' gate-source, with rails 40 mV off in both directions in the edge testbench. Not built yet.
     - the edge testbench with offset rails
   * - 49
     - A supply ramp from 0 V leaves hold at ground, so GB stays low and PN1 drains VM1 to 0.45 to 0.60 V.
     - major
     - With drv_en low, e is pulled down and hold preset to VM1.
     - power_up, power_up_wake
