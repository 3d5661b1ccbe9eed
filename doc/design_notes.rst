Design notes
============

Each entry records a design failure met while building the converter, its cause and its fix.

Rail holders had no restoring force
-----------------------------------

The first holders took their gate biases from ladder replicas whose sources were tied to the rail itself. The gate voltages then moved with the rail, so a holder set its quiescent current but resisted no deviation. In the ladder and holder testbench VM2 settled 0.5 V low once the holders were enabled. The replicas now sit on their own reference taps (ref1, ref2) and the followers' sources are the rails, so a droop raises the follower's gate drive. A small PMOS tie joins each rail to its tap while the holders are disabled, which keeps the ladder holding the rails in power-down.

Ladder taps off by the replica drops
------------------------------------

With equal resistors in each third the taps sat at 1.47 V and 3.33 V at 5.0 V, because the PMOS replica dropped 0.92 V against 0.60 V for the NMOS replica. The PMOS replicas and sink followers are now pfet_01v8_lvt (0.34 V at 13 uA) and each third's resistor is sized for what its replica drops leave, giving 1.668 V and 3.333 V at 5.0 V and 27 C.

Deep n-well junction model unusable in transient
------------------------------------------------

The kit's parasitic p-well to deep n-well diode (sky130_fd_pr__model__parasitic__diode_pw2dn) returned 4e11 A at 3 V of reverse bias in ngspice, which turned the power-down operating point into nonsense (VM1 at 4.4 V). The deep n-well junctions are left out of the schematics. Their capacitance returns with extraction of the drawn bridge.

The fault is reproduced by benches/blocks/deep_nwell_junction.sp, one diode of the NA well's size (4800 um2) written as the kit's diode symbol writes it, with the deep n-well at 5.25 V and the well fed from 1.75 V through 60 kOhm, as the rails are in power-down (ff, 85 C, 2026-12-21). Its transient stops at the first point with "Timestep too small", and in trials of the same diode an operating point reported a singular matrix at the well node and then did not finish its transient fallback. Only a well that is itself a source node solved. The model's series resistance is 900e-12 Ohm over the area in um2, 0.19 pOhm here, and its conductance swamps the rest of the well's row in the matrix. With that resistance set to zero by altermod, the same deck solves and the junction leaks 72.5 pA at 3.5 V of reverse bias, about 15 fA/um2, nearly independent of the bias. The 4e11 A of the first trial was not reproduced. The fault is therefore taken as one of the kit's model in ngspice, and the wells stay capacitors. The estimated deep n-well p-wells of the schematics (3.98 pF at 0.25 fF/um2, about 16,000 um2) leak about 0.24 nA at fast and 85 C, which adds nothing visible to the power-down current below.

Wide lvt devices have no model bin
----------------------------------

A single pfet_01v8_lvt instance of 2.7 mm found no valid model, because the kit bins stop near 1 mm of total width per instance. Wider devices are written as several parallel copies with m.

Junction resistance of the kit diode on switching wells
-------------------------------------------------------

The same diode's series resistance scales as 900e-12 Ohm over the area, which is sub-picohm at the areas of the bridge's wells. On the wells that move with LX (Y1, Y2, GM) every transient stopped with "timestep too small". Every deep n-well junction is now an estimated capacitance of 0.25 fF/um2 to VIN, labelled as such in the netlists.

Drain and source resistance with fingers
----------------------------------------

The kit multiplies nrd and nrs by its sheet resistance and does not divide by the number of fingers. Writing nrd as 0.29 um over the finger width gave a 3 mm NFET 54 Ohm of drain resistance. The netlists use 0.29 um over the total width.

GM overshoot from the tracking capacitor
----------------------------------------

With 8 pF from LX to GM, GM reached 4.3 V, because the gate capacitance of PC and NC already couples about half of each LX step into GM. The capacitor is 3 pF and the GM output stage is a 480/240 um clamp. GM still passes its rails by about 0.6 V at 100 mA, which puts 2.4 V across the gate and source of NP2 and PN2.

GM rising with PA
-----------------

With mid_up in phase with top_on, GM rose before LX and NC saw 3.0 V from gate to drain. The middle phase now rises about 0.4 ns after the top phase and falls with it. No single delay suits both loads, because LX rises when NA turns off at 5 mA but only after PA turns on at 100 mA. The hard-switched rising edge near 100 mA still puts 2.6 V across PC from drain to source. A low-threshold PC was tried and gave 2.69 V against 2.80 V, with 15 pC more gate charge on GM, so PC stays pfet_01v8.

Level shifters with DC pull-downs
---------------------------------

A cross-coupled latch flipped only by cascoded DC pull-downs stalled with the falling node at VM1 plus a threshold, while the node between the two cascodes fell to 0 V, which put 2.3 to 2.6 V across the cascodes. A pure capacitive latch had no defined state at the operating point. The shifters are now latches kicked by 60 fF on both nodes, with DC branches cascoded at the shared rail that hold the state from the operating point on and stop conducting once the latch has switched.

Gate drive too costly to simulate
---------------------------------

The first gate drive had 153 MOSFETs and alone cost about 0.5 s of CPU per simulated nanosecond, most of it in delay lines and hold paths. It was rewritten with 50 MOSFETs (dead time 21, detector 1, each shifter 14) at about 25 ms per nanosecond.

Detector trip too low
---------------------

The LX-low detector first tripped near 2.5 V of LX, releasing GB late. An lvt input PMOS now trips near 3 V. At 100 mA GB still rises late, because driver_bot takes 0.40 ns from bot_on to GB, longer than the 0.3 ns fall of LX.

Controller PMOS threshold
-------------------------

A pfet_01v8 needs about 1.04 V of source-gate voltage at 1 uA per square, which does not fit cascoded stacks on a 1.58 V rail. Every PMOS in the controller is pfet_01v8_lvt.

Error amplifier loaded by the network
-------------------------------------

With a 50 kOhm input resistor the type-III network's second resistor was 5.8 kOhm and loaded the amplifier's output, giving about 85 MHz of gain times frequency. The input resistor is 100 kOhm (second resistor 13.4 kOhm) and the capacitors were halved, which keeps a 7.97 MHz crossover.

Ramp bottom tied to REF
-----------------------

A ramp bottom derived from REF collapsed with REF at 0 V and would have given maximum duty in the idle testbench. The bottom now comes from a VM1 divider with a shunt regulator, and the ramp capacitor returns to that node. The shunt loop first oscillated at about 40 ns with two high-impedance poles, and a 1.5 pF Miller capacitor stopped it.

Amplifier turn-on kick
----------------------

When ea_en rose, the amplifier's tail turned on and kicked the soft-start node to 0.27 V through the input pair's gate capacitance, and with the ramp not yet running the output reached 5.3 V in a behavioural-bridge testbench. The ramp now starts with bias_en, and a start latch in the soft-start holds the soft-start node and the amplifier output at ground until the first ss_en after ea_en.

Comparator structure
--------------------

The first comparator summed two input pairs through crossed mirrors, which gave an offset that moved with the common mode and slow output slewing. It is now a folded complementary pair into one mirror with a self-biased clamp on the output node. A cross-coupled load swung 0.4 V and was slower, so it was removed.

Power-down leakage of the controller
------------------------------------

Disabled, the comparator's clamp and first inverter drew about 55 uA and the ramp's pass device leaked 7.4 uA. Disable switches and pull-ups bring the controller to 58 nA. Holding the comparator output high while disabled made one pwm pulse when ea_en rose, so it is held low.

Operating point of the whole converter
--------------------------------------

The converter's operating point failed Newton iteration, gmin stepping and source stepping. The DC circuit has more than one solution: with VM1 near 0.1 V the middle-domain shifter that enables the VM1 holder reads low, so the holder stays off and VM1 stays low. A transient from zero with DC sources, ngspice's transient operating point, lands in the intended state. Every converter testbench therefore sets `optran` and starts from power-down, where the sequencer holds every enable low, and raises EN.

The end of that transient is not the DC state, because the rails settle through the ladder with about 260 us. With the high-threshold P stack below, the powerdown testbench at fast read 1.7 uA of supply current after ngspice's default 10 us transient operating point, against 28.2 uA at the DC solution (2026-12-21). The powerdown and wakeup testbenches now reach the DC solution by Newton iteration, started by nodesets written from vdd (the rails and ladder taps at thirds of VIN, both holder enables low, GT at VIN, GM and GB at VM1, the N stack on) and allowed 500 iterations. From the rails alone Newton iteration failed, and the default 100 iterations were too few once the stack no longer leaked. Their measurement fails a run whose log shows the transient fallback. No second solution of the power-down state was found: a start with VM1 at 0.1 V and VM2 at half of VIN did not converge at all. In power-down both holders are disabled whatever their shifters read, each rail is tied to its tap, and the shifters' DC branches set their state from bias_en, so the case of the earlier paragraph does not arise. ngspice runs the cosimulated sequencer once per deck, so the operating point is the first point of the transient rather than a separate op analysis.

Full duty with REF at 0
-----------------------

In the idle testbench, with REF grounded, the converter ran at maximum duty and drove the output to 4.8 V. The ramp current is REF over a resistor, so with REF at 0 there was no ramp, and the shunt regulator that holds the ramp bottom can only sink current, so the bottom fell to 14 mV, below the error amplifier's lowest output of 0.25 V. The comparator then never ended the high-side phase. A 10 uA floor current from the bias now feeds the ramp bottom, which keeps it at 0.28 V whatever REF does.

Rail-holder node above VIN in power-down
----------------------------------------

In power-down, the node between the VM2 holder's source follower and its off switch floated to 5.37 V at 5.25 V of input, which put 1.92 V across the switch. A 500 kOhm res_high_po bleed from that node to the rail now defines it.

Holder taps dragged by the followers
------------------------------------

When the holders were enabled, VM1 fell from 1.66 V to 1.40 V and VM2 from 3.33 V to 3.07 V, and the ladder taps fell with them. The followers' gate capacitance couples the rail into the 100 kOhm taps, so the gate bias moved with the rail it was meant to hold. 20 pF of MIM from each gate tap to ground now holds the taps.

Rails low after a short settling transient
------------------------------------------

With a 200 ns transient operating point the 20 pF tap capacitors had not charged through the 100 kOhm ladder, the holders' gates sat near 1 V and VM1 fell to 1.25 V once the converter switched, which put 3.5 V across PC. The transient operating point now runs for 20 us in 10 ns steps, which settles the taps. A board must likewise hold EN low for about 20 us after VIN is up.

Loop gain read through a settling output
----------------------------------------

The first injection run placed its window while the soft-start was still raising the output, and a tone at 2 MHz with one period in the window read the drift as loop gain (-4.9 dB where about +15 dB was expected). Each tone is now fitted together with an offset and a straight line, and the window starts at 2.5 us. The loop figures still disagree with the amplifier's AC testbench, so the injection method itself stays under review.

Cost of a converter run
-----------------------

A 2.5 us run first took over 20 minutes of one core, most of it in 153 gate-drive devices and a time step held at 0.1 ns. With the lean gate drive, a 0.5 ns largest step and reltol of 3e-3, steady takes 4 to 9 minutes. Against reltol of 2e-3 and a 0.25 ns step, the output average moved by 0.1 %, efficiency by 0.1 point and the stress peak by 0.02 V at tt and 50 mA, while LX's minimum moved by 0.1 V because the coarser step resolves the edge less finely.

Sequencer counting each clock edge twice
----------------------------------------

The drivers were released 0.32 us after EN at tt and slow instead of 0.6 us. The adc_bridge that samples CLK and EN had thresholds of 0.75 and 0.85 V and passes an unknown value between them, so each rising clock edge reached the logic as 0 to x and then x to 1, which Verilog counts as two rising edges. The bridge now has a single threshold of 0.8 V, and the wake-up at every corner enables the bias 24 ns after EN, releases the drivers at 611 ns and the soft-start at 661 ns (signoff run of 2026-12-21).

Settled-converter testbenches started from a wake-up
----------------------------------------------------

steady, load_step and loop each ran a whole wake-up of 2.3 to 2.5 us before their windows, at about 2.3 minutes of one core per microsecond of switching, and the sleep run, a wake-up followed by the 4 us stop sequence, did not finish within its time-out. These testbenches now start from the regulated state. The sequencer's registers are set by a testbench-side wrapper (benches/sequencer/sequencer_start.sv), and benches/regulated.sp sets the output, the inductor current, the rails, the error amplifier output and the ramp from the deck's parameters with `.ic`, while the soft-start node is left to the operating point. A cosimulated output reads low at the operating point and until its first event, so the sequencer's output buffers are set through `.ic` as well and the enables dip for about 0.2 ns at the start. With d_cosim's output delay at 1 ps to shorten that dip, Icarus reported time reversals, which void a run, so the delay is 100 ps in every testbench.

Looser time-step control made the modulator jitter
--------------------------------------------------

ngspice lowers trtol from 7 to 1 when the circuit holds XSPICE devices. Raising it back with `set xtrtol=7` took 2.6 times fewer time points, but in scratch runs of 1.2 us from the regulated state at tt, 5.0 V and 50 mA (2026-12-21, with the replica-biased holders) the on-time of PA wandered from 2.6 to 4.5 ns from cycle to cycle, against 3.60 to 3.69 ns with trtol at 1, and the ripple read 142 mV against 27 mV. xtrtol of 3 still gave 61 mV. Device bypass moved the on-time by 0.25 ns, and KLU saved 6 %. The testbenches keep ngspice's default for XSPICE circuits.

Load-step settling read as the hold time
----------------------------------------

The first load_step printed a settling time of 1.50 us at slow, which was exactly the time that the load was held at 100 mA. The output had not settled before the load stepped back, and the measurement returned the hold time as a lower bound, which passed the 2 us limit. A run whose output has not settled before the load steps back now fails, so the hold time bounds only the settling time that can be shown.

Rails drooping under switching
------------------------------

The replica-biased followers of the earlier entries held each rail open-loop, with about 0.05 V of droop per mA of net domain current. From the regulated state at tt, 5.0 V and 50 mA, VM1 sagged from 1.667 V to 1.53 V over about 1 us, and the first settling check failed with VM1 moving 10.9 mV and VM2 19.1 mV across the steady window. Each holder now has an amplifier per follower, each in its follower's own domain, comparing the rail with a plain resistor tap of the ladder. The amplifier's output current feeds a diode that is one finger of its follower, so the loop is a current into the domain's 3 nF and its speed does not depend on the load. The ladder's replicas, the bleed resistor and the 20 pF tap capacitors are gone, and the two taps of each rail sit 14 mV apart so that the two followers do not conduct against each other. The first cuts failed in five ways, each mended:

- A 0.5 um diode against a follower in 5 um fingers mirrored 2200:1 instead of 400:1, because narrow fingers have a higher threshold. The follower is now built from fingers as wide as its diode.
- Channel-length modulation in the mirrors and a mismatch of the folded nodes gave about 10 mV of offset, which used up the dead band, and the followers drew 300 uA against each other. The mirrors are 2 um long and the cascodes longer.
- A folded-cascode output stops about 0.2 V short of its rail, where the lvt sink follower still passed 0.1 mA at tt and a regular one 2 mA at ff. The sink side is a current-mirror amplifier that swings to the rail, with a regular-threshold follower.
- At ss and -40 C a series NMOS enable switch sat at its diode's source voltage and nearly turned the bias off. The switch is a PMOS at the top, and the NMOS bias node is clamped instead.
- An 800 um sink follower at a mirror ratio near 800 rang for 1.5 us, and at ff the rail sat in a limit cycle of 19 mV. The follower is 400 um at a ratio near 320.

At ff and 85 C the amplifiers' offset, multiplied by the drain-induced barrier lowering of the mirror at low current, still uses up the dead band, and the followers draw 0.2 to 0.8 mA against each other with the bridge idle (0.97 mA from VIN in all). Cascoded mirrors are the expected remedy. The holders add about 60 MOSFETs to the converter, and a converter run costs about 45 % more time per simulated nanosecond (40 ns from the regulated state at tt: 12.7 s against 8.8 s of analysis at nearly the same number of time points).

Loops still settling at the corners
-----------------------------------

With the error amplifier's output started from the ideal duty, steady at fast (5.25 V, 100 mA) and at tt with 4.75 V and 5 mA opened its window with the output still falling by 11.6 and 17.2 mV across it. The amplifier's output had started 50 and 40 mV away from its settled level, because the ramp's slope follows the corner's resistance and capacitance and the duty follows the stack resistance and, at light load, the dead times. The first cycles then drove the output 60 to 70 mV off, and the soft-start node, which sits behind 150 kOhm and carries the input pair's gate capacitance, took a kick of 2 to 4 mV and recovered with its own 0.3 us. The starting level now takes the duty from about 0.9 Ohm of stack and inductor resistance and the ramp's slope from the kit's sheet resistance and MIM capacitance of the corner. steady goes on in steps of 10 cycles until its window has settled, up to 1.2 us, and load_step waits the same way, up to 1 us, before its step. The kick itself is a property of the soft-start node and is left for the soft-start's redesign.

Load-step window ending inside the step
---------------------------------------

load_step first failed its settling check at tt in the whole run of 2026-12-21 (the output moved 4.6 mV), although its deck had found the same ten cycles settled and stepped the load 4 ns after them. The measurement took the ten cycles before the load's 75 % point, and the last of them held the first 6 ns of the step. The windows before the step now end at the last clock edge before the load starts to move (its 5 % point), which matches the deck, and the deck's own check is a little tighter than the measurement's (3.5 against 4 mV on the output, 9 against 10 mV on a rail).

Soft-start current and its kick
-------------------------------

The RC soft-start charged towards the regulation level with a time constant of 0.3 us, so the output capacitor took 96 to 123 mA at its release, and the wake-up's first cycles were forced rising edges with a large valley current. Its node also carried the error amplifier's 1.1 pF of input-pair capacitance behind 150 kOhm, and a fast move of the output kicked it by 2 to 4 mV, which it recovered with its own 0.3 us. The soft-start now charges towards REF, twice its final level, through 450 kOhm into 4 pF, and a comparator, which trips about 8 mV early by design, closes a switch to the halved reference once the node gets there. In controller_wakeup_tran (tt, 50 mA, 2026-12-21) the output capacitor took about 50 mA for the first 0.1 us, while the amplifier's integrator wound up, then 13 to 23 mA, and the output settled 1.43 us after the release with 0.83 % of overshoot. The halved reference carries 20 pF, and in a steady run at tt (5.0 V, 50 mA, 2026-12-21) the soft-start node moved by at most 0.1 mV between the first and last cycles of any window from 0.3 us on. A first version instead gave the amplifier a third input device matched to its pair, so that the lower of the ramp and the reference would set the output, but the handover between two matched devices at this current density is about 0.2 V wide, and the output was still 3 % low 0.8 us after the ramp had crossed the reference (controller_wakeup_tran at tt, 50 mA). Holding the amplifier's output at the ramp floor rather than at ground before the release, to save the integrator's wind-up of about 0.25 us, let the comparator's minimum pulse through and raised the output to 0.8 V before the release, so the output is still held at ground. With both comparator inputs equal once the clamp had closed, the comparator's output sat at mid-rail, and at fast the 0.2 ns dip of the enables at the start of a regulated-state run cleared the done latch for good, so the soft-start charged on towards REF. The comparator's vhalf device is now 5/1 against 4/1, so its output stays high once the clamp has closed.

Raw reader on a cut variable list
---------------------------------

A raw file cut short inside its variable list made the reader start again from the top of the file without end, and a measurement test held 17 GB before it was stopped. The reader now fails on a variable list that is cut short, and a test covers it.

Loop gain of the switching converter
------------------------------------

The injection run read -4 to -11 dB from 4 to 12 MHz at tt, so no crossover was found, against 8.0 MHz and 61.7 degrees from the amplifier's AC testbench with an ideal modulator. The same five tones on the controller with its behavioural bridge (benches/blocks/controller_loop_tran.sp with the tones added, tt, 50 mA, 2026-12-21) read 7.3 MHz and 60.2 degrees, so the injection itself holds. On the converter, with the tones started once the output had settled (loop at tt, 5.0 V, 50 mA, 2026-12-21), the response from the sense pin to the amplifier output matched the network (-8.6 dB at 8 MHz), but the power stage from the amplifier output to VOUT gave 6.8 dB at 4 MHz and 0.3 dB at 8 MHz, against 16.7 and 7.4 dB for the ideal modulator and the LC, and 34 degrees less lag at 8 MHz. That is what a damping resistance in series with the LC would do. The likely cause, not yet shown by a separate run, is that at 50 mA the valley current is negative, so the inductor commutates LX through both dead times, and the part of the duty that the dead times add falls as the current rises. The loop therefore crosses near 2 MHz at tt with a wide margin. The tones now start once the output has settled, run from 1 to 6 MHz over a window of 1 us, and are fitted together, because a tone fitted alone with the window's straight line leaks into the others through that line (0.3 to 0.6 dB and 2 to 3 degrees on a known loop).

Power-down leakage of the P stack
---------------------------------

In power-down the blocking devices hold each off P device of the stack across one domain with its gate at its source. The operating point at fast (5.25 V, 85 C) drew 160 uA, and PA, PB and PC each passed 125 to 136 uA. At 0.15 um the pfet_01v8 leaks 28 uA/mm in that state (1.75 V, ff, 85 C), against 0.12 uA/mm at 0.18 um and 5 nA/mm for pfet_01v8_hvt at 0.15 um. These device figures come from benches/blocks/p_stack_device.sp at ff and 85 C, tt and 27 C, and ss and -40 C (2026-12-21). Every one of the three must leak little, because each leaks from one rail to the next and the rails are held only by the ladder. A gate held above its source is not available: NP1 and NP2 short PB's and PC's gates to their sources, and PA's gate cannot rise above VIN without a supply above it.

PA, PB and PC are now pfet_01v8_hvt at 7.25, 7.25 and 9.5 mm, 1.2 times wider for the same on-resistance at 1.58 V of drive (5.31 against 4.43 Ohm mm at tt, 27 C). The stack reads 2.02 against 2.03 Ohm at tt and 2.28 against 2.27 Ohm at ss, -40 C. Gate charge from off to on at 1.58 V is 0.37 against 0.40 pC per 250 um, so PA takes 10.8 pC against 9.6 pC and PC 14.1 pC against 12.8 pC, about 0.4 mW more drive at 100 MHz. The cost that matters is PC's gate-source voltage at the edge current, which the forced rising edge adds to PC's drain-source voltage: 1.08 against 0.93 V at 100 mA and 1.14 against 1.00 V at 150 mA (DC, 1 V across, tt). In the steady testbench at tt, 5.0 V and 100 mA (2026-12-21, with the GM pull-up of the next entry) PC's drain-source peak on the forced rising edge rose from 2.76 to 3.24 V, while the output stayed at 1.79 V and efficiency fell from 75.1 to 74.5 %. In the wakeup testbench at tt, 5.0 V and 50 mA the output settled within 2 % in 2.24 us as before, and PC's drain-source peak in the first soft-start cycles rose from 3.30 to 3.80 V. The standard device at 0.18 um would have cost 0.10 to 0.13 V at the edge and 32 % more gate charge.

Domains in power-down set by the remaining leakage
--------------------------------------------------

With the stack no longer leaking, the powerdown testbench at fast drew 28.2 uA at its operating point (30.0 uA with the clock running) but held the domains at 1.61, 1.60 and 2.03 V, so stress_powerdown read 2.04 V. The ladder holds each rail through about 60 kOhm at fast, and the GM pull-up, a 480 um pfet_01v8, leaked 7.1 uA across the middle domain and squeezed it. The pull-up is now pfet_01v8_hvt at 580 um, and the domains hold 1.48, 1.89 and 1.88 V at fast (powerdown, 5.25 V, 85 C, 2026-12-21). At 5.25 V the supply current with the clock running is 26.8 uA at fast, 18.5 uA at tt and 15.8 uA at slow (85 C), against 162, 34 and 17 uA before, and stress_powerdown reads 1.91 V at fast, 1.88 V at tt and 1.87 V at slow (same runs and date).

Other loads of a few microamperes still set the rails. An operating point of the powerdown testbench at fast with device and block currents printed (2026-12-21) shows that the controller draws 5.0 uA from VM1 in power-down (the controller entry above recorded 58 nA), the top driver's last PMOS leaks 3.2 uA and PN1 and PN2 1.5 uA each. The clock input buffer is not gated yet and draws 5.8 uA from VM1 on average while CLK runs. The testbench's 2 us of clock from the operating point cannot show where that takes the rails. With a 5.8 uA current source from VM1 to ground in its place, the operating point of the powerdown testbench at fast moves to VM1 at 1.28 V, with the middle domain at 2.01 V and 26.8 uA from VIN (2026-12-21). The gated clock input of the plan is therefore needed before stress_powerdown holds with the clock running.


GB released late on the falling edge
------------------------------------

GB rose after the LX-low detector had seen LX near 3 V and driver_bot had taken 0.4 ns, so LX was already below ground. In gate_drive_power_stage (tt, 5.25 V, 100 mA, 2026-12-21) LX read -0.29 V at GB's rise and NB's gate-drain 2.40 V. GB is now released from the early side. A delay from the fall of pwm, starved by the control node hold, sets bot_on, and a guard in the GB output stage holds GB low until LX is below about 1.3 V. The overlap of bot_on with a high LX sense pulls hold towards a longer delay, a bleed shortens it a little every cycle, and a ramp through the on-time couples into hold, so a longer on-time shortens the delay in the same cycle. Three attempts were needed on the guard, and three faults were met in the correction.

1. A 200 um NMOS on GB, gated by 240 fF from LX against its own gate, released GB with LX at 1.0 to 1.8 V, but the divider put 2.3 V on the guard's gate.
2. With 180 fF added below, the divider sat at a third of LX, and the guard gave way gradually against the 400 um pull-up as its gate fell through 1.2 to 0.6 V. GB rose with LX at 2.1 to 2.9 V, the N stack took the rest of LX and NP2's gate-source reached 2.7 to 3.1 V (gate_drive_edges, tt, step from 148 to 250 mA).
3. Two inverters square the divider (low-threshold input, tripping with LX near 1.4 V) and drive a 250 um guard. From LX at 1 V to GB's rise takes 93 to 142 ps at tt and up to 192 ps at slow, more than the planned 85 ps, but PN1, NB and NC carry the inductor current from VM1 while LX is near 0.5 V, so LX stays at -0.27 V or above and NA's body diode does not conduct.

The results below are from gate_drive_edges at 5.25 V (2026-12-21), with the GM stage of the next entry, with slow at ss and -40 C and fast at ff and 85 C. The settled delay is given by bot_on's rise ahead of GT's rise in the last cycle of the step and constant runs, and NB's gate-source is the largest over every falling edge of the run. The first six rows give LX at GB's rise.

==============================  =======================  =======================  =======================
case                            tt                       slow                     fast
==============================  =======================  =======================  =======================
148 mA peak, settled            0.68 V                   0.48 V                   0.70 V
step to 250 mA, first cycle     0.06 V                   -0.19 V                  0.29 V
250 mA, settled                 -0.02 V                  -0.23 V                  0.23 V
ramp, 38 to 190 mA              1.23 to 0.32 V           0.98 to -0.08 V          1.28 to 0.48 V
101 mA peak                     0.87 V                   0.78 V                   0.89 V
196 mA peak                     0.37 V                   0.04 V                   0.51 V
bot_on ahead of GT              220 to 290 ps            200 to 340 ps            210 to 310 ps
NB's gate-source                1.82 V                   1.96 V                   1.81 V
==============================  =======================  =======================  =======================

In the converter (signoff sim steady, tt, vdd=5.25, iload=0.1, 2026-12-21) LX read 0.21 V at GB's rise, against -0.34 V before.

The starved device at minimum length moved the delay by only 110 ps while hold fell from 1.57 to 0.80 V, so it is 1 um long. The node between the two correction devices floated to 3.46 V when the sense rose with bot_on low, so the sense device now sits at the ground end. The detector's reset, 1 um long, discharged the sense node during the early overlap, which then fell to -0.62 V with LX; it is 8 um long.

GM below VM1 on the falling edge
--------------------------------

With GB timed, the falling edge is limited by GM. The middle driver pulls GM down as GT rises, and the gate charge of PC and NC, which swings with X2 and Y2, drags GM further with LX. In gate_drive_edges (5.25 V, 2026-12-21) NP2's gate-source reached 2.58 V at tt, 2.59 V at slow and 2.63 V at fast after the step to 250 mA, and 2.14 to 2.44 V at 101 and 196 mA. On the slow edges of the ramp GM also ran ahead of LX (PC's gate-source 2.33 V at tt and 2.38 V at fast at 38 mA). Seven attempts were made, and the last is kept.

1. A tracking capacitor of 1.5 pF instead of 3 pF lowered NP2's gate-source from 2.57 to 2.51 V (tt, 250 mA).
2. A 480 um and a 720 um pull-down brought it to 2.25 and 2.17 V at tt and 250 mA, but GM then ran ahead of LX on slow edges (NC's gate-drain 2.33 V at the 38 mA edge of the ramp), and on the rising edge at 101 mA peak GM stayed at VM1 while LX rose by itself, so PN2 could not lift Y2 and NC's drain-source reached 3.36 to 3.41 V at every corner. The pull-down is back at 240 um.
3. 4 pF of MIM from GM to VM1 lowered NP2's gate-source to 2.40 V after the step, 2.29 V on the ramp and 2.21 V at 101 mA (tt), but raised NC's drain-source on the rising edge at 101 mA from 2.13 to 2.27 V. With the 480 um pull-down as well, the falling edges came to 2.17, 2.20 and 2.05 V and that rising edge to 2.89 V. Neither was kept, since the capacitor costs about 2.5 mW of middle-domain charge at 100 MHz and still misses the limit.
4. The middle driver was split so that the pull-down let go with top_on and the pull-up followed 0.4 ns later, leaving GM to follow LX through the tracking capacitor at the start of a rising edge (with 4 pF and 480 um). The pull-down path, now lightly loaded, put GM ahead of LX on slow falling edges (PC's gate-source 2.52 V at 101 mA). With its last stage weakened the falling edges came to 2.31, 2.17 and 2.05 V, but GM floated to 0.96 V above VM2 on the rising edge at 101 mA (PN2's gate-source 2.71 V) before the pull-up engaged. It was reverted.
5. An 800 um NMOS from VM1 to GM, its gate held by an ideal source 0.45 V above VM1 so that it conducts mainly once GM is below VM1, brought NP2's gate-source after the step to 2.30 V (tt). Near its threshold the wide device still pulled GM down with the driver on slow edges, and the 38 mA edge of the ramp reached 2.60 V (PC's gate-source). With the gate 0.25 V above VM1 the step read 2.41 V and the ramp 2.59 V. It was not kept.
6. A 960 um pull-down in series with a 960 um NMOS whose gate an ideal source held 0.6 V above VM1 pulled GM down only weakly while GM was above VM1 and hard below it. GM no longer ran ahead of LX on slow edges (2.29 V on the ramp, 2.28 V at 101 mA, NP2's gate-source), but it still fell to 1.1 V after the step (2.39 V), and on the rising edges GM, now held only weakly at VM1, followed LX up to 4.85 V before the pull-up engaged (PN2's gate-source 3.10 V at 101 mA). It was not kept. A driver of this kind needs the same clamp at VM2, switched on when LX starts to rise, which the phases do not provide.
7. The stage that was kept puts each switch in series with a clamp whose gate sits 1.0 V inside the middle domain, held by a divider of about 1 MOhm and 10 pF per gate: 960 um switches, a 960 um NMOS clamp, a 1.44 mm PMOS clamp, and a middle driver with twice the output width. It pulls GM weakly inside the domain and hard beyond a rail. NP2's gate-source after the step came to 2.22 V at tt, 2.40 V at slow and 2.24 V at fast, and every other falling edge (ramp, 101 and 196 mA) stayed at or below 2.19 V at the three corners. The rising edges moved by -0.15 to +0.15 V (none of the commutated ones above 2.2 V except 2.53 V at slow with a -50 mA valley, from 2.44 V), the forced ones by -0.01 to +0.08 V (3.62 to 3.91 V at slow against 3.54 to 3.84 V), and the converter's steady run at tt (5.25 V, 100 mA) read 2.79 V against 2.74 V, PC's drain-source on the forced edge in both. A 1.44 mm NMOS clamp reached 2.18 V after the step at tt but 2.36 V at slow, and raised NC's drain-source on the rising edge at 101 mA from 2.07 to 2.40 V, so it was not kept. Nor was an NMOS clamp bias from two diode-connected devices, meant to follow the threshold over the corners: it sat 1.39 V above VM1 at tt and 1.49 V at slow, and gave 2.18 V after the step at tt but 2.71 V at slow (NC's drain-source). The falling edge after the step to 250 mA still misses the limit at every corner.

A fast falling edge needs GM clamped at VM1 within about 100 ps of GT's rise, a slow one needs GM to wait until LX is below about 3.9 V, and a rising edge needs GM free to follow LX and clamped at VM2. Fixed delays from the phases cannot give all three. The clamped stage comes close on the falling edge, and moving GM on LX's timing remains open.

Rising edge at light load on the open-loop testbench
----------------------------------------------------

At 101 mA peak and -97 mA valley (gate_drive_edges, 5.25 V, 2026-12-21) LX rose by itself after GB fell, and GT fell while LX was at 0.9 V (tt) to 1.2 V (slow), so LX peaked at 5.30 to 5.32 V and PA's body diode carried no plateau on this testbench. GT's fall cannot be held by a guard like GB's, because a forced rising edge does not move LX until PA conducts, so such a guard would never release. The excess here is on the N side: Y2 follows LX only through PN2, and NC's drain-source reached 2.45 V at slow and 2.13 V at tt, while no pair passed 2.05 V on the rising edge at fast. With the GM stage kept above, GM rises with LX and the same edges read 2.06 V at tt, 2.10 V at slow and 2.14 V at fast.

PC's drain-source on the forced rising edge
-------------------------------------------

The rising edge keeps its fixed dead time and GM's fixed delay, so a forced edge still puts a gate-source voltage on top of a domain. The table gives the largest terminal pair over the rising edges of gate_drive_edges at 5.25 V (2026-12-21, with the GM stage kept above), with the valley current set by the profile of constant peak (on-time 3.45 ns for the two negative valleys, 2 ns otherwise). Every figure at a valley of 0 mA or more is PC's drain-source.

==========  ===================  ===================  ===================
valley      tt                   slow                 fast
==========  ===================  ===================  ===================
-100 mA     2.06 V (NC ds)       2.12 V (NC ds)       2.17 V (PC gd)
-50 mA      2.20 V (PC ds)       2.53 V (PC ds)       2.10 V (PN2 gs)
0 mA        3.03 V               3.62 V               2.51 V
+50 mA      3.42 V               3.81 V               2.97 V
+100 mA     3.49 V               3.87 V               3.06 V
+150 mA     3.55 V               3.91 V               3.12 V
==========  ===================  ===================  ===================

1. Before the GM stage was changed, a rising dead time about 0.15 ns shorter (the starving device of hs at 1.5/0.15 um) lowered PC's drain-source only from 3.39 to 3.36 V at +50 mA and left it at 3.46 V at +100 mA (tt), so the body-diode interval is not what sets it. The P stack still conducts in the wrong order, and the remedies of the revised plan (GM moved by LX, PA current-limited, the kicks on GM and PB's gate) are not built.

Forced rising edge on the revised scheme
----------------------------------------

The edge testbench (gate_drive_edges) had dropped the gate drive's own devices from its stress check, because the first line of the power stage's device list started the list afresh. The list is whole again. The gate drive's devices stay below the bridge's figures, and the rising-edge peaks below were read with the whole list (profile of constant peak, 12 cycles, 20 to 30 for the loops of attempts 3 and 4, 5.25 V, 2026-12-21, slow at ss and -40 C, fast at ff and 85 C). Every figure at a valley of 0 mA or more is PC's drain-source.

==========  ===================  ===================  ===================
valley      tt                   slow                 fast
==========  ===================  ===================  ===================
-100 mA     2.04 V (NC ds)       2.08 V (NC ds)       2.22 V (PC gd)
-50 mA      2.16 V (PC ds)       2.54 V (PC ds)       2.09 V (PN2 gs)
0 mA        3.01 V               3.61 V               2.52 V
+50 mA      3.42 V               3.81 V               2.98 V
+100 mA     3.49 V               3.86 V               3.06 V
+150 mA     3.55 V               3.93 V               3.13 V
==========  ===================  ===================  ===================

The falling-edge peak of the same runs moved by up to 0.16 V (NP2's gate-source at +150 mA and tt, 2.27 against 2.43 V) between decks that differ only in the device list, because the time points differ (1941 against 1926). The rising-edge peaks moved by 0.04 V or less. Falling-edge figures from this testbench can therefore move by about 0.15 V at the largest currents.

At +100 mA and tt, GB falls about 0.4 ns before PA conducts, LX sits on NA's body diode at -0.72 V, and X2 reaches 3.26 V with LX still at -0.11 V, while GM has been pulled from 1.75 to 2.36 V partly by the middle driver and partly through PC's gate capacitance as X2 rises. Nine attempts were made on the four changes of the revised plan, and none is kept, so the bridge and its drivers are as before.

1. GB's pull-down went through a diode-connected 960 um NMOS (pull-down 400 um), so that GB stops near NA's threshold and NA carries a positive valley current as a diode until the guard pulls GB to ground. LX stayed at -0.1 V until the P stack conducted, and the forced edges fell to 2.88 to 3.03 V at tt, 3.22 to 3.32 V at slow and 2.50 to 2.69 V at fast. GB then took 0.4 ns to pass 1 V, NA still carried the negative valleys, and the commutated edges became forced (tt: 2.77 V at -100 mA, 2.83 V at -50 mA). A 1.92 mm diode gave 2.62 V at -100 mA, an lvt diode of 0.96 mm 2.49 V, and an lvt diode of 1.92 mm with an 800 um pull-down 2.34 V at -100 mA, 2.64 V at -50 mA and 3.19 V at +150 mA (tt).
2. A fixed later release (hs unstarved, so top_on came 0.15 ns earlier) gave 3.53 V at +150 mA. With the release of e slowed as well (xep 1 um long), +150 mA came to 2.98 V but -100 mA to 2.83 V (tt). A fixed dead time cannot serve both signs of the valley.
3. A release loop: an lvt NMOS with its gate at ground and its source at Y1 pulls a hold node down whenever Y1 passes below about -0.4 V, a cascode at VM1 keeps its drain in range, a long PMOS bleeds the node back, and the hold node starves the second stage of driver_bot, delaying GB's fall. At 8 um the loop left LX at -0.55 to -0.65 V at +50 mA and between -0.13 and -0.74 V from cycle to cycle at +150 mA (3.41 and 3.49 V at tt), since the detector balances the bleed only once Y1 is that low. At 16 um it went into a limit cycle, and in the cycles where LX stayed at -0.12 V, PC still held about 3.0 V, because NA was still on when the P stack conducted and the overlap current raised PC's gate-source. Without a floor on the delay the hold node fell below ground and GB did not fall at all.
4. The diode path of attempt 1 in parallel with the direct pull-down, the direct one in series with a 300 um NMOS gated by the hold node of attempt 3 (six devices), came to 3.05 to 3.38 V at tt, 3.62 to 3.78 V at slow and 2.55 to 2.94 V at fast for 0 to +150 mA, but raised -50 mA to 2.36 V at tt and 2.69 V at slow. The detector still needs Y1 near -0.5 V before it acts.
5. A later mid_up (xm1r 110 um long instead of 60 um) left the forced edges unchanged (3.55 V at +150 mA) and raised -100 mA to 3.33 V (PC's gate-drain), so GM's early pull-up is not what sets the peak.
6. A plain 10 pF capacitor from gm_down to GM, as a measure of the kick alone, did nothing (3.49 V at +150 mA), because the 50 um pull-down of driver_mid could not move gm_down against it, and NP2's gate-source on the falling edge rose to 3.71 V.
7. Switched kicks: an inverter from driver_mid's second stage (400/16 um) drove 10 pF into GM, and an inverter from pa_on (40/8 um) drove 5 pF into PB's gate, which a 24 um PMOS returns to VM2. PB's gate came down 0.5 V as GT fell but was back, and 0.4 V beyond VM2, by the time X1 reached VIN. The GM kick fell only after LX had risen, 0.3 ns after X2, because the middle driver, widened to carry the kick, lost 0.2 ns. The peaks were 2.90 V at 0 mA, 3.42 V at +150 mA and 3.13 V at -100 mA (tt).
8. A kick node in the top domain, an inverter from pa_on (400 um pull-down to VM2, 40 um pull-up), drove 20 pF into GM, so the kick falls with GT as PA turns on. The middle driver's pull-up switch got its own last stage, mid_up came about 0.25 ns earlier (xm1r 5 um long) so that the clamp at VM1 was released before the kick, and the pull-up switch waited for LX through a divider of LX into the middle domain (two 162 fF capacitors, reset to VM1 by gm_down) in series with the switch's pull-down (six MOSFETs in all). GM came 0.6 V below VM1 just before X2 rose. With 80 um instead of 400 um the kick node moved only 0.5 V against GM's load, and a 4 pF kick on PB's gate through a 24 um return was pulled 0.4 V above VM2 by PB's own gate charge as X1 rose, so PB's gate stayed at VM2 in this attempt. The table gives the rising-edge peaks with the 400 um kick (same testbench and runs as above). The falling edges stayed at or below 2.21 V except 2.65 V at slow and -100 mA (NC's drain-source).

   ==========  ===================  ===================  ===================
   valley      tt                   slow                 fast
   ==========  ===================  ===================  ===================
   -100 mA     2.93 V (NC ds)       2.99 V (NC ds)       2.77 V (NC ds)
   -50 mA      2.60 V (NC ds)       2.70 V (PB ds)       2.51 V (NC ds)
   0 mA        2.81 V (PB ds)       3.12 V (PC ds)       2.54 V (PB ds)
   +50 mA      2.80 V (PC ds)       3.26 V (PC ds)       2.54 V (PB ds)
   +100 mA     2.90 V (PC ds)       3.32 V (PC ds)       2.54 V (PB ds)
   +150 mA     2.96 V (PC ds)       3.37 V (PC ds)       2.59 V (PC ds)
   ==========  ===================  ===================  ===================

   The forced edges came down by 0.2 to 0.6 V at tt and slow and by 0.4 to 0.5 V at fast from +50 mA on, and at 0 mA the excess moved to PB as the revised plan expects. On the edges that the inductor commutates, LX had already risen when the kick came, GM stayed near 2.8 V with LX at 5.3 V, and the worst pair on those edges rose from 2.04 to 2.54 V to 2.51 to 2.99 V, so the attempt is not kept.
9. A 960 um PMOS from VM2 to GM, driven with the pull-up switch, lifted GM after the commutated edge only from 102.45 ns on, because the LX-conditioned gate drive took 0.25 ns to move 1.9 mm of gate. -100 mA still read 2.88 V and +150 mA 2.98 V (tt). With that drive about four times wider (200 and 400 um in series, a divider of 0.6 and 0.3 pF), -100 and -50 mA came to 2.59 and 2.31 V, but +150 mA rose to 3.29 V, because the pull-up then caught the forced edge as well.

The attempts show what the remaining design has to provide. The GM kick must land before X2 rises, about 0.1 ns after GT starts to fall, with the middle driver's pull-down released first, since the clamp at VM1 undoes any kick below VM1 while its switch is on. The pull-up to VM2 must wait until LX has risen. Holding GM about 0.6 V below VM1 while X2 rises takes about 20 pC per edge (GM's own 20 pF, and PC's gate charge as X2 rises by 1.3 V), so about 100 mA for 0.2 ns and 3.5 mW at 100 MHz. The middle driver therefore needs separate drives for its two switches and a kick timed from the top phase, and the kick must not come once LX has started to rise by itself, which a top-domain kick cannot see. Y1 tells the two cases apart within 0.1 ns of GB's fall (-0.7 V on a forced edge, +0.3 V or more on a commutated one), but it sits in the bottom domain. PB's gate cannot be kicked through a capacitor alone, because PB's gate charge drags a soft node with X1, so it needs a driver that is stiff after the kick. A predictive release of GB only pays once GM and PB's gate follow LX, because without them a clean release still leaves PC near 3.0 V.

Power-on reset released before the logic could run
---------------------------------------------------

The first power-on reset compared VM1 with an lvt PMOS diode pulled down by a long NMOS whose gate was VM1. While VM1 was below the NMOS threshold the pull-down was off, the diode pulled the sense node up with VM1, and the reset was released at 0.66 V at tt, 0.44 V at ff and 85 C and 0.80 V at ss and -40 C in a 10 us ramp (scratch runs of the reset cell alone, 2026-12-21). The pull-down is now a 2 MOhm res_high_po resistor, which holds the sense node at ground from 0 V on. A long NMOS was also not usable as the pull-down, because the kit's continuous models have no valid bin at 0.42 um by 100 um, and at ss and -40 C a 0.42 um device of 19 um length stops the run with a negative Pclm. With a 0.42/2 um diode and a plain first inverter the release came at 1.54 V at ss and -40 C, too close to the lowest VM1 of 1.58 V. A 1/1 um lvt diode gives a release at 1.03 V at tt and 27 C, 1.37 V at ss and -40 C and 0.69 V at ff and 85 C, with 0.57 uA, 0.41 uA and 0.80 uA from VM1 once it is up (power_on_reset_ramp at tt, and the same testbench at the two corners in scratch runs, 2026-12-21).

Second operating point after the reset pulse
--------------------------------------------

With the reset in the converter, wakeup did not start its transient. ngspice repeats an operating point that contains cosimulated logic whenever a pin of the logic changed during it, and the reset pulses once while the transient operating point ramps VM1 from 0 V. The second transient operating point then either stopped with "timestep too small" or made no progress in 5 minutes (scratch runs of the first 2 ns of wakeup at tt, 2026-12-21). The testbenches that start from the transient operating point (wakeup, powerdown, idle) now set `noopalter`, so the operating point is solved once and the logic takes the state that it reaches. The reset pin is active high, so that it reads low at a settled operating point like the other inputs, and the testbench-side wrapper reads a pin as low until the cosimulation's first input event, so that no output of the logic starts unknown.

Runs that gave no figure in the clean-clone run
-----------------------------------------------

Three runs of the clean-clone sign-off of 2026-12-21 gave no figure, and their rows stand in signoff/pending.

- steady at slow, 5.25 V and 100 mA still moved 10.9 mV across its window after the full 1.2 us from the regulated state. The loop crosses near 1.5 MHz, so the integrator's tail after the first cycles lasts several hundred nanoseconds, and at the slow corner the rails also ring by about 10 mV with a period near 0.2 us (a scratch steady run at slow, 4.75 V and 50 mA). load_step at slow and 5.25 V stopped on VM1 for the same reason, and loop at slow saw VM2 drift 41 mV with the tones in.
- wakeup at tt and 5.0 V reached its starting operating point only by ngspice's transient fallback, which the measurement refuses. The other five wake-ups converged by Newton iteration from the power-down nodesets, so the nodesets probably miss a node of the power-on reset or the clock gate, which were added after the nodesets were written. This has not been tried yet.
- The starting state of the regulated runs is an estimate. The ramp floor sits about 50 mV higher with the clock stopped than while switching, so it is now set to its switching level, and the output starts at its regulation level. The error amplifier's output still starts 10 to 40 mV away from its settled level at some corners, because the delays that add to the on-time vary by about 0.25 ns between corners.

Crossed corners
---------------

The locked corners pair slow transistors with cold, low supply and high resistance and capacitance, and fast transistors with hot, high supply and low resistance and capacitance. The specification's ranges (4.75 to 5.25 V, -40 to 85 C) also allow the crossings below, which `make crossed` (tools/crossed_corners.py) runs outside the sign-off. It copies each block testbench into build/crossed/<crossing>/<testbench>/, sets the kit's transistor corner, the temperature, the supply parameter and the kit's continuous resistor and capacitor files, runs `ngspice -b` with one thread, and judges the figures that the deck prints. The pad level of CLK and EN is 1.71 V with 4.75 V and 1.89 V with 5.25 V, as in the locked corners. A run that stops, reports a convergence or measurement error, runs at another temperature or prints no figure fails.

================  ===========  ===========  ======  =======
crossing          transistors  temperature  VIN     resistors, capacitors
================  ===========  ===========  ======  =====================
ss_cold_high      ss           -40 C        5.25 V  high
ss_hot_low        ss           85 C         4.75 V  high
ff_hot_low        ff           85 C         4.75 V  low
ff_cold_high      ff           -40 C        5.25 V  low
ss_passives_low   ss           -40 C        4.75 V  low
ff_passives_high  ff           85 C         5.25 V  high
================  ===========  ===========  ======  =====================

Every block testbench was first run once as committed (tt, 2026-12-21). None needed more than 94 s of one core (controller_wakeup_tran 93 s, controller_loop_tran 58 s, gate_drive_power_stage 16 s, gate_drive_edges 16 s, every other one 5 to 11 s), so each block keeps its shortest testbench that shows it working. The holders' load testbench (8 s) stands for holder_step (11 s), gate_drive_timing (7 s) for the other gate-drive testbenches, and controller_wakeup_tran for the bias, the reference divider and the soft-start, because controller_loop_tran starts near the regulated state and does not exercise the soft-start. power_stage_open, gate_drive_power_stage and gate_drive_edges are not run, because the bridge's stress rows already fail at tt (stress_switching_peak), and p_stack_device is not run because it characterises devices rather than a block. The criteria and their reasons are in the script's table.

The results below are from `make crossed` of 2026-12-21 (commit 0c2a23a), 72 runs in 7.6 minutes on two cores (15.1 minutes of one core). Each cell gives the worst figure over the testbench's points.

.. list-table::
   :header-rows: 1
   :widths: 24 11 11 11 11 11 11

   * - block (testbench), figure, limit
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
     - ss_passives_low
     - ff_passives_high
   * - ladder and rail holders (ladder_holder_load), domain error with 5 mA, within 40 mV
     - -32.4 mV
     - -38.3 mV
     - 22.2 mV
     - -16.2 mV
     - -38.4 mV
     - 22.6 mV
   * - bias, reference and soft-start (controller_wakeup_tran), settling from the release within 2.35 us, overshoot at most 3 %
     - 1.71 us, 0.83 %
     - 1.79 us, 0.66 %
     - no figure
     - no figure
     - 1.31 us, 0.76 %
     - no figure
   * - error amplifier (error_amp_cm_sweep), gain at 0 to 0.6 V of common mode, at least 50 dB
     - 59.5 dB
     - 54.5 dB
     - 53.5 dB
     - 60.2 dB
     - 56.7 dB
     - 55.7 dB
   * - type-III loop (error_amp_loop_ac), phase margin, at least 45 degrees
     - 57.2 at 9.08 MHz
     - 56.5 at 8.66 MHz
     - 63.6 at 7.04 MHz
     - 61.7 at 7.38 MHz
     - 64.4 at 6.92 MHz
     - 52.0 at 9.38 MHz
   * - ramp (controller_ramp), bottom at least 0.25 V, maximum duty at least 50 %
     - 0.303 V, 81.7 %
     - 0.284 V, 78.5 %
     - 0.295 V, 87.2 %
     - 0.307 V, 89.0 %
     - 0.287 V, 86.2 %
     - 0.304 V, 82.8 %
   * - PWM comparator (controller_comparator_delay), delay at 20 mV of overdrive, at most 0.6 ns
     - 0.90 ns, fail
     - 1.12 ns, fail
     - no figure
     - no figure
     - 1.12 ns, fail
     - no figure
   * - level shifters (level_shift_chain), peak and steady terminal pair, at most 2.2 and 1.98 V
     - 2.04, 1.75 V
     - 1.86, 1.58 V
     - 1.88, 1.58 V
     - 2.07, 1.75 V
     - 1.91, 1.58 V
     - 1.98, 1.75 V
   * - gate drive (gate_drive_timing), peak and steady terminal pair, at most 2.2 and 1.98 V, and rising dead time
     - 2.02, 1.88 V, 0.36 ns
     - 1.83, 1.67 V, 0.37 ns
     - 1.87, 1.74 V, 0.32 ns
     - 2.07, 1.95 V, 0.29 ns
     - 1.84, 1.68 V, 0.49 ns
     - 2.06, 1.93 V, 0.24 ns
   * - power-on reset (power_on_reset_ramp), VM1 at the release, 0.7 to 1.4 V
     - 1.377 V
     - 0.977 V
     - 0.681 V, fail
     - 1.108 V
     - 1.381 V
     - 0.686 V, fail
   * - clock buffer (clock_buffer_gate), current with the gate closed, at most 1 uA
     - 0.13 nA
     - 1.3 nA
     - 44 nA
     - 0.09 nA
     - 0.09 nA
     - 55 nA
   * - input buffer (input_buffer_clock), duty 45 to 55 %, terminal pairs at most 1.98 V
     - 50.2 %, 1.89 V
     - 50.2 %, 1.71 V
     - 50.2 %, 1.71 V
     - 50.2 %, 1.89 V
     - 50.2 %, 1.71 V
     - 50.2 %, 1.89 V
   * - deep n-well junction (deep_nwell_junction), leakage, at most 1 uA
     - 3.5 pA
     - 72 pA
     - 72 pA
     - 3.5 pA
     - 3.2 pA
     - 73 pA

The clock buffer passed its seven pulses (5.0 ns wide, each within 2 ns of its expected time) and nothing once closed at every crossing. The rising dead time stayed positive and the middle phase followed the top phase everywhere.

The PWM comparator stops every run at ff, because four of its devices (xin1, xin2, xca and xcb, nfet_01v8_lvt at w=4 l=0.15 nf=2) fall in the kit's bin 24, whose output conductance parameter Pclm is negative at ff (-0.0755), and ngspice refuses the model. This holds at any temperature and supply, the locked fast corner's included, so the controller's wake-up has no figure at the three ff crossings either. A lone device at w=2 nf=1 m=2 (the same total width) or at w=3 or 5 solves at ff. In a scratch copy of the circuits with the four devices split into two 2 um copies, the comparator ran at the ff crossings with delays of 0.59 to 0.90 ns and 0.82 / 0.92 ns at tt against 0.80 / 0.90 ns, and the wake-up settled at every ff crossing, but with 4.99 % of overshoot at ff_passives_high, where the type-III loop also has its lowest margin (52 degrees). The controller's power-down current rose from 58 nA at tt to 4.5 to 5.0 uA at ff and 85 C in those runs. The circuits themselves are unchanged, and the rows stand in signoff/pending.

The comparator's delay at the slow crossings, 0.85 to 1.12 ns, is the miss already recorded at tt (0.80 / 0.90 ns), made worse by the slow corner. The power-on reset releases at 0.681 and 0.686 V at ff and 85 C, just below the 0.7 V that its diode was sized for, as at the locked fast corner (0.69 V). Its release spans 0.68 to 1.38 V over the crossings below a lowest VM1 of 1.58 V, so a larger diode drop would move the slow release too close to VM1, and no small change fixes both ends.

Near their limits, though passing, are the middle domain's error of -38.4 mV at ss_passives_low and -38.3 mV at ss_hot_low, the gate drive's steady 1.95 V at ff_cold_high, and the level shifters' 2.07 V peak at ff_cold_high. The ramp's slope follows 1/RC and spans 0.088 to 0.160 V/ns over the crossings against 0.118 V/ns at tt, but the type-III testbench models the modulator with a fixed 1 V ramp, so its phase margins do not include that spread of the modulator's gain. With the holders enabled, the ladder and holders draw 1.0 mA from VIN at ff_passives_high (holder_idle_fast).

The kit's skew corners sf and fs were run once at 27 C and 5.0 V (`python3 tools/crossed_corners.py --crossing sf --crossing fs`, 2026-12-21), although no locked corner asks for them. At sf the holder-enable path of the level shifters starts with its top output high and stays at 4.99 V with the input low until the first falling input edge, and the shifters reach 2.60 V peak and 2.30 V steady across a PMOS drain and source. The gate drive's top shifter peaks at 2.44 V there. At fs the wake-up overshoots by 13.3 %. The comparator's delays at sf and fs match tt's, and every other block passed. These rows are in signoff/pending as well.

The crossings were run again with the sign-off's ngspice settings, after the loop network, the holders and the level shifters had changed (`make crossed` and `python3 tools/crossed_corners.py --crossing sf --crossing fs` of 2026-12-21 on the circuits of commit 1330329, the crossings' 72 runs in 4.2 minutes on two cores). The comparator now gives figures at the ff crossings (0.60 to 0.91 ns) and still misses the plan's 0.6 ns at every crossing (0.86 to 1.14 ns at the ss ones). The controller's wake-up passes at ff with 4.75 V and at ff with -40 C, and overshoots by 5.11 % at ff with high resistance and capacitance and by 15.35 % at fs. The reset releases at 0.681 and 0.686 V at the two ff crossings at 85 C. The level shifters and the gate drive pass at sf and every other crossing. The holders' load testbench now steps 7 mA into each rail and reads -42.6 to -63.8 mV at every crossing. Every other block passes. These failures stand in signoff/pending.

Sign-off cost, second pass
--------------------------

The clean-clone run of 2026-12-21 took 501 minutes of one core against the 150 that let CI fit on two cores. A converter run costs 5 to 7 minutes of one core per simulated microsecond, nearly all of it in model evaluation and factorisation at about 230 accepted and 90 rejected time points per cycle (0.2 us from the regulated state at tt, 5.0 V and 50 mA: 24,750 iterations, 38.5 s of 56.7 s in matrix loading, ngspice's statistics). Three simulator settings were tried on that run and on a whole steady run from the regulated state, each once, on 2026-12-21:

- KLU in place of ngspice's sparse solver took 52.5 s against 65.8 s of analysis for the 0.2 us, with both runs side by side on the machine, at the same number of time points, and the steady figures moved by less than their run-to-run scatter (output 1.790 against 1.788 V, efficiency 72.4 against 72.2 %, stress peak 2.159 against 2.157 V). It is used in every transient-only converter testbench. With KLU the power-down operating point fell back to the transient at tt and 5.0 V, slow and 4.75 V and fast and 5.25 V, so powerdown and wakeup keep the sparse solver.
- Device bypass took 135 s against 199 s for the whole run but raised the ripple from 25.2 to 29.9 mV, the output by 4.5 mV and the stress peak by 12 mV, and lowered efficiency by 0.7 point. It is not used.
- reltol of 5e-3 instead of 3e-3 took 156 s against 199 s, but the output read 9 mV lower and the stress peak 25 mV lower. It is not used.

The runs are shorter instead. steady checks its window from 0.4 us in steps of 5 cycles, load_step and loop check the ten cycles before their events from 0.251 us in steps of 5 cycles, the load in load_step is held for 1 us, sleep takes EN low at 0.3 us and stops one cycle after the soft-start reference has passed the ramp floor (0.69 us in all at tt), and the restart takes EN low from 0.3 to 0.5 us. At tt these runs settled at their first check (signoff sim of 2026-12-21). The cost of the final whole run is in the README and in signoff/pending (cpu_budget).

Regulated start against a wake-up
---------------------------------

steady at tt, 5.0 V and 50 mA was run once from a whole wake-up, with its window from 3.4 to 3.6 us (a scratch run of the wakeup deck with the same measurement, 2026-12-21), and compared with the regulated start:

=====================  ===========  =================  ==================
figure                 from wake-up  regulated, 0.6 us  regulated, 0.35 us
=====================  ===========  =================  ==================
vout_avg_v             1.7910       1.7897             1.7852
ripple_mv              24.5         25.2               25.2
efficiency_pct         72.58        72.35              71.46
rail_error_mv          -15.9        -13.9              -15.2
stress_peak_v          2.143        2.159              2.149
stress_steady_v        1.929        1.931              1.933
=====================  ===========  =================  ==================

The regulated runs used KLU and the wake-up the sparse solver. The output and the efficiency move by more than their rounding (1 mV and a tenth of a point): after the wake-up the output still crept from 1.7846 V at 2.5 us to 1.7906 V at 3.4 us, tracking the error amplifier's integrator (its output moved 5.6 mV over the same time) while the halved reference moved 0.2 mV. The loop's slow tail (loop_gain_low) sets how long every settled-converter run must wait, and the regulated runs read the output 1 to 6 mV low and the efficiency up to 1.1 points low against the wake-up. Both are far inside their limits at tt, and the settling check of each run holds the drift across its window under 4 mV.

Power-down operating point at tt and 5.0 V
------------------------------------------

The wake-up at tt and 5.0 V gave no figure in the clean-clone run, because Newton iteration failed from the power-down nodesets and ngspice reached the operating point by its transient fallback. The fallback's state (VM1 at 1.305 V) is not a DC solution: started from it as a nodeset, Newton iteration converges to VM1 at 1.668 V. The controller's bias core, held off by its power-down clamps, was the missing guess. With its two nodes and the enable inverter's output set to the power-down levels, Newton iteration converges at tt with 5.0 and 5.25 V, at slow with 4.75 and 5.25 V and at fast with 5.25 V, to the same states as before where it did converge (scratch operating points of the wakeup deck, 2026-12-21), and the wake-up at tt and 5.0 V reads 2.17 us and no overshoot (signoff sim of 2026-12-21). powerdown takes the same nodesets. The comparator's NOR was reordered after that run (next entry), and in the clean-clone runs of 2026-12-21 on commits 529805a and 4f83953 Newton iteration failed again at tt with 5.0 V and at slow with 4.75 V. In a scratch operating point of the tt deck, nodesets on the NOR's two stack nodes, x1 and PWM brought Newton iteration back, but the slow deck was still iterating after 11 minutes, so these nodesets are not in the testbenches and wakeup_settle and wakeup_overshoot stand in signoff/pending.

Reset edge pumping the comparator's NOR
---------------------------------------

stress_switching_steady read 2.03 V at tt, 5.25 V and 100 mA across xo3 of the PWM comparator's output NOR. The NOR's PMOS stack held the rst device in the middle. With x1 high the node below it is isolated, and when rst rises the device injects its channel charge into that node, which rose 0.27 V above VM1 (the comparator's testbench with x1 high and a reset pulse, 2.03 V at VM1 of 1.75 V). A keeper alone shortened the excursion but left 2.02 V. The rst device now sits at the top of the stack, with a 0.42/1 um keeper on the node above xo3 while PWM is low, and the largest pair in the NOR is 1.89 V. The comparator's delay grew by 0.01 to 0.02 ns.

Gate drive switching ahead of the gates
---------------------------------------

With the NOR mended, the steady figure at tt, 5.25 V and 100 mA read 1.99 V across the top level shifter's cascode (xgd.xshift_top.xcnb), 0.3 ns before GT rose: while the shifter flips, its cascode node lags its source by 0.3 V for about 0.1 ns. The steady window counted the edge only from the bridge gates' transitions, but the gate drive switches up to 1 ns earlier, so PWM's transitions now mark the start of each edge as well, with a measurement test of a cascode excursion between PWM and GT.

Bridge layout
-------------

The bridge (circuits/bridge.sp) is drawn by layout/bridge.py with gdstk, and `make layout` writes build/gds/bridge.gds. Each device is a block of finger rows in its own ring, and the blocks stand in one row, the top stack's devices on the left, then the N stack, the GB stage and its guard, the GM stage, the MIM capacitors and the clamp bias divider. A channel of 22 metal3 tracks runs above the row, one for each net of the cell, 5 um wide for the stack, gate and rail nets and 1.5 um for the small signals. Every block brings its drain, source and gate up on metal4 to its net's track, and each deep n-well block also its guard ring, which goes to VIN. The ports are labelled on their tracks. The cell measures 926 x 405 um.

Inside a block the gates are 0.15 um on a 0.44 um pitch, with one contact column on every source and drain. Metal2 straps cross each row, alternately source and drain, and metal3 combs join the straps of all rows, the source comb's bar below the rows and the drain comb's bar above them. The gates of a row are joined by a contacted poly strap above the row and a metal1 spine at its left end. The ring around the rows is a tap tied to the source, which is the body of every device in this cell. P devices sit in their own n-well. N devices above ground sit in a p-well on deep n-well, inside an n-well guard ring tied to VIN. N devices at ground sit in the substrate, so NA's well is not drawn, although the power stage keeps its estimate (Cwna).

========  =======  ============  ======  ================================
device    fingers  rows x per    finger  body
========  =======  ============  ======  ================================
PA        725      25 x 29       10 um   n-well at VIN
PB        725      25 x 29       10 um   n-well at X1
PC        950      19 x 50       10 um   n-well at X2
NC        400      8 x 50        10 um   p-well at Y2 on deep n-well
NB        400      8 x 50        10 um   p-well at Y1 on deep n-well
NA        400      8 x 50        10 um   substrate
NP1       20       1 x 20        5 um    p-well at VM2 on deep n-well
NP2       4        1 x 4         5 um    p-well at GM on deep n-well
PN1       20       1 x 20        5 um    n-well at VM1
PN2       20       1 x 20        5 um    n-well at GM
GTP       100      2 x 50        5 um    n-well at VIN
GTN       12       1 x 12        5 um    p-well at VM2 on deep n-well
GMP       116      4 x 29        10 um   n-well at VM2
GMCP      288      6 x 48        5 um    n-well at GMY
GMN       192      4 x 48        5 um    p-well at VM1 on deep n-well
GMCN      192      4 x 48        5 um    p-well at GMX on deep n-well
GBP       80       2 x 40        5 um    n-well at VM1
GBN       40       1 x 40        5 um    substrate
guard     50       1 x 50        5 um    substrate
GRST      1        1 x 1         0.84 um substrate
GIN, GIP  4 each   1 x 4         4 um    substrate, n-well at VM1
GON       8        1 x 8         5 um    substrate
GOP       4        1 x 4         5 um    n-well at VM1
========  =======  ============  ======  ================================

The MIM capacitors have their exact schematic sides, with the top plate on metal4 and the bottom plate's tab reached by its own metal4 drop. The three bias resistors are one chain of 0.35 um high-resistance poly segments (12, 4 and 12 of about 38.5 um) in an n-well at VM2, joined at alternate ends on metal1, and metal2 risers take the four taps of the chain to their pads. LVS merges the series segments and does not compare resistor bodies.

The ideal capacitors of the schematic (the well junction and wire load estimates) could not stay in the drawn cell, because LVS refuses ideal elements. They now sit in the power stage. The bridge's inner nets that carry them became ports, and the power stage names its nets xbridge.gt, xbridge.gm and so on, so that probes such as v(xps.xbridge.gt) still find them. The steady run at tt, 5.0 V and 50 mA printed the same figures before and after the move (signoff sim, 2026-12-21).

signoff/bridge.toml judges the cell alone. DRC, LVS and extraction pass with the kit's decks and Magic. Magic's netlist holds 4,788 devices (4,755 transistor fingers, 28 resistor segments and 5 MIM capacitors) and 321 wiring capacitors, and no parallel fingers are merged. tools/merge_fingers.py (`make extracted`) writes each group of parallel fingers as one instance of the finger's width with m as the count, and adds the schematics' nrd and nrs, which Magic does not give. The configuration simulates that netlist. Its one row bounds the P stack's on-resistance from VIN to LX with every gate 1.58 V beyond its source (benches/bridge/stack_resistance.sp) at 2.5 Ohm. The schematic gives 2.01 Ohm at tt, 2.26 at slow and 1.92 at fast, and the merged extraction 2.01, 2.27 and 1.92. The same deck prints the N stack, 0.75, 0.69 and 0.83 Ohm extracted against 0.76, 0.70 and 0.84 in the schematic. The merged extraction has C only, so the metal's resistance is not yet in these figures.

The planted fault tests/faults/pb_gate_on_x1.patch sends PB's gate drop to the X1 track, which shorts PB's gate to its source, and LVS must refuse it. doc/bridge_layout.png is drawn from the GDS by `make layout_png` (2026-12-21).

The converter's configuration can judge the bridge on its layout with a `[[cell]]` entry for bridge that gives its layout and `parasitics = "c"`, with `extracted` pointing at the merged netlist. The steady run at tt, 5.0 V and 50 mA (`signoff sim signoff/tavstack.toml steady --corner tt --at vdd=5.0 --at iload=0.05 --samples 0`, 2026-12-21) took 416 s of one core with the extracted bridge and 274 s with the schematic bridge when both ran at the same time, 52 % more, so the entry is not in signoff/tavstack.toml. Run alone, the two took 339 s and between 160 and 267 s, as the machine's load varied. The extracted bridge lowered the efficiency from 72.2 % to 67.1 % and LX at GB's rise from 0.46 V to 0.05 V, moved the rail error from -13.9 to -20.1 mV, and changed the output by 0.2 mV, the ripple by 1 mV and the stress figures by less than 0.01 V. The power stage still holds the estimated wire loads, so the extracted run counts the wiring twice, and the cause of the lost efficiency has not been traced yet. With `parasitics = "c"` alone, signoff simulates Magic's netlist of 4,788 separate devices. That run spent about 3 minutes building the models and 4 in its operating point, held 3.7 GB, and had not finished its transient when the bench's 16 minutes ran out (1,035 s of one core).

Extracted fingers too costly to simulate
----------------------------------------

The first extraction wrote every finger as its own instance, 8,504 devices with 5 um fingers. ngspice builds the kit's model set once per instance, so the stack testbench with the bridge extracted had not reached its first operating point after 14 minutes and held 6 GB (one bridge, tt), and with two bridges in the deck each corner's run grew past 10 GB, so the runs were stopped. The merged netlist solves the same testbench in about 11 s and 80 MB.

Kit model bins at 5 um
----------------------

With 5 um fingers the extracted P stack read 3.6 Ohm at fast against 1.92 Ohm in the schematic. At ff and 85 C the kit's pfet_01v8_hvt reads 1.43 Ohm for 7.25 mm drawn as 5 um instances and 0.63 Ohm as 7 um or wider ones, against 0.68 Ohm at tt, while the schematic's w=250 nf=50 instance reads 0.70 Ohm (single-device runs, 2026-12-21). nfet_01v8 reads 13 % high at 5 um at ff. The stacks and GMP are therefore drawn with 10 um fingers, which keeps the schematic's total widths, and the extracted stacks now agree with the schematic within 1 %. The schematic first kept 5 um fingers (nf=50), which read 3.80 Ohm for the P stack at fast. It now writes the drawing's 10 um fingers (next entries).

Off-grid contacts
-----------------

The first GDS failed DRC with vias of 0.145 um and via3 spacings of 0.195 um. Contact arrays centred in a box with an odd number of grid steps started on a half grid step, and rounding each corner on its own shrank some cuts. Every array origin is now put on the 5 nm grid first, and each cut is drawn from its snapped corner with its exact size.

Latch-up distance in wide rows
------------------------------

Rows of 145 fingers of 10 um left the middle of PA and PB more than 15 um from their ring, which Magic's LU.3 rule refuses (818 places). Rows are now at most 50 fingers (22 um) wide, so PA and PB have 25 rows of 29.

Rail holders ringing at low source-follower current
---------------------------------------------------

In the converter at the slow corner the rails rang by about 10 mV with a period near 0.2 us. Before the change below, in steady at slow, 5.25 V and 100 mA (signoff sim with no samples, 2026-12-21), the rails read from the run's waveforms and averaged over each 10 ns cycle were in a limit cycle of 123 ns. VM2 swung between 28 mV below and 8 mV above two thirds of VIN, and its source follower, whose current was read from its gate-source voltage against a DC sweep of the same device, went from off to 5.6 mA and back in every period with a mean near 1 mA. The VM1 holder's source follower swung between 0.3 and 5.5 mA, and both sink followers were off. The output then still moved 10.9 mV across the window.

The holder_step testbench now also steps the current out of each rail between 0.3 and 1 mA, which the source follower carries alone, and the ringing appears there. The testbench benches/blocks/holder_loop_ac.sp measures each holder's loop gain at loads from 4 mA out of its rail to 4 mA into it. It drives both ladder taps of one holder with the AC source, and because the amplifiers compare the tap with the rail, the rail follows L/(1+L) of the drive. At tt it agreed within 1 degree with a scratch copy of the holder whose amplifier inputs were broken out and driven directly.

The source side crossed at 4 to 7 MHz with almost no phase left when its follower carried 0.3 to 1 mA. The amplifier's output current sets the follower's gate through the diode, so the gate node's pole is the diode's transconductance over the follower's gate capacitance. That pole falls in proportion to the follower's current, to about 0.4 MHz at 0.3 mA and 0.9 MHz at 1 mA at tt (from the crossing and the margin). The loop's integrator, the amplifier's transconductance times the mirror ratio over the domain capacitance, would cross at 40 to 60 MHz at any current, so below about 3 mA the loop crossed on two integrators. Halving the mirror ratio raises the gate pole twice and lowers the integrator twice. The diode is therefore now two fingers of the follower instead of one. The sink side, at a ratio near 320, is unchanged.

The table compares the holders before and after from holder_step and holder_loop_ac at tt (5.0 V, 27 C), slow (ss, -40 C, high resistance and capacitance) and fast (ff, 85 C, 5.25 V, low resistance and capacitance), 2026-12-21. The margins are those of each holder's source side with 0.3 and 1 mA out of its rail. The small steps are those between 0.3 and 1 mA out of VM1, the 4 mA figures cover all eight 4 mA steps, and the last column is VM1's distance from a third of VIN with 4 mA out of it.

===========  ===============  ===============  ===============  ==================  ================
corner       VM1 margin,      VM2 margin,      VM1 small steps  4 mA steps: peak,   VM1 at 4 mA out
             before / after   before / after   outside 2 mV     outside 2 mV until  before / after
===========  ===============  ===============  ===============  ==================  ================
tt           5.6 and 7.0 /    24.5 and 31.0 /  253 ns / 98 ns   22 mV, 231 ns /     -16.8 / -26.7 mV
             21.4 and 43.8    42.9 and 56.4                     28 mV, 152 ns
slow 4.75 V  -3.0 and 2.4 /   22.3 and 28.8 /  219 ns / 96 ns   35 mV, 563 ns /     -17.6 / -27.2 mV
             17.1 and 40.2    38.8 and 52.6                     35 mV, 561 ns
slow 5.25 V  -1.2 and 10.7 /  19.7 and 24.2 /  1443 ns / 82 ns  28 mV, 391 ns /     -15.1 / -22.1 mV
             12.3 and 29.6    33.9 and 45.5                     28 mV, 389 ns
fast         38.7 and 30.8 /  38.2 and 41.9 /  52 ns / 11 ns    12 mV, 149 ns /     -14.3 / -24.0 mV
             47.0 and 52.2    58.5 and 66.6                     21 mV, 151 ns
===========  ===============  ===============  ===============  ==================  ================

Before, VM1 at slow and 5.25 V still rang at the end of the small steps' 1.45 us windows, with a period of 131 ns at 1 mA that grew by 9 % per period and one of 252 ns at 0.3 mA that fell to 0.76 of its amplitude per period (periods read from the same deck's waveforms written with wrdata). The slowest 4 mA recovery is unchanged, but VM1's return from 4 mA out to zero load took 408 ns against 112 ns at slow and 4.75 V, because the rail has about 10 mV farther to come back. In ladder_holder_load at slow and 4.75 V, 5 mA out of VM2 left the middle domain 39.3 mV short against 27.2 mV before, and 5 mA out of VM1 left the bottom domain 33.4 mV short against 20.7 mV. With -39.6 mV in the middle domain for 5 mA into VM1, which the unchanged sink side sets, the 40 mV limit has less than 1 mV left at that corner. The current from VIN with the holders enabled is 272.8 uA at tt and 874 uA at ff, 85 C and 5.25 V, against 273 and 968 uA before, and 15.2 and 20.3 uA with them disabled.

Three other remedies were tried on scratch copies with the same testbenches, and none is kept.

1. A series 25 kOhm and 20 pF MIM from each follower's gate to its rail, a zero near 0.3 MHz, raised every margin at the testbench's loads to 60 to 86 degrees at the three corners (fast with 4 mA out of VM1 found no operating point). The 4 mA steps then settled only after 0.8 to 1.3 us, with peaks up to 74 mV at slow and 4.75 V, and ladder_holder_load read -49 mV at slow at the end of its 1.5 us plateaus. At zero load the amplifier holds the source follower's gate 0.15 V above the rail, and 4 mA needs 0.85 V. Through the resistor the amplifier needs about 28 uA, and so about 60 mV of error, to move the gate that far before the capacitor follows.
2. A smaller zero on the source side alone (100 kOhm, 2.5 pF) gave 40.8 and 32.4 degrees at 0.3 and 1 mA (slow, 4.75 V), but 4 mA out of VM1 settled after 777 ns instead of 170 ns.
3. Four diode fingers gave 45.5 and 68.2 degrees at 0.3 and 1 mA but left VM1 47.3 mV below a third of VIN with 4 mA out, and three fingers 37.1 mV (slow, 4.75 V).

The converter's steady run at slow, 5.25 V and 100 mA (signoff sim with no samples, 2026-12-21) now settles. Its output moved 3.2 mV across the window, against 10.9 mV before, and it read 1.7856 V with a rail error of -16.5 mV after 7.4 minutes. Its two stress rows stay missed for the known reasons (PC on a forced edge, 3.41 V, and the comparator's NOR stack, 2.08 V). load_step and loop at slow were not run again.

The source side still has only 12 to 21 degrees at 0.3 mA out of VM1 at tt and slow, and the sink side of the VM2 holder 14.3 degrees with 1 mA into VM2 at tt. A larger step needs a gate conductance that does not fall with the follower's current, which the mirror drive can give only with a standing follower current or with a slow path through the gate's whole swing. The remedies still open are an amplifier bias that falls with the follower's current, so that the loop's crossing falls with the gate pole, and a gate held near its threshold at zero load, so that a zero network has only a small swing to follow.

The two-finger diode did not hold in the rest of the converter, so the holders keep the one-finger diode, and the ringing stays open (holder_ringing in signoff/pending). With it, steady at fast, 4.75 V and 100 mA read a rail error of -50.5 mV against -28.7 mV before, outside the project's 40 mV, because the halved mirror ratio needs twice the amplifier current, and so more error, for the same follower current. steady at slow, 4.75 V and 100 mA no longer settled (the output moved 10.9 mV across the window at 1.2 us), and loop at slow found no crossing between its tones (signoff sim of each, 2026-12-21).

Converter on the extracted bridge
---------------------------------

The converter's configuration now simulates the bridge from its drawing: signoff/tavstack.toml gives the cell its layout, and the merged extraction (make extracted) stands in for Magic's netlist. The power stage's estimated wiring and well loads are dropped in the converter (wiring=0 on its power stage), because the extraction holds them. Block testbenches that use the schematic bridge keep them, now taken from the extraction: every coupling of 0.1 pF or more as drawn, and the rest of each net to ground, which brings every bridge port and the guard and GM stage nets within 10 % of the extracted total (X1 5.7 pF, X2 6.4 pF, LX 4.7 pF, Y1 and Y2 3.3 pF, against 0.2 pF on X1 and X2 before). The estimate for NA's well to the deep n-well (1.2 pF) was wrong, because NA is drawn in the substrate, and is gone.

The first converter run on the drawn bridge (steady, tt, 5.0 V, 100 mA, 2026-12-21) started without nodesets on the bridge's nets and without any wait in ngspice's transient operating point, settled at its first check at 0.4 us, and took 1.4 minutes. It read 72.8 % and 1.786 V, with a rail error of -22.7 mV and LX at -0.28 V when GB rose. The earlier trial that cost 52 % more and read 67.1 % had the estimated loads on top of the extracted ones and the schematic's 5 um fingers beside the drawing's 10 um ones.

Schematic fingers as drawn
--------------------------

Under the sign-off's ngspice settings the kit picks a model bin by finger width. tools/finger_bins.py reads the on-resistance of every device of 20 um or more at |VDS| = 50 mV and |VGS| = VIN/3, in its own finger and in fingers of 1 to 10 um, at tt, slow and fast (2026-12-21). At fast the 5 um bin of pfet_01v8_hvt reads 1.93 times the best finger (1.173 against 0.608 Ohm for PA's 7.25 mm), and the 5 um bin of nfet_01v8 reads 1.15 times that of 4 um fingers. tt and slow show no step above 2 %. The bridge schematic now writes PA, PB, PC, NA, NB, NC and the GM pull-up in the drawing's 10 um fingers. The bridge's blocking devices, output stages and guard are drawn in 5 um fingers and stay so, 15 % high at fast. In the holders, the 1 mm footer sits in that bin too, and the source follower's 0.5 um fingers read 1.26 to 1.35 times the best finger at every corner.

Power-down operating point at every corner
------------------------------------------

wakeup at tt with 5.0 V and at slow with 4.75 V had no DC starting point. A deck that stops after the operating point reproduces both in 9 to 15 s. The missing guesses were the latch nodes of the gate drive's two level shifters, which hold their state only through their DC branches. With the same nodesets as the holder enables' shifters (input low), Newton iteration converges at both points without gmin or source stepping (scratch operating points, 2026-12-21). Without them, gmin stepping at slow settled in a second DC state with VM1 at 3.1 V and the middle and top domains at 0.8 V each, in which the collapsed middle domain makes the VM1 holder's enable read high and the enabled holder keeps the domain collapsed. A 2 ms transient operating point of the same deck settles near the intended state (VM1 1.595 V, VM2 3.091 V), which the nodesets now reach directly. Two other remedies were tried first. Nodesets on the ramp's bottom node alone mended tt but not slow. A 1 TOhm shunt from every node (rshunt) made Newton iteration or gmin stepping converge at both points, but at slow it reached the second state, and the wake-up then started with VM1 at 2.5 V and did not settle within 3.4 us. Once the holders were resized (a later entry), Newton iteration failed again at tt with 5.25 V in powerdown and wakeup, and nodesets on the sequencer's output inverters, with every enable low, brought it back at tt, slow and fast with 4.75 and 5.25 V (scratch operating points, 2026-12-21). The nodesets are now in one include, benches/powered_down.sp, for powerdown, wakeup and idle.

The idle testbench grounded REF to hold the duty at zero. With REF at 0 V no nodeset set was found that brings Newton iteration to the power-down state, and gmin stepping reached one with VM1 at 3.5 V. With the faster network of the next entries, the amplifier's output also rose to the ramp floor once released, and the bridge switched 11 times in the last 0.5 us (idle at tt in a whole sign-off run, 2026-12-21). REF now stays at 0.9 V, and the sense pin is held at 2.0 V, above regulation, so the amplifier holds the duty at zero whatever its offset while the controller runs at its own operating point, ramp current included. The idle testbench starts from the DC solution and refuses ngspice's transient fallback like the others. It reads 0.720 mA at tt (signoff sim, 2026-12-21), against 0.92 mA from the transient operating point and grounded REF of the earlier runs. wakeup reads 2.16 us with no overshoot at tt and 5.0 V and 2.49 us with no overshoot at slow and 4.75 V (signoff sim of each, 2026-12-21).

Where the power goes at 100 mA
------------------------------

The losses below come from one steady run at tt, 5.0 V and 100 mA on the extracted bridge, from the regulated state, with the channel current of every MOSFET saved (2026-12-21, 0.6 us, the last 20 cycles). Each device's loss is the average of |VDS ID| over the window, and the window is split into the rising edge (1 ns before to 0.5 ns after LX crosses VIN/2), the falling edge (0.5 ns either side) and the rest. The run reads 243.1 mW in and 174.4 mW out (71.8 %). The MOSFETs account for 65.6 mW of the 68.6 mW lost, and the inductor, the capacitors' series resistance, the supply resistance and the resistors for the rest.

=====================================  =======  ==========================================
part                                   mW       note
=====================================  =======  ==========================================
P stack, rising edge                   18.9     PC 10.2, PB 5.1, PA 3.5; the forced edge
VM1 holder                             11.4     net domain current at a domain's drop
P and N stacks, conduction             11.2     P 6.8, N 4.4
bridge output stages and guard         9.1      GB 3.5, GT 2.5, GM 2.5, guard 0.6
VM2 holder                             4.9
P and N stacks, falling edge           4.6
blocking devices                       2.7      PN1 1.9
drivers ahead of the bridge            1.6
controller                             1.0
sequencer, gate drive logic, clock     0.1
=====================================  =======  ==========================================

The rising edge, the holders and conduction are of similar size. The edge windows also hold about 15 % of each cycle's conduction, so the edge figures are high by about 1 mW.

Block testbenches without the sign-off's settings
-------------------------------------------------

The block testbenches ran by hand and in the crossed corners without `ng_nomodcheck` and `ngbehavior=hsa`. The PWM comparator's testbench then stopped at ff on the BSIM4 check of nfet_01v8_lvt at w=4 l=0.15 nf=2, and so did the controller's wake-up testbench, which holds the comparator, and the kit chose its model bins by total width instead of finger width. The settings now sit in benches/blocks/.spiceinit, and tools/crossed_corners.py copies it beside each copied deck and fails a run whose log does not show the compatibility mode. The comparator now gives figures at every ff crossing (0.60 to 0.91 ns), and the controller's wake-up passes at ff, 85 C, 4.75 V and at ff, -40 C, 5.25 V (make crossed, 2026-12-21).

The block testbenches also read their terminal-pair stress with the measurement package (python3 -m tavmeas.blocks) from the raw file they write, in place of about 1,100 hand-written lines of one `let` a pair. Each changed testbench printed the same figures both ways at tt (level_shift_chain, gate_drive_timing, gate_drive_power_stage, gate_drive_edges, power_stage_open and input_buffer_clock, 2026-12-21), and `make crossed` gave the same statuses and figures in all 72 runs.

Level shifter latch at sf
-------------------------

At the skew corner sf (27 C, 5.0 V) the DC branch of a level shifter could not pull the high latch node below the latch's trip point, because the fast latch PMOS held it at 2.32 V, so the operating point settled with the middle output high and the input low. The first input edge then kicked the low node 0.9 V below VM1 (2.60 V drain-source on xlpa), and the contested node stayed 2.30 V from the branch node. The latch PMOS are now 2 um long, and the branch wins from the operating point: 1.96 V peak and 1.67 V steady at sf, with every crossing passing (level_shift_chain, 2026-12-21). The top output's fall slows from 186 to 281 ps at tt. The same failure remains at sf, -40 C, 5.25 V (2.61 V peak, 2.33 V steady), where the cascode PMOS of the DC branch has too little gate drive. Wider branch devices (2.66 V) and both changes together (2.70 V) did not mend it, and it stands in signoff/pending.

Loop crossing low on the damped filter
--------------------------------------

The power stage acts as a source resistance between the duty and LX's cycle average. It reads 3.4 to 5.0 Ohm at tt, 4.1 to 5.5 Ohm at fast and 5.8 to 7.0 Ohm at slow with 50 mA (scratch copies of the loop testbench with 16 mV tones, 2026-12-21), about 1.4 Ohm of stack conduction and the rest from edge timing that moves with the inductor current. That damps the LC to a Q of 0.3 to 0.6, where the plan counted on 1.8, so the filter acts as two real poles near 5 MHz. With the network's zeros at 2.5 MHz the loop was almost flat from 1.5 to 10 MHz and crossed at 1.1 to 2 MHz in the converter. On the AC testbench with the stage's resistance in series, a network with 7.5 dB more mid-band gain (C2 2.3 pF) crossed anywhere from 2.3 MHz at fast to 13.4 MHz at slow, because a flat response puts the crossing wherever the gain happens to cross. Both zeros now sit on the filter's pole at 5 MHz (C2 0.7 pF, R2 45.5 kOhm, C3 0.28 pF, R3 14.3 kOhm, C1 58 fF, poles kept at 40 and 60 MHz), so the loop falls at about 20 dB a decade through its crossover. The AC testbench (benches/blocks/error_amp_loop_ac.sp) now takes the modulator's gain from the corner's ramp slope and puts the measured source resistance in series with the LC. At tt it reads 8.30 MHz and 65.2 degrees with 3.4 Ohm and 5.84 MHz and 77.2 degrees with 5.0 Ohm, and at every crossing of make crossed at least 49.5 degrees (ff with high resistance and capacitance, 12.9 MHz). The lighter load of the 45.5 kOhm R2 also lifts the amplifier's gain-bandwidth into the network from about 67 MHz to 204 to 275 MHz.

On the switching converter the loop testbench reads 7.33 MHz and 71.3 degrees at tt, 5.53 MHz and 68.8 degrees at fast and 3.92 MHz and 71.6 degrees at slow with 50 mA, and 7.17 MHz and 73.9 degrees at tt with 100 mA (signoff sim of each, 2026-12-21). load_step reads 61 mV and 0.08 us at tt and 80 mV and 0.18 us at slow with 4.75 V, against 99 mV and 0.38 us and 152 mV and 0.70 us before. At slow the stage's 5.8 to 7.0 Ohm leaves the crossing below 5 MHz. A C2 of 0.6 pF would add about 1.3 dB there but left 39.2 degrees at ff with high resistance and capacitance on the AC testbench, and 0.56 pF 35.0 degrees, so the network stays as it is and the slow crossing stands in signoff/pending.

Switching ripple in the loop fit
--------------------------------

The loop measurement fitted the tones together with an offset and a straight line to the raw waves. A 100 MHz ripple is orthogonal to every tone over whole periods but not to the line, and the line passes it on to the tones, the lowest most. 20 mV of ripple moved a known loop by 0.6 dB, and on the converter at slow a raw fit of LX with no tones read 373 mV at 2 MHz, against 3 mV from cycle averages. Each wave is now averaged over one clock period before the fit. The output and the injection pass the same average, so their ratio is unchanged. The sense-to-amplifier stage that read more gain and less lag at 1 to 2 MHz than the AC testbench was fitted the same raw way from the amplifier's output, which also carries switching ripple. At slow a raw fit of that stage read 0.85 dB and -35 degrees at 2 MHz, against 0.04 dB and -24 degrees from cycle averages, so the ripple is the likely cause, though the earlier 1 MHz runs were not kept to show it. The tones now run from 2 to 12 MHz in steps of 2 MHz over a 0.5 us window, which halves the run.

Loop tones under the rails' ringing at slow
-------------------------------------------

With 8 mV tones the output's response at slow was 4 to 10 mV, and a run of the same deck without tones carried 0.5 to 1.7 mV at the tone frequencies from the rails' ringing (VM2 7 to 8 mV at 4 and 6 MHz). The margin then read 57.4 degrees at 3.46 MHz. The tones are now 16 mV. At slow they read 71.6 degrees at 3.92 MHz, and they moved tt and fast by less than 0.3 MHz and 2.5 degrees (loop, 2026-12-21).

Rail holders with margin over their whole current range
-------------------------------------------------------

The follower's gate pole is the diode's transconductance over the follower's gate capacitance, so it falls with the follower's current, while the loop's crossing is set by the amplifier's transconductance times the mirror ratio and does not fall. Both the ratio and the gate capacitance grow with the follower's width, so the gate pole rises with the square of a width reduction. The source follower is now 140 um with a 0.25 um long diode, and the sink follower 270 um, with the amplifier currents raised to make up the loop gain (source tail 160 uA, fold sinks 170 uA, fold cascodes 16 um, sink tail 120 uA, sink output mirror 16/1). At tt the mirror ratio is about 336 on the source side and 322 on the sink side. holder_loop_ac now steps each rail's load from 7 mA out to 7 mA in, switched in once its own domain and the one above are up, because at tt with 4 and 7 mA out of VM1 the transient operating point otherwise settled with the middle domain's amplifiers starved. The lowest margin over every load is 48.9 degrees at tt (1 mA into VM2), 66.2 degrees at slow and 4.75 V, 58.8 degrees at slow and 5.25 V and 54.5 degrees at fast, and the lowest on a source side 61.4 degrees, against 2.6 degrees at tt before (holder_loop_ac, 2026-12-21). holder_step shows no growing ringing at any of the four points, and every step is back within 2 mV within 301 ns except VM1 from 1 to 0.3 mA out at slow and 5.25 V (650 ns), a smooth rise across the dead band. In the converter at slow, 4.75 V and 100 mA the rails moved 0.2 mV across the steady window, against a ringing of about 10 mV with a period near 0.1 us before, and the loop testbench at slow no longer loses its figure to VM2 (1.0 mV across the window).

Two faults were met on the way. A weak-inversion sink pair (80/0.5) left itself 0.08 V between drain and source at ss, -40 C and 7 mA, because its gates sit at the top of the domain, so the long pair is kept, and the 8/2 output mirror left gp only 0.35 V above the domain's bottom at 7 mA, so it is now 16/1. With 130 uA folds the fold nodes sat 0.14 to 0.19 V above the rail at ff, 85 C and 4.75 V, and the wider fold cascodes moved VM1's error with 7 mA out of it from 46.9 to 40.8 mV.

The price is in the sink side's error and in current. ladder_holder_load now steps 7 mA into and out of each rail. Every case with current out of a rail stays within 40 mV, but 7 mA into a rail leaves -40.8 and -49.7 mV at tt, -58.5 and -64.9 mV at slow and 4.75 V, -45.4 and -53.9 mV at slow and 5.25 V and -40.1 mV at fast (into VM2 and into VM1), against -32.6 to -51.3 mV before. The holders draw 591 uA from VIN at tt and 982 uA at fast with no load, against 274 and 752 uA before. Three other sink sides were tried (a weak-inversion pair at 120 uA with a 400 um follower, 13.7 degrees at tt; the same with larger loads and mirror and a two-finger diode at 180 uA, 22.5 degrees at tt; the same with 320/1 loads and a 220 um follower, 45.2 degrees at tt but 37.2 degrees at fast and -52.7 mV at slow), and none is kept. At fast the followers still conduct against each other, because at zero load VM2 sits 16.6 mV below the sink's tap but the sink amplifier's output stops 0.28 V below the rail, so the sink follower passes 250 uA. A 32/2 output mirror (998 uA) and 160/2 loads (826 uA, but 18.1 and 22.2 degrees) did not mend it, and cascoded mirrors were not tried, because gp needs its swing down to 0.35 V above the domain's bottom at slow.

Sign-off cost, third pass
-------------------------

With the estimated loads no longer counted twice and the operating points starting where they should, the first steady run on the extracted bridge (tt, 5.0 V, 100 mA) took 1.4 minutes with the faster ngspice build below and sat in no transient operating point. The regulated-state testbenches start from their written state and need no transient operating point, and powerdown, wakeup and idle reach theirs by Newton iteration in seconds. The merged extraction keeps all 321 of its capacitors; the 220 under 10 fF hold 2.2 % of its capacitance and were left in, because no run showed a cost from them. The faster loop lets the settled testbenches open their windows at their first or second check (steady at 0.4 to 0.6 us, load_step's step at 0.25 to 0.41 us), the loop's tones take 0.6 us, and the load step is now held 0.5 us instead of 1 us (settling reads 0.05 to 0.21 us).

The machine's `ngspice` command runs a faster build of ngspice 45 when FARM_NGSPICE=1 is set, and CI runs the stock build. The two gave the same figures to the last printed digit in the four runs compared (two of steady, one each of load_step and wakeup, 2026-12-21), and the whole converter sign-off gave the same values.csv with both, but the stock build takes 5 to 6 times as long per run. The converter's sign-off took 72.7 minutes of user time with the faster build (commit 1330329) and 349.6 minutes of user and 4.3 of system time with the stock build in a clean-clone `.ci/run` (commit 6b1b9d0), 52.2 minutes on eight cores, with the bridge's 6.3 minutes on top: about 360 minutes against the 300 allowed. The wake-up's six runs took 122 minutes and the 28 steady runs 89. The next clean-clone run (commit a4d7ede, the same circuits, 2026-12-22) took 225.0 minutes of user and 3.0 of system time for the converter and 5.1 for the bridge, about 233 in all, with the same figures, so the cost moves by half between runs on this machine.

Three more ways to cut it were tried on the steady run at tt, 5.0 V and 100 mA (2026-12-21). Looser absolute tolerances (abstol 1e-10, vntol 1e-5) saved nothing and moved the stress peak from 3.02 to 2.97 V; with chgtol 1e-13 as well the run was 20 % shorter, but the ripple read 41.7 mV against 26.8 mV and the stress peak 3.22 V. KLU, which the settled testbenches use, made Newton iteration fail on the power-down state at fast, so the wake-up cannot use it. A regulated start with 4 Ohm of source resistance in place of 1.3 Ohm moved the amplifier's starting level 60 mV high instead of 7 mV low, and the window still opened at 0.4 us, because the output still crept by 10 to 15 mV over the first 0.25 us either way. The load step's shorter hold is kept.

Drawn loads on the open-loop edge testbench
-------------------------------------------

With the power stage's estimates taken from the extraction, gate_drive_edges (5.25 V, step from 148 to 250 mA, run again at tt, ss and ff on 2026-12-21) lets GB rise with LX at 3.04 and 3.85 V at tt, 1.66 and 2.59 V at ss and 2.70 and 3.72 V at ff in the two cycles of the step, against at most 1.28 V with the earlier estimates, and the falling edges reach 2.50 to 2.57 V on NP2's gate-source and 2.27 to 2.75 V on PB's drain-source. The guard divides LX by its 98 fF and 151 fF MIM capacitors, but in the extraction its sense node also carries 0.16 pF to ground, 0.07 pF to the guard's own inverter output and 0.04 pF to GMCN, and the estimates put all of the wiring to ground, so the divider no longer sits near a third of LX and the guard lets GB go at a higher LX. A separate run that proves this split has not been made. In the converter on the extracted bridge LX reads -0.26 to 0.57 V at GB's rise in the loop runs and -0.255 V at worst through the load step at slow, because the converter's current steps are gentler than this testbench's, but the guard's margin is gone on the drawing. Resizing the divider for its wiring, or shielding the sense node, goes with the gate drive's rework for the forced edges, and the rows stand in signoff/pending (gb_guard_latency, gm_tracking).

Bottom domain latched low after a supply ramp
---------------------------------------------

With drv_en low, bot_on rose only once e was pulled down through xes, whose gate is the release delay's control node hold. After a supply ramp from 0 V hold came up at ground, and the bleed that charges it passes only leakage while VM1 is below a threshold. bot_on then stayed low, GB stayed at ground, and PN1 fed Y1, the N stack and the load from VM1. VM1 settled at 0.45 to 0.60 V, below the power-on reset's release, and the upper domains shared the rest of the supply with 2.21 to 2.48 V across 1.8 V devices and 40 uA from VIN at fast (power_up on the circuits of commit 3e83a89, ramps of 2 us to 1 ms at tt with 5.0 V and at tt, ss and ff with 5.25 V and 85 C, signoff sim of 2026-12-22). Every converter testbench had started from an operating point in which hold already sat at VM1.

While drv_en is low, dead_time now pulls e down through a device of its own and presets hold to VM1. The N stack is held on from the first moments of a ramp whatever level hold has, and the release starts from the same delay after any power-up. The same ramps then leave VM1 at 1.57 to 1.75 V with at most 1.89 V across any device and 28.8 uA from VIN at fast (power_up in the clean-clone .ci/run of 518d098). The preset also matters with EN high through a ramp, where the drivers are released 0.6 us after the bias while VM1 is still near 1 V and the bleed alone would leave hold near ground, so that the first cycles ran with GB low. benches/blocks/gate_drive_held_off.sp starts the gate drive with hold at ground and GB low, and GB now reaches VM1 within 0.81 ns at tt, 0.92 ns at ss and 0.70 ns at ff (5.25 V, 27 C, 2026-12-22), against 116 ns through the bleed at tt before.
