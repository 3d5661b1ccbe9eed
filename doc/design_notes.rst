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

Power-on reset released before the logic could run
---------------------------------------------------

The first power-on reset compared VM1 with an lvt PMOS diode pulled down by a long NMOS whose gate was VM1. While VM1 was below the NMOS threshold the pull-down was off, the diode pulled the sense node up with VM1, and the reset was released at 0.66 V at tt, 0.44 V at ff and 85 C and 0.80 V at ss and -40 C in a 10 us ramp (scratch runs of the reset cell alone, 2026-12-21). The pull-down is now a 2 MOhm res_high_po resistor, which holds the sense node at ground from 0 V on. A long NMOS was also not usable as the pull-down, because the kit's continuous models have no valid bin at 0.42 um by 100 um, and at ss and -40 C a 0.42 um device of 19 um length stops the run with a negative Pclm. With a 0.42/2 um diode and a plain first inverter the release came at 1.54 V at ss and -40 C, too close to the lowest VM1 of 1.58 V. A 1/1 um lvt diode gives a release at 1.03 V at tt and 27 C, 1.37 V at ss and -40 C and 0.69 V at ff and 85 C, with 0.57 uA, 0.41 uA and 0.80 uA from VM1 once it is up (power_on_reset_ramp at tt, and the same testbench at the two corners in scratch runs, 2026-12-21).

Second operating point after the reset pulse
--------------------------------------------

With the reset in the converter, wakeup did not start its transient. ngspice repeats an operating point that contains cosimulated logic whenever a pin of the logic changed during it, and the reset pulses once while the transient operating point ramps VM1 from 0 V. The second transient operating point then either stopped with "timestep too small" or made no progress in 5 minutes (scratch runs of the first 2 ns of wakeup at tt, 2026-12-21). The testbenches that start from the transient operating point (wakeup, powerdown, idle) now set `noopalter`, so the operating point is solved once and the logic takes the state that it reaches. The reset pin is active high, so that it reads low at a settled operating point like the other inputs, and the testbench-side wrapper reads a pin as low until the cosimulation's first input event, so that no output of the logic starts unknown.
