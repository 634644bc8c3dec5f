Design failures
===============

Each entry gives a failure that was seen in simulation, its cause and its fix. Where a later change replaced the fix, the entry says what the cells hold now, so you can read each entry against the netlists. The runs are schematic runs at the typical corner unless a corner is named. If you change a block, read its entries first, since most of these failures come back when the reason for a size is lost.

DAC steering switches cut off
-----------------------------

The first DAC steered its units with NMOS switches. The drains of the first stage sit one PMOS VSG below vdd (about 1.2 V at typical), and with its source there an NMOS with its gate at vdd is cut off by its body effect, so the DAC added no current. The steering switches are pfet_01v8_lvt devices, which are fully on with their gate at ground.

Core loop oscillation near 1 MHz
--------------------------------

With a Middlebrook probe at pg the loop showed a phase of -190 degrees at its 1 MHz crossover, and the power-up transient oscillated with pg between 0.58 and 0.84 V. Raising the Miller capacitor or lowering the pg capacitor did not help. The second-stage sink was mirrored from a bank device on pg, so a rise of pg lowered the sink current and pushed amp_out further up. That is a negative conductance on amp_out of about three times the bank device's gm, and above 100 kHz, where the Miller capacitor rolls off the main loop, it wins. The first fix biased the sink from vdd through a 650 kOhm resistor, which gave 69 to 73 degrees over the three corners but moved the amplifier's offset with vdd (see "Amplifier offset following supply and temperature"). The sinks now mirror the bank's PTAT line through a 1.4 us low-pass, so they follow the tail at DC and not pg near the crossover. If you bias any sink in the second stage from pg again, you bring this oscillation back.

Relaxation between start-up kick and amplifier
----------------------------------------------

After the hold-mode changes the core oscillated at typical and at slow_cold with pg between 0.58 and 0.97 V and the start-up kick firing every 2.5 us. The tail of the input pair was mirrored only from pg, so at low bank current the first stage carried a few hundred nanoamperes, could not follow the kick, and the Miller capacitor, dragged down by the kick, pushed pg back up. The fix was a 0.5 uA tail floor from the sink reference, which keeps the pair working at any pg. The floor is now a 0.25 uA VGS/R source of its own into the tail mirror's reference (see "Trim correction growing with temperature"). Note that the floor alone lifts the core out of the zero-current state at typical and fast_hot (in about 45 us at typical), and the amplifier leaves the full-current state on its own, so VREF reaching its window proves nothing about the start-up circuit. Only at slow_cold is the zero-current state stable without the kick. The startup bench therefore runs a second macro with the pg drivers shifted off, and its rows require the drivers to leave each state sooner.

Hold switch as a resistor at high pg
------------------------------------

The hold switch and the Miller switch were single NMOS devices. With pg near 0.9 to 1.0 V, as at fast_hot and during start-up, an NMOS with its gate at vdd is nearly off, and amp_out was 90 mV above pg. Both switches became transmission gates with a pfet_01v8_lvt beside the NMOS. Their PMOS halves are now standard-threshold devices, because the low-threshold ones leaked at fast_hot (see "Hold leaking into pg at fast_hot").

DAC step five times too large
-----------------------------

The first power-up at typical moved the code by 2 for a 3.9 mV offset, a step of about 2.5 mV against the 0.5 mV needed for a span of 16 mV each way. The trim reference's output mirror ratio was 1 in 11.5. It was cut to 1 in 48, which gave about 0.4 mV a step at typical, and later widened to 1 in 24 when the span fell short (see "Trim span short of 16 mV").

Hold-mode preamplifier too slow
-------------------------------

In hold the first stage drives drain_b only with the DAC's difference current, a few tens of nanoamperes, into about 0.4 pF and a high output resistance. Each trial therefore took several microseconds to cross, the comparator read stale signs, and the search ended at code 62 where the null was near code 38, with VREF at 1.32 V. A first fix sampled drain_b's closed-loop level on a 0.16 pF capacitor and tied drain_b to it through 1 MOhm in hold. It failed because the first stage's current discharged the sample through the resistor within the search. drain_b is now tied in hold through 1 MOhm to a diode-connected pfet_01v8_lvt at the current density of the second stage, whose VSG sets drain_b in the closed loop. The preamplifier settles in about 0.4 us with a gain near 30. If you change that replica's size or current, you move the level that each trial is compared at.

DAC gate line settling
----------------------

The DAC reference diode carried 27 nA into about 6 pF of unit gates, so the gate line was still moving by 0.4 V when the search began 30 us after power-up and each trial saw a drifting DAC. An NMOS follower with 0.5 uA now drives the gate line, with 1 pF on the reference node to keep that local loop stable, and the line settles within 20 us.

Release of hold restarted the controller
----------------------------------------

With the slow preamplifier, amp_out sat at a rail when hold was released, pg stepped by 30 mV and VREF overshot to 1.36 V. The supply detector of that revision was referred to VREF, so supply_ok fell and the controller calibrated again. With the preamplifier fixed the release step is small and the power-up calibrates once.

Temperature sweep on the wrong operating point
----------------------------------------------

The first vref bench held the calibrated code and ran the temperature sweep in the same ngspice run as the calibration transient. The held operating point at 27 C matched the calibration, but the sweep's first point found another solution of the loop with core_ok low and VREF near 1.06 V, and the sweep stayed on it. A fresh run of the same netlist with the code on sources finds the calibrated point at every temperature. The bench now runs the calibration and the sweep as two runs of one netlist with the same mismatch, and fails if VREF at 27 C in the sweep differs from the end of the calibration by more than 1 mV. If you add a DC analysis after a transient in any bench, check its operating point the same way.

Trim span short of 16 mV
------------------------

The trim bench gave 11.7 mV from mid code to the nearer end at typical and 9.7 mV at slow_cold. Each DAC unit carried 4.9 nA against a pair gm of 26 uS, so a step was 0.375 mV. The output device of the trim reference in the bias block is now 0.84 um wide instead of 0.42 um, and the span is 19 mV or more at every corner.

Trim reference out of its headroom
----------------------------------

The trim reference in the bias block stacks a PMOS diode, the follower and the VGS/R resistor. With standard-threshold devices that chain needs more than 1.8 V, so zd sat at the rail, the follower acted as a switch and the reference current was set by vdd across the PMOS diode and the resistor. The DAC unit current then moved by tens of percent per volt, which the calibrated code turns into a supply-dependent offset. The follower and the PMOS mirror of the reference are low-threshold devices, and the reference regulates.

Amplifier offset following supply and temperature
-------------------------------------------------

DC PSRR was 36.9 dB at typical, and the box tempco 79 ppm/C with most of the curvature above 50 C. Both came from x minus y, the amplifier's own offset, which moved by 1.06 mV/V with vdd and by 2.3 mV from -40 to 125 C. The second-stage sink was set by a resistor from vdd while the tail followed pg, and the first-stage load ran at six times the current density of the second stage, so the second stage's VSG did not track the load's and drain_b moved against drain_a. The load devices now run at the second stage's current density, and a copy of R2 under branches a and b puts their bank devices at the VSD of branch c. A first fix gave the amplifier its own VGS/R reference for the tail and every sink, with 6 um long sinks, and the psrr bench gave 85 dB at typical, 64 dB at slow_cold and 75 dB at fast_hot at mid code (schematic, that revision). That reference made the trim step grow with temperature and the sink line settle slowly, as the next entries describe, so the tail and sinks now follow the bank's PTAT line. The psrr bench gave 60.7 dB at typical and 55.3 dB at slow_cold, the worst corner, in the CI run of revision c303440 (schematic).

Trim reference ringing
----------------------

Once the trim reference regulated, its follower loop oscillated with zd swinging by 1.6 V, and every whole-circuit transient took ten times as long (176 s of CPU for one offset run against 18 s before). zd and zg had similar small capacitances, so neither pole dominated. A 0.5 pF capacitor on zd, and one on zd of the amplifier's current floor, which has the same form, settle both loops, and a 40 us power-up of the macro at mid code takes 3 s of CPU again. The followers bench steps each loop with 20 nA at every corner and holds its overshoot to 10%.

Trim correction growing with temperature
----------------------------------------

With the amplifier's tail on its own VGS/R reference, the pair's gm fell as 1/T, so a code's correction in millivolts grew by about 60% from slow_cold to fast_hot (trim span 19.7 mV at slow_cold, 32.2 mV at fast_hot). A seed with a few millivolts of pair offset, corrected at 27 C, then drifted by up to 1.5 mV at 125 C, and the box tempco over 20 seeds reached 115 ppm/C. The tail is again a mirror of the bank's PTAT iref_amp, which keeps gm and the correction flat (span 21.7 to 22.8 mV over the three corners), and the sinks follow the same line through a low-pass so that their ratio to the tail holds at DC. A 0.25 uA VGS/R floor into the line keeps the pair working while the bank is off.

Calibrated seeds drifting over temperature
------------------------------------------

After the tail went back to the PTAT line, one seed of 20 at typical still had a box tempco of 62.8 ppm/C against the 60 ppm/C of the stretch row. That seed was calibrated 7 codes from mid, and its x - y moved by about 0.75 mV from -40 to 110 C after calibration while the nominal part moved by 0.1 mV. Threshold shifts planted one at a time in the closed loop showed where it came from. A pair offset stayed within 1% from -40 to 125 C, a load offset grew by 12%, and the correction of 7 codes fell by 12% from -40 to 70 C. The DAC unit current fell by 17% over the range while the pair's gm stayed within 8%. The trim reference summed its PTAT and VGS/R currents into a 4/2 device and mirrored the sum through a 0.84/10 device, and between those two geometries the ratio moved by 22% over temperature.

The sum device is now 18 units of the output's own 0.84/10 geometry. Three mixes of the sum were run with it (vref bench, 20 samples at tt, and the offset_powerup bench at 1.62 V and three corners, extracted core, outside CI). One third PTAT gave 45.2 ppm/C on the worst seed (cells of revision 6b71ddc) but 1.04 mV of residual at slow_cold with 16 mV injected (the same cells with the power-up capacitors of 0ba8a6b). That residual was not traced to its cause; with more VGS/R in the sum the step depends more on the loop's current, at which the second search runs, which is one candidate. The same mix with 16 sum units gave 49.1 ppm/C and 0.82 mV (a copy of revision b8caf5a with the power-up capacitors). Equal PTAT and VGS/R parts, which the cell now holds, were chosen on these runs, so the residual row with 16 mV injected was read while choosing. The CI run of 8d7cd86 gives them 52.0 ppm/C on the worst of 20 seeds and 0.51 mV at most with 16 mV injected, with a unit current flat within 1% over temperature. If you give the sum mirror two geometries again, the step follows temperature once more.

Sink line settling too slowly
-----------------------------

The first filtered sink line used 6 um long sinks and a 2 MOhm, 2 pF low-pass. With the gate capacitance of the sinks the line took more than 30 us to settle, start-up from the zero-current state took 32 us at typical, and the power-up settled at 90 us at fast_hot. The sinks are 2 um long again and the low-pass is 1 MOhm with 1 pF, for a corner near 110 kHz. Start-up then took 8 to 24 us and the power-up settled within 57 us at every corner, with 75 to 80 degrees of phase margin (CI run of revision c303440).

Hold leaking into pg at fast_hot
--------------------------------

At fast_hot the power-up never finished. During the search amp_out sits near vdd, and the pfet_01v8_lvt halves of the hold and Miller transmission gates, with their gates at vdd, leaked tens of nanoamperes from it. pg rose by 90 mV during the search, and the open Miller plate charged to 1.3 V, so that the release of hold threw VREF down to 0.77 V, supply_ok fell and the controller started again, every time. Both PMOS halves are now standard-threshold devices, which at pg near 1 V still conduct with their gate at 0.

Trim step wrong at large offsets
--------------------------------

With -16 mV on the b side of the pair at typical, the single search ended at code 52 where the closed-loop null was at code 54.2, and offsets of 13 to 16 mV at other corners were left with 1.3 to 1.6 mV. The search runs in hold at the uncalibrated current, which differs from the calibrated one by Vos/(VT ln 8). The pair's gm and the DAC unit follow that error in different shares, so the step was wrong by a share that grows with the offset. The controller now releases the loop after the first search, lets it settle for 8 cycles on the first code, and runs a second search of the four low bits over code - 8 to code + 7, clamped to 0 to 63, at the current that the loop will keep. With -16 mV at typical the result was code 54 and 0.054 mV (schematic, revision b403523, before the new detector and the extracted core; the CI run of 19a8edf gives 0.0006 to 0.842 mV with +16 and -16 mV at the three corners). If you shorten the settling wait, the second search again runs at the wrong current. The second search still carries a smaller share of the same error. With +16 mV at slow_cold the first search ended at code 4, five codes from the null, the loop settled there with x - y at +3.4 mV, and the second search, at that current, kept code 9 where code 8 was nearer, which left 0.80 mV (revision 7717afd, a copy of the offset power-up bench that writes the trials). Deriving the DAC unit from the tail's line, so that the step no longer depends on the current, would remove the rest; it is not built.

Held comparison half a code low
-------------------------------

With no mismatch the search kept code 30 at typical where the null was at 30.7, which left 0.48 mV. In hold, drain_b is tied through 1 MOhm to the replica level vrep, and vrep sat up to 11.5 mV above drain_b's closed-loop level, depending on the corner. That tie current moved every held null by up to 0.9 of a code, against the intended half step. Part of the error came from replica devices narrower than the stage's, and part from their lower drain voltage (0.5 V against 1.1 V). The replica sink now has the geometry of the second-stage sinks, and the replica PMOS is 13.5 um wide, so vrep is within 3 mV of drain_b at every corner and the residual without mismatch was 0.18 to 0.37 mV over the three corners (offset bench without samples, schematic, revision 6bdc02b). The fast_hot figure is half a step, because that null sat on a decision; the centring unit of the note on the 1 ms ramp below brings the three to 0.003 to 0.14 mV.

Two-cycle trials restarted the controller at fast_hot
-----------------------------------------------------

The trials of the first search were shortened to two cycles to save 6 us. With +16 mV at fast_hot and the supply detector of that revision, which was referred to VREF, supply_ok fell 1 us after the first release of hold and the controller restarted every 29 us without finishing. The trials are three cycles again.

Detector low level read by a moving threshold
---------------------------------------------

At ff, 1.62 V and 125 C (res and cap low) supply_ok never rose. The first detector's pair output sat at 0.652 V, its tail voltage plus a little, and the inverter after it read that as high at this corner. The detector's comparator now has a second stage that swings rail to rail into the inverters, and the part calibrates at that corner with +16 and -16 mV of pair offset.

Detector referred to VREF
-------------------------

The first detector compared a share of vdd with VREF, which carries the uncalibrated offset times the core's gain of about 9.9. With +12 or +16 mV of offset at slow_cold supply_ok never rose, and on a slow ramp at slow_cold the collapsed VREF let supply_ok pass at 1.135 V, so a whole search ran with pg at ground. The threshold now comes from the start-up block's own PNP pair (one unit against eight, with its own resistors), and the rising trip is 1.552 to 1.560 V at the three corners without mismatch (CI run of 19a8edf, extracted core). supply_ok also needs the core current inside its window and pg above its floor. If you move the divider, keep the falling trip above 1.45 V over mismatch, since calibration stops working between 1.35 and 1.40 V.

Hysteresis switch across the wrong resistor
-------------------------------------------

The hysteresis switch of the first detector shorted the top resistor of the divider instead of the hysteresis segment, so the falling trip was near 1.29 V instead of 1.45 V. The hysteresis resistor is now at the vdd end with a w=20 switch, whose on-resistance stays under a twentieth of it at ss and -40 C, and the hysteresis is 42 to 47 mV (CI run of 19a8edf).

Detector comparator collapsed at low supply
-------------------------------------------

A first version of the new comparator with PMOS mirror loads read det_hi high from 1.04 to 1.19 V at slow_cold, because both drains fell to the tail when the stage ran out of headroom. Resistor loads, and a second stage whose output falls when it runs out of headroom, keep det_hi low there.

Injected offset replaced the corner's own threshold shift
---------------------------------------------------------

The kit sets an instance delvto of +20.3 mV at ss and -20.3 mV at ff on nfet_01v8_lvt. A plain ``alter`` of delvto to 0.016 replaced that value, so the shift at slow_cold was -4.3 mV instead of +16 mV. The offset benches now add the shift to the device's own value.

High-current sense inside the loop's own current
------------------------------------------------

At ff and 125 C with +16 mV of offset the loop legitimately runs about 12 uA a branch before calibration. The high-current sense then pushed pg against the amplifier, the two oscillated with a period of about 0.2 us, and calibration never ran. The sense resistor is now 330 kOhm, so the sense trips near four times the nominal current. The push has since been removed, and the sense now sets only core_ok's upper edge.

DC sweeps lose the detector's hysteresis under signoff
------------------------------------------------------

signoff's start-up file sets ngbehavior=hsa, and under it a falling DC sweep of the detector gave the same trip as the rising one (1.561 V, against 1.519 V in a plain ngspice run). The detector and trip benches use slow transient ramps instead.

Start-up kick locked against the amplifier at slow_cold
-------------------------------------------------------

With -16 mV of pair offset at slow_cold the power-up never reached its operating point, and VREF stayed near 0.89 V while the kick fired every 0.3 us. The 1/1 pull-down drew 91 uA and, in the sense's release delay, pulled pg from 0.69 to 0.36 V, past the operating point at 0.42 V, so a core branch carried 6.6 uA where the loop settles at 2.3 uA. The amplifier answered that overshoot with its tail raised to 2.6 uA by the low pg, and the Miller capacitor dragged drain_b from 0.88 to 0.55 V, so the second stage drove pg back to 0.69 V, where the bank is off. Back on its 0.28 uA floor, with only about 14 mV of input beyond the offset, the first stage could not turn the second stage off before the sense tripped again. The pull-down is now 0.42/4 and draws 11 uA, the same case settles after five kicks, and the offset power-up is done at 67.5 us (CI run of 19a8edf). A 0.42/8 device also settles, but its lead over the unaided start-up at typical fell to 13.1 us, and a lower trip of the low-current sense did not help. The weaker kick slows the start from the full-current state at typical and fast_hot (26.2 and 21.4 us in the CI run of 19a8edf), because the amplifier throws the core to near zero current when the clamp lets go. If you strengthen the pull-down, rerun this case first.

Slow ramp at fast_hot landed one code away
------------------------------------------

On the 1 ms supply ramp at fast_hot the part calibrated once, at 1.666 V, but kept code 31 where the 1 us ramp kept code 30, so VREF ended 7.3 mV from the 1 us result (``runs/ramp_1ms.txt`` of revision 94e7ebe). The ramp's rate was not the cause: a 1 us ramp to a flat 1.666 V also gave code 31, and a ramp at about the same rate (2.2 mV/us) from 1.5 V gave code 31 too (copies of the power-up deck with those ramps, run once at fast_hot on revision 2fb39ba and not committed). A copy of the trim bench that prints the held null at codes 28 to 34 showed the cause: with no mismatch the search's decision between codes 30 and 31 fell at -0.051 mV at 1.98 V and -0.01 mV at 1.666 V, 0.07 of a step from the comparison's zero, so a few tens of microvolts from the supply or from the trial's transient picked the code. Both codes left half a step, 0.37 mV. One DAC unit now feeds drain_a at all times, which moves the code grid by half a step. The held nulls of the two codes around each decision are then -0.20 and +0.47 mV at tt, -0.18 and +0.49 mV at slow_cold, and -0.42 and +0.31 mV at fast_hot, so the nominal part is 0.26 of a step or more from a decision, its residual without mismatch is 0.14, 0.12 and 0.003 mV (offset bench without samples), and the 1 ms ramp keeps the 1 us code at all three corners (trim bench and ``make ramp-1ms``, extracted core, revision 7717afd). A part with mismatch whose null falls within a few tens of microvolts of a decision can still take either neighbour, depending on the supply at which it calibrates; VREF then moves by one step, about 7 mV.

Residual read before the loop had settled
-----------------------------------------

The power-up bench with an offset injected read x - y 4 to 5 us after done and had no second window. When hold opens, VREF climbs back from its held level, about 1.20 V, to 1.228 V, and at slow_cold with -16 mV of offset x - y went from 0.18 mV at 5 us to 0.26 mV at 8 us, where it stays (offset_powerup at slow_cold, and a copy of its deck run to 60 us after done, not committed). The case came out when that bench was folded into the offset bench, whose second window failed the run by 0.13 mV. The offset bench then read the residual 9 to 10 us after done and checked it against 14 to 15 us. done now waits 12 cycles after the release of short (see "done before VREF had settled"), so the bench reads the residual 1 to 2 us after done and checks it against 5 to 6 us after done, 13 to 18 us after the release as before. If you shorten that wait, move the windows with it.

Model off by 0.7 mV at -40 C
----------------------------

The first model, in a version of the model bench that was never committed, took the difference of VBE between Q1 and Q2 as PTAT with a quadratic term, and missed the transistors' VREF by 0.71 mV at -40 C at tt (extracted core). In the core's own run that difference over T rose from 180.8 to 181.2 uV/K across the range, so the fit left 79 uV at -40 C, which the core's gain of 9.4 makes 0.7 mV. The law is now PTAT times a first and second order term in temperature, the fit leaves at most 2.4 uV over the three corners (core runs of the model bench, revision 7cf0e89), and the model meets the transistors within 0.43 mV at the three corners (CI run of 8d7cd86).

supply_ok rising before the logic supply
----------------------------------------

At fast_hot supply_ok first rose 0.43 us into the 1 us ramp, with vdd near 0.8 V, and only then fell and rose again after the detector's trip. Probes of the start-up block showed all three inputs of supply_ok's NAND high at once, though a DC sweep of the block keeps det_hi and core_ok low up to the trip. Both detector stages carried a few nanoamperes against their 116 nA tails, so det_out floated and rode at 0.73 of vdd on coupling from the rising gates. In the current sense, hi fell before kick had risen, because kick carried the pull-down driver's gate to ground while hi_n's load rode with vdd, so core_ok, a NOR of the two, went high for a moment. At tt and slow_cold det_out stayed under det_n's threshold, which is why those corners passed. Three 0.1 pF capacitors now set the power-up levels: kick to vdd, and det_out and pg_out to ground. supply_ok then first rises 3.1 to 6.4 us after vdd passes 1.44 V at tt, slow_cold and fast_hot (row powerup_reset_held, CI run of 8d7cd86) and 2.1 to 6.4 us after at the eight crossings (``runs/crossings.md``), and the detector's hysteresis grows by about 5 mV (detector bench outside CI, revision 0ba8a6b's start-up block). If you shrink these capacitors or move kick's to ground, the early rise comes back.

done before VREF had settled
----------------------------

At ss, 1.98 V and -40 C with +16 mV of pair offset, done rose at 64.5 us with VREF 74 mV under its final value, and VREF came within 2 mV only at 70.2 us. done was set on the edge that released short, while the loop was still climbing back from the level that hold had kept, 26 mV low. The power-up row took the later of done and the settling time, so it passed. The controller now waits 12 cycles in the closed loop on the final code before it raises done, and the powerup and offset benches print VREF at done less its final value. In the same case done now rises at 76.5 to 81.5 us with VREF within 0.078 mV of its final value (offset_powerup bench at that crossing, revision 21fa261).

supply_ok above half the supply below 0.65 V
--------------------------------------------

The reset row read supply_ok as it crossed 0.9 V, so it could not see supply_ok while the supply was below that. Read against half the supply at every sample, supply_ok followed the ramp at 0.58 of vdd from the start to 0.63 V at tt (reset_ns of -800 ns), because neither device of its buffer conducts there and coupling to vdd sets the output. A 0.1 pF capacitor on the macro's supply_ok now holds it at ground until the buffer drives, and supply_ok first stands above half the supply 3.1 to 6.4 us after the supply passes 1.44 V at tt, slow_cold and fast_hot (powerup bench, revision d698774).

Temperature points that alternated between neighbours
-----------------------------------------------------

In the CI run of 8d7cd86 the vref sweeps of fast_hot samples 5 and 15 gave VREF that alternated by up to 4.9 mV between neighbouring 15 C points, while x - y moved smoothly. Each point of a DC temperature sweep starts from the last point's solution, and with this loop's gain ngspice accepted solutions that sat millivolts apart. A fresh operating point at each temperature gave a smooth curve for the same samples, and a 20 us transient from it moved VREF by under a microvolt (revision a49c0a9 with the new bench, fast_hot samples 1 to 15). The vref bench now takes an operating point of its own at each temperature and a 20 us transient from it, reads VREF at the end, fails a point whose VREF still moves by more than 20 uV over the second half of that transient, and fails the run where a point lies more than 0.2 mV from a fifth-degree fit through all twelve. A cubic was tried first and failed a real curve, sample 4, whose VREF turns up by 1.5 mV above 110 C with leakage, by 0.25 mV.

High-current edge inside the loop's release
-------------------------------------------

At ff, 1.62 V and 125 C the sense of core_ok's upper edge tripped at 1.77 times the calibrated current, and with +16 mV of offset the peak after the release of hold reached 0.82 of the trip. At a steady 1.57 V at fast_hot the same release tripped it, supply_ok fell and the calibration restarted every 34 us without end. The sense resistor is 220 kOhm instead of 330 kOhm, so the trip sits at 2.6 times the calibrated current there and the release peak at 0.55 of it. The offset_powerup bench now finds the trip's sense level on a second start-up block and prints the margin, 1.81 or more at 1.62 V, and calibrates once at a steady 1.57 V at every corner (offset_powerup bench, revision 4b05f1c).

Amplifier drift at mid code
---------------------------

With the code held at mid code (trim 100000, hold and short low) and the loop closed, x - y moved by 0.104 mV at typical, 0.084 mV at slow_cold and 0.190 mV at fast_hot from -40 to 125 C, and by 0.66 mV at fs, 1.62 V and 125 C with res and cap low (drift bench on the cells of revision a49c0a9, extracted core). After the calibration at 27 C, VREF carries that drift times the core's gain of about 10. Probes of the operating point showed drain_b 27 to 42 mV under drain_a. The two 12 um halves of the second stage ran at 1.4 to 1.55 times the current density of the 6 um diode load, whose current is half the tail less the DAC's 32 units. The gap reaches x - y through the output conductance of the pair and of the load, whose conductance grows by up to five times from -40 to 125 C. It gave about two thirds of the -0.5 mV level of x - y and nearly all of its drift. The rest of the level, -0.17 to -0.23 mV, comes from the half-step cell, which feeds drain_b while the loop is closed, and it drifts by 0.02 to 0.05 mV. The load, the second stage and the hold-mode replica are now built from one 1.5/2 unit, with 3 units a side for the load, 16 for the second stage and 9 for the replica. drain_b then stays within 3 mV of drain_a at the three corners, and the drift is 0.044, 0.060 and 0.062 mV (drift bench, revision 0ec5a06). Since the sinks were cascoded (see "Supply rejection lost to the sinks and the trim reference"), the second stage has 15 units and the replica 8.

At fs, 1.62 V and 125 C the drift is still 0.35 mV (0.076 mV at ff with the same supply and temperature). There the inputs sit at 0.55 V and the tail's drain at 0.107 V, so the tail carries 14% less than xmref while the sinks carry xmref's current, and drain_b falls 7.6 mV under drain_a at 125 C. A tail, reference and sinks of 32/4 low-threshold devices keep 93% of the current there and brought that crossing to 0.16 mV, but they also moved the drift at typical to 0.061 mV with the same unit ratio (an op at each temperature on a copy of the cell, not committed), so they are not built. The tail does not limit PSRR at ff, 1.62 V and 125 C with res and cap low. Its drain moves by 7 mV/V, and tail families from 8/4 standard to 32/4 low-threshold devices moved the figure by less than 1 dB (psrr bench, copies of the cell not committed). The new units raised it from 43.4 dB (revision a49c0a9) to 46.8 dB (revision 0ec5a06).

A fresh op of the whole macro with the new units lands on the zero-current state at typical and -40 C, and on another state with VREF at 1.13 V at -25 C. The drift bench therefore powers the macro up at each temperature with the code held, reads x - y 45 to 50 us and 55 to 60 us into the run, and fails the run where the two readings differ by more than 2 uV or where core_ok or supply_ok falls.

Bias outputs out of compliance at 125 C
---------------------------------------

At ff and fs, 1.62 V and 125 C each bias output pin sits at 0.40 V in the 4/2 PMOS load of the benches, and the output current was 4.9% under its value at a pin voltage of 1 V. The compliance bench, which ramps each pin from 0 to vdd, gave a largest change above 0.35 V of 1.1% at tt, 8.5% at fast_hot and 8.7% at fs, 1.62 V, 125 C (schematic cells of a49c0a9). The 4/4 mirror devices carried the bank's 7.6 uA at an overdrive near 0.34 V, and the n = 1 bias put their drains at VDSsat, so the cascodes' body effect pushed them into triode. The mirror and cascode devices are now 16/2 and the bias device 1/3, which leaves the mirror drains 75 to 130 mV over VDSsat. The largest change is then 0.12% at tt, 0.14% at slow_cold, 0.19% at fast_hot and at most 0.22% at five crossings at 1.62 V (compliance bench, revision bd6ac71, no mismatch samples). Under signoff a DC sweep of the macro costs a whole operating point at every step, so the bench ramps the pins over 1 ms instead. The ramp matched a 5 mV DC sweep within 0.16 nA at tt (cells of a49c0a9).

Supply rejection lost to the copies of R2
-----------------------------------------

DC PSRR was 43.4 dB at ff, 1.62 V and 125 C with res and cap low, against 56 to 62 dB at the three corners (psrr bench, a49c0a9). The 0.35 um copies of R2 under branches a and b measured 95.9 kOhm against R2's 91.3 kOhm at that corner, because a narrow strip follows the poly width of the ff corner and its contact head is a smaller share of it. Branches a and b therefore sat 34 mV above VREF, and at a VSD near 0.35 V their output conductance was 29% higher than that of branch c, which tilted Ic against Ib as vdd moved. The amplifier's tail was checked and was not the cause there (VDS 0.145 V against a VDSsat of 0.115 V). The copies are now built of R2's own unit segments, the three bank drains agree within 1.2 mV at every corner and crossing run, and the psrr bench gives 57.4 dB at that crossing (revision bd6ac71). Each copy now has R2's area of poly, about 2,400 um2, and its capacitance delays the bank current into x and y. The core loop's phase margin fell by about 7 degrees, from 77.4 to 70.7 degrees at tt, and the loop bench gives 69.4 to 72.2 degrees at the three corners and 66.8 degrees at fs, 1.62 V, 125 C, the lowest of five crossings (revision bd6ac71).

What is left is the amplifier's own supply error. x - y moves by -98 uV/V at tt and -167 uV/V at fast_hot, mostly because the second-stage sinks see amp_out follow vdd. The narrow copies had been cancelling part of it, so the psrr bench now gives 60.3 dB at tt (62.1 before), 57.3 dB at slow_cold (56.1), 55.6 dB at fast_hot (59.0) and 46.3 dB at fs, 1.62 V, 125 C (54.2). At that last crossing the largest single share came from the trim reference units of the amplifier, which sat at a VSD of 79 mV, under their VDSsat of 90 mV. The next entry removes both shares.

Curvature correction tilted by the res corners
----------------------------------------------

R1 now takes 40% of its resistance from contact heads, which have no temperature coefficient in the kit's combined models, and this cancels most of VREF's bow. Between the res corners the kit moves the body of res_high_po by +13.85% and -14.77% and the head by only 12.5%, so R2/R1 shifts with the corner and tilts VREF. The vref bench at tt with res and cap high and low (a configuration outside the repository that adds those two corners) gave a tilt, the slope of a straight-line fit against the tt run, of +3.5 ppm/C at res high and -8.9 ppm/C at res low (extracted core of revision 4308e28). The core of revision ed0de43 tilted by -2.2 and +4.0 ppm/C at the same corners (schematic), so the correction's own tilt is +5.7 and -12.9 ppm/C, against a budget of 3 ppm/C, and the box tempco is 5.4 and 8.3 ppm/C there. The tilt grows with the head share, and a share of 0.40 was kept because a share of 0.35 left 4.1 ppm/C at typical against 2.7, each centred on its best R2 (scan of head shares, schematic). The box tempco of the extracted core is 2.8, 3.2 and 4.8 ppm/C at tt, slow_cold and fast_hot (revision 4308e28), because the process corners there tilt the other way.

Copies of R2 left at the old value
----------------------------------

With R2 at 93 kOhm for the correction, the model missed the transistors by 1.08 mV at 125 C at slow_cold (model bench, revision 4308e28), against 0.26 mV with the bias block's copies of R2 (xra, xrb) cut from l = 102 to l = 92.35. Those copies then held 102.6 kOhm, so branches a and b ran about 48 mV more VSD than branch c, which the model does not carry. The copies are now typed out of R2's own segment list by ``cells/r2_copies.py``, and a test fails when they differ from R2, so a change of R2 carries over. With them and the amplifier of that time the model met the transistors within 0.1 mV at the three corners (model bench, revision dc11843), and the short segments of R2 went from 5.78 to 7.03 um to centre the curve again.

Via arrays off the grid
-----------------------

The first draw of the new resistor row had 1168 via2 spacing errors and overlapping cut arrays. Each cut of a centred array was snapped to the 5 nm grid on its own, so a few neighbours landed 0.195 um apart, and a drop and its track each filled the box where they overlap. The array now snaps its first cut and steps by the exact pitch, and overlapping boxes take their cuts from separate regions.

Supply rejection lost to the sinks and the trim reference
---------------------------------------------------------

With the copies of R2 built from R2's own segments, the psrr bench gave 56.9 dB at tt, 54.3 dB at slow_cold and 51.3 dB at fast_hot, and 40.7 dB at fs, 1.62 V and 125 C with res and cap low (revision 3aeb74e). Copies of the cells in which one group of devices at a time had its drain-source voltage held at its operating point for the small signal gave each group's share of VREF's supply gain (not committed). The second-stage sinks gave 1.15 of 1.44 mV/V at tt and 2.2 of 2.65 mV/V at ff, 1.62 V and 125 C with res and cap low, because amp_out follows vdd a bank VSG above pg. At the fs crossing the trim reference units gave 6.2 of 9.2 mV/V. Their VSD is their VSG less the VGS of the gate line follower, and the follower's VGS rises by body effect as its source follows vdd, by about 0.13 V per volt. They sat at 79 mV against a VDSsat of 90 mV, so their current and with it the DAC's current followed vdd. The DAC's common-mode current moves drain_a while the second stage holds drain_b, so it reaches x - y.

Each sink now has a low-threshold cascode whose gate comes from a diode fed by the current floor, and the sink drains sit 0.24 to 0.28 V over vss. The gate line follower is 4 um wide instead of 1 um, and the reference units keep at least 0.16 V of VSD. The cascoded sinks lost the few percent of current that amp_out's VDS had given them, and with 16 units in the second stage drain_b rose 7 to 10 mV above drain_a at tt and fast_hot. The second stage now has 15 units, and drain_b less drain_a is 0.6, -2.5 and 2.3 mV at tt, slow_cold and fast_hot (1.6, -0.1 and 1.4 mV before). The replica's sink has the same cascode and the replica has 8 units, which keep vrep within 2.2 mV of drain_b at the corners and crossings below. The figures below come from revision a1b4baf (extracted core) against 3aeb74e.

.. list-table::
   :header-rows: 1

   * - Corner or crossing
     - PSRR before (dB)
     - PSRR now (dB)
   * - tt
     - 56.9
     - 70.1
   * - slow_cold
     - 54.3
     - 65.6
   * - fast_hot
     - 51.3
     - 68.6
   * - ff, 1.62 V, 125 C, res and cap low
     - 51.6
     - 69.0
   * - fs, 1.62 V, 125 C, res and cap low
     - 40.7
     - 78.7
   * - ss, 1.62 V, 125 C, res and cap high
     - 55.7
     - 76.0
   * - ss, 1.98 V, -40 C, res and cap high
     - 57.2
     - 70.6
   * - ss, 1.62 V, -40 C, res and cap low
     - 53.8
     - 63.4
   * - ff, 1.62 V, 125 C, res and cap high
     - 50.8
     - 65.9
   * - ff, 1.98 V, -40 C, res and cap low
     - 56.6
     - 69.8
   * - sf, 1.62 V, -40 C, res and cap high
     - 53.2
     - 62.7

The drift bench gives 0.039, 0.051 and 0.059 mV at tt, slow_cold and fast_hot (0.044, 0.060 and 0.062 mV before), and 0.258 mV at the fs crossing (0.351 mV). The core loop's phase margin fell by about 2 degrees, to 66.7, 68.9 and 65.6 degrees. The offset bench without samples gives a residual of 0.169, 0.203 and 0.145 mV, and the trim bench a span of at least 20.0 mV each way. Around the search's decision at mid code the held nulls are +0.15 and -0.49 mV at tt, +0.13 and -0.51 mV at slow_cold and +0.24 and -0.46 mV at fast_hot, so the nominal part sits 0.20 of a step or more from a decision, against 0.27 before (a copy of the trim bench that prints the nulls at codes 28 to 35, not committed). Most of what is left comes from the trim reference current that the bias block makes, which moves the DAC's common-mode current with vdd in the same way. Holding that generator's devices gave nearly all of the 0.31 mV/V at tt and 0.42 of 0.52 mV/V at slow_cold.
