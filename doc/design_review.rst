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

The first converter run was then read edge by edge, and the revised plan was reviewed again. The findings that the testbenches and the sequencer answer so far are below. The others (rails with loop gain, predictive timing of GB, forced rising edges, GM's excursions, the steady stress window, power-down leakage and the loop measurement) are open and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The drivers were released 0.32 us after EN instead of 0.6 us, because the bridge that samples CLK had an undefined band between its thresholds and each rising edge reached the logic as 0 to x and x to 1.
     - major
     - One threshold, with no band.
     - wakeup, which prints the bias enable, driver release and soft-start release times
   * - 18
     - The landed sign-off used 259 minutes of one core, with the six sleep runs cut off at their time-out, so CI would not fit 120 minutes on 2 cores.
     - blocker for landing
     - steady, load_step, loop and sleep start from the regulated state, set from the deck's parameters, and sleep ends once the reference is below the ramp floor. The sleep runs now finish, but the whole sign-off still takes 478 minutes of one core, so the finding stays open.
     - the whole run's minutes in the README; cpu_budget in signoff/pending
   * - 23
     - Starting from the regulated state, a testbench could open its window while a slow loop (the rails, the soft-start node) is still moving, and its figures would describe a converter that is not settled.
     - major
     - Each settled-converter testbench compares the cycle averages of the output and the rails over the first and last five cycles of its window, or of the ten cycles before its event, fails the run beyond 4 mV on the output or 10 mV on a rail, and prints LX at GB's rise and the rail error in the first cycle. steady and load_step make the same check in their decks and run on until it holds.
     - steady, load_step, loop and sleep; a measurement test with a drifting output
   * - 24
     - At the measured rate of about 2.5 minutes of one core per microsecond of switching, the testbenches as planned would cost about 190 minutes.
     - major for CI time
     - Each testbench simulates only what its rows need: steady runs until its 20-cycle window has settled (0.6 to 1.2 us), load_step waits for settling (0.4 to 1.0 us) and holds 1.2 us, and sleep runs 0.6 us after enable falls. The rail holders' amplifiers then made each nanosecond 45 % dearer, and the whole run of 2026-12-21 took 478 minutes of one core, so this finding stays open.
     - the whole run's minutes in the README; cpu_budget in signoff/pending
