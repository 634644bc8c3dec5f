Design failures
===============

Each entry gives what was seen in simulation, its cause and the fix that is now in the cells. The runs are schematic runs at the typical corner unless a corner is named.

DAC steering switches cut off
-----------------------------

The first DAC steered its units with NMOS switches. The drains of the first stage sit one PMOS VSG below vdd (about 1.2 V at typical), and with its source there an NMOS with its gate at vdd is cut off by its body effect, so the DAC added no current. The switches are now pfet_01v8_lvt, which are fully on with their gate at ground.

Core loop oscillation near 1 MHz
--------------------------------

With a Middlebrook probe at pg the loop showed a phase of -190 degrees at its 1 MHz crossover, and the power-up transient oscillated with pg between 0.58 and 0.84 V. Raising the Miller capacitor or lowering the pg capacitor did not help. The second-stage sink was mirrored from a bank device on pg, so a rise of pg lowered the sink current and pushed amp_out further up. That is a negative conductance on amp_out of about three times the bank device's gm, and above 100 kHz, where the Miller capacitor rolls off the main loop, it wins. The sink is now biased from vdd through a 650 kOhm resistor, and the loop bench gives 69 to 73 degrees over the three corners.

Relaxation between start-up kick and amplifier
----------------------------------------------

After the hold-mode changes the core oscillated at typical and at slow_cold with pg between 0.58 and 0.97 V and the start-up kick firing every 2.5 us. The tail of the input pair was mirrored only from pg, so at low bank current the first stage carried a few hundred nanoamperes, could not follow the kick, and the Miller capacitor, dragged down by the kick, pushed pg back up. A 0.5 uA tail floor from the sink reference keeps the pair working at any pg. Without the kick the zero-current state is stable (pg at 1.19 V), so the kick stays essential.

Hold switch as a resistor at high pg
------------------------------------

The hold switch and the Miller switch were single NMOS devices. With pg near 0.9 to 1.0 V, as at fast_hot and during start-up, an NMOS with its gate at vdd is nearly off, and amp_out was 90 mV above pg. Both switches are now transmission gates with a pfet_01v8_lvt beside the NMOS.

DAC step five times too large
-----------------------------

The first power-up at typical moved the code by 2 for a 3.9 mV offset, a step of about 2.5 mV against the 0.5 mV needed for a span of 16 mV each way. The trim reference's output mirror ratio was 1 in 11.5. It is now 1 in 48, and the step is about 0.4 mV at typical.

Hold-mode preamplifier too slow
-------------------------------

In hold the first stage drives drain_b only with the DAC's difference current, a few tens of nanoamperes, into about 0.4 pF and a high output resistance. Each trial therefore took several microseconds to cross, the comparator read stale signs, and the search ended at code 62 where the null was near code 38, with VREF at 1.32 V. A first fix sampled drain_b's closed-loop level on a 0.16 pF capacitor and tied drain_b to it through 1 MOhm in hold. It failed because the first stage's current discharged the sample through the resistor within the search. drain_b is now tied in hold through 1 MOhm to a diode-connected pfet_01v8_lvt at the current density of the second stage, whose VSG sets drain_b in the closed loop. The preamplifier settles in about 0.4 us with a gain near 30.

DAC gate line settling
----------------------

The DAC reference diode carried 27 nA into about 6 pF of unit gates, so the gate line was still moving by 0.4 V when the search began 30 us after power-up and each trial saw a drifting DAC. An NMOS follower with 0.5 uA now drives the gate line, with 1 pF on the reference node to keep that local loop stable, and the line settles within 20 us.

Release of hold restarted the controller
----------------------------------------

With the slow preamplifier, amp_out sat at a rail when hold was released, pg stepped by 30 mV and VREF overshot to 1.36 V. The supply detector is referred to VREF, so supply_ok fell and the controller calibrated again. With the preamplifier fixed the release step is small and the power-up calibrates once.
