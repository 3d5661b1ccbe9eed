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
