Design review
=============

The plan was reviewed before design work by reading and calculation, with concrete cases worked through it at the worst corner. A second reading of the plan added four cases (R1 to R4). Each finding that held is listed below with the fix that the cells and the controller now carry and the test or run that covers it. Findings still open are also on the pending list that CI prints (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - During the 1 us ramp the sense released pg at ground near VDD = 0.72 V, and with the second-stage sink biased from pg the core latched at 50 to 70 uA with VREF near 1.6 V.
     - fatal
     - Two-sided current sense in the startup block (kick below about 1 uA, push above about three times nominal). The second-stage sink is no longer biased from pg (see S1). The push was later removed, since the amplifier leaves the full-current state (see the start-up push review).
     - startup bench from pg at vdd and at 0, every corner (rows startup); powerup bench (powerup_settle)
   * - 2
     - On a 1 ms ramp the search ran near VDD = 1.0 V, where the first stage has no headroom, and kept an arbitrary code.
     - fatal
     - Supply detector in the startup block holds supply_ok low below its rising trip. The first detector, referred to VREF, failed the later cases D1 to D3 and was replaced by one with a threshold of its own (see the detector review below).
     - ``make ramp-1ms``, recorded in ``runs/ramp_1ms.txt`` beside the 1 us result
   * - 3
     - A half-step cell that added half a step returned floor(t - 1/2), a residual of up to 1.04 mV at fast_hot.
     - serious
     - The half-step cell (two DAC units in series) steers into drain_a while hold is high, so each trial is compared at its code minus one half.
     - logic bench with nulls at n + 0.3 and n + 0.7 (logic_bench, logic_cases); offset bench (offset_residual)
   * - 4
     - An NMOS StrongARM could not resolve pg of 0.15 to 0.45 V at slow_cold within one strobe.
     - fatal
     - StrongARM comparator with pfet_01v8_lvt inputs.
     - offset bench at slow_cold (offset_residual)
   * - 5
     - short was released before hold, so the open-loop amplifier railed and releasing hold stepped pg by tens of millivolts, which at slow_cold reset the controller in a loop.
     - serious
     - hold falls one cycle before short, pg carries 5.4 pF, and after done the controller ignores core_ok.
     - logic bench and its planted fault short_released_before_hold; powerup bench (powerup_settle)
   * - 6
     - The search runs at the uncalibrated current while the DAC unit is temperature-independent, which left 1.1 mV after release for a 9 mV seed at slow_cold.
     - serious
     - DAC unit current from the trim reference (PTAT plus VGS/R), and a second search over code - 8 to code + 7 at the settled loop (case C6).
     - trim bench (trim_range); offset bench over 20 seeds (offset_residual)
   * - 7
     - Branch c had only 70 mV above VDSsat at 1.62 V, which gave about 23 dB of PSRR and an 84 ppm/C tempco at 125 C.
     - serious
     - Bank devices W/L of 10 at 5 uA keep VDSsat near 0.15 V at the VSD of branch c, and a copy of R2 under branches a and b puts their drains at VREF, so that the three bank devices share one VSD.
     - psrr bench at every corner (psrr)
   * - 8
     - Faults aimed at rows with samples would push CI past 30 minutes.
     - serious
     - Faults are aimed only at rows without samples, and the offset and vref runs are kept short.
     - wall time printed by ``.ci/run``
   * - S1
     - Found in simulation: the loop oscillated near 1 MHz because the second-stage sink mirrored from pg is a negative conductance on amp_out.
     - fatal
     - The sinks mirror the bank's PTAT line through a 1.4 us low-pass, so they keep their ratio to the tail at DC and no longer follow pg near the crossover.
     - loop bench at every corner (phase_margin)
   * - S2
     - Found in simulation: in hold the first stage slewed on the DAC's nanoamperes and the search ended 24 codes off.
     - fatal
     - drain_b tied through 1 MOhm to a current-density replica of its closed-loop level while hold is high; buffered DAC gate line.
     - powerup and offset benches (powerup_settle, offset_residual)
   * - R1
     - On the 1 us ramp a detector referred to VREF alone lets supply_ok rise with the supply, so a random controller state is never cleared.
     - serious
     - supply_ok is gated by the detector, the core current window and pg above its floor. The controller is powered up from random flop states in the logic bench (Verilator with every flop random, 8 fixed seeds), which checks its reset and its code. d_cosim cannot start the controller from a random state, because the Verilator shim installed with ngspice passes no plusargs to the model. The powerup bench's reset_ns reads the first rise of supply_ok. At fast_hot supply_ok first rose at 0.43 us of the 1 us ramp, near 0.8 V, and at two ff crossings near 0.5 us, because det_out and core_ok were set by coupling and by a race of the sense inverters before their circuits could decide (see "supply_ok rising before the logic supply" in the failures). Three 0.1 pF capacitors now hold kick, det_out and pg_out at the levels that keep supply_ok low, and supply_ok first rises after the supply has passed 1.44 V at every corner and crossing run.
     - logic bench (logic_bench, logic_cases); Icarus reset test (logic_reset); powerup_reset_held (reset_ns at least 0 at every corner); ``runs/crossings.md``
   * - R2
     - On a 1 ms ramp at slow_cold the search runs between 1.53 and 1.57 V, where the amplifier's headroom is gone.
     - serious
     - Calibration was measured outside CI to work down to 1.40 V at slow_cold and fast_hot (residual 0.31 and 0.28 mV, mid code, no mismatch, controller reset from the bench, schematic, revision e105def) and to fail at 1.35 V. The detector's falling trip is at least 1.4974 V over 20 seeds (CI run of 19a8edf), and the 1 ms ramp calibrates once, at 1.62 V or more (``runs/ramp_1ms.txt``). That floor was not measured with an offset injected.
     - trip_fall_seeds (falling trip at least 1.45 V over 20 seeds); detector_fall_floor; offset_powerup_low_supply_done and offset_powerup_low_supply_residual (a steady 1.57 V with +16 and -16 mV, every corner); ``make ramp-1ms`` in ``runs/ramp_1ms.txt``. The 1.40 V floor itself rests on runs that were not committed, and no committed bench calibrates below 1.57 V.
   * - R3
     - A positive offset of 9 mV raises the VREF-referred threshold to 1.62 V, so supply_ok never rises and the part never calibrates.
     - serious
     - The detector has a threshold of its own (case D2).
     - offset_powerup at every corner with +16 and -16 mV
   * - R4
     - A second search of the three LSBs cannot leave its block of eight codes.
     - serious
     - The second search covers code - 8 to code + 7, clamped to 0 to 63, after the loop has settled at the first code.
     - logic bench cases on both sides of each eight-code boundary, at both ends of the window and at both clamps (logic_bench)

Review of the first circuit
---------------------------

The first circuit was read again with its netlists, and run outside CI at more corners, with offsets injected into the input pair and on slow ramps (schematic, revision 61d285c). Each case below was seen in those runs.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At ff, 1.62 V and 125 C supply_ok never rose, because the detector's low level (its pair's tail, 0.652 V) was above the threshold of the inverter that read it.
     - fatal
     - A new detector whose comparator has a rail-to-rail second stage.
     - offset_powerup at fast_hot and 1.62 V; detector_rise
   * - D2
     - With +12 or +16 mV of offset supply_ok never rose (VREF 1.36 to 1.40 V), because the detector was referred to VREF.
     - fatal
     - The threshold is a bandgap comparator of the start-up block's own PNPs, independent of the core loop and the amplifier.
     - offset_powerup at every corner; trip_rise_seeds, trip_rise_hot_seeds
   * - D3
     - On a slow ramp at slow_cold supply_ok rose at 1.135 V with VREF collapsed, and done rose at 1.21 V with VREF 139 mV low.
     - fatal
     - Own threshold, and supply_ok also needs pg above its floor and the core current inside its window.
     - detector_fall_floor; trip_fall_seeds; ``make ramp-1ms``
   * - D4
     - The hysteresis switch shorted the top resistor of the divider, so the falling trip was about 1.29 V.
     - serious
     - Hysteresis resistor at the vdd end with a w=20 switch.
     - detector_hysteresis, trip_hysteresis, trip_single_rise, planted fault detector_hysteresis_phase (caught by trip_single_rise)
   * - D5
     - The start-up row passed with the kick disabled, and its measurement printed a note and exited 0 when VREF ended outside its window.
     - serious
     - The startup bench runs a second macro with the start-up block's pg drivers shifted off, and its rows require the drivers to leave each state sooner. A state that never enters the window gives the record's end, 105 us, as a lower bound with a note, which fails the start-up row. The planted start-up fault is described by the failure it causes (VREF stays near 0 V at slow_cold).
     - startup, startup_kick, startup_push, and the planted fault startup_kick_before_inverter, caught by startup_kick at every corner. A run with the push's drain moved off pg left the startup_push lead unchanged, and a run with only the kick shifted off gave the same lead as with both off (within 0.2 us at the three corners, revision 7717afd), so the full-current state is left by the amplifier and the kick, and the row startup_push shows the kick. The push was then removed (see the start-up push review).
   * - C6
     - Offsets of 13 to 16 mV were left with 1.3 to 1.6 mV after calibration, because the search runs at the uncalibrated current.
     - serious
     - Second search of 16 codes around the first result, after 8 cycles of settling at the first code.
     - offset_residual over 20 seeds at every corner; offset_powerup_residual with +16 and -16 mV at every corner
   * - C7
     - With no mismatch at typical the residual was 0.49 mV at code 30, more than half a step.
     - serious
     - The hold-mode replica has the geometry of the second-stage sinks and a 13.5/2 PMOS, so it meets drain_b's closed-loop level within 3 mV. One DAC unit always feeds drain_a, so that with no mismatch the null sits between two decisions of the search (see C14).
     - offset bench without samples at the three corners: 0.18, 0.20 and 0.37 mV against half a step plus 0.1 mV, 0.44 to 0.47 mV (revision 6bdc02b), then 0.14, 0.12 and 0.003 mV with the centring unit (extracted core, revision 7717afd); offset_residual over 60 seeded runs (CI table in ``runs/signoff_table.md``)
   * - C8
     - The loop bench took the phase margin without checking its operating point, and the two local follower loops had no stability check.
     - minor
     - The loop bench fails when core_ok is low or VREF is outside 1.14 to 1.26 V. The followers bench steps each follower loop with 20 nA.
     - phase_margin; floor_loop_overshoot, trim_loop_overshoot at every corner
   * - C9
     - The offset bench averaged x - y over one window after done, and the vref bench's decks set no thread count and its checks had no tests.
     - minor
     - The residual is read 9 to 10 us after done, and a second window 14 to 15 us after done fails the run when it differs by more than 0.1 mV. The vref decks set one thread, and its checks have tests.
     - offset bench; ``tests/test_vref.py``
   * - C10
     - The README's seeded figures came from an older bench.
     - minor
     - The CI run's table is committed in ``runs/signoff_table.md`` with its revision, and the README takes its figures from it.
     - ``runs/signoff_table.md``
   * - C11
     - The failure notes described superseded designs as the present ones.
     - minor
     - Each note says what the cells hold now where a later change replaced its fix.
     - ``doc/failures.rst``
   * - C12
     - Repeated units carried their size reason on every line, and some step labels did not begin with a verb.
     - minor
     - A repeated unit takes its reason once, above its group (the DAC units typed by ``cells/trim_dac.py``, the R2 segments, the dummies, the NOR and NAND devices of the start-up block, in revision 2fb39ba and before). Each step comment begins with a verb.
     - The step comments of every deck's control section, of the Python in ``measure/``, ``tools/`` and ``benches/``, of the RTL and of the logic benches were listed and read for this entry, and those in five decks and ``measure/detector.py`` that named a result instead of an action were relabelled. The cells' size comments were not read again for this entry.
   * - C13
     - The shortest bench of each block had not been run at the crossings that the specification's ranges allow (slow and cold at high supply, fast and hot at low supply, passives against transistors).
     - minor
     - ``make crossings`` runs pair, trim, startup, followers and powerup at seven crossings and writes ``runs/crossings.md``. The trim bench's operating point at code 0 did not converge at ff, 1.98 V, -40 C before the centring unit of C14 (revision 35e5fea), and converges with it (trim span 25.6 mV, revision 7717afd); no circuit change was made for that case, so it shows the bench's numerical margin there, not a mended block. The powerup runs miss only bias_typical, which the specification holds at tt.
     - ``runs/crossings.md``; amplifier bias review A1 for the hot crossings
   * - C14
     - The 1 ms ramp at fast_hot calibrated at 1.666 V and kept code 31 where the 1 us ramp kept code 30, so VREF ended 7.3 mV from the 1 us result against 2 mV. With no mismatch the held comparison between those two codes fell 0.07 of a step from zero, so the supply at which the part calibrated picked the code.
     - serious
     - One DAC unit always feeds drain_a and moves the code grid by half a step, which puts the nominal part 0.26 of a step or more from a decision at the three corners. A part with mismatch whose null sits on a decision can still take either neighbour; that is written in ``doc/failures.rst``.
     - ``make ramp-1ms`` in ``runs/ramp_1ms.txt``, which records the code and VREF of the 1 ms ramp beside the 1 us one at tt, slow_cold and fast_hot. The held nulls around the decision were read on a copy of the trim bench that was not committed, so no committed bench shows them.
   * - C15
     - The start-up block and the comparator were simulated with junction areas but no wire estimates, which the specification asks of every schematic, and in the whole circuit supply_ok rose at 0.5 us of the 1 us ramp at tt, before the logic supply was valid.
     - minor
     - Both cells now carry wire estimates (5 to 20 fF in the start-up block, 2 to 5 fF in the comparator, equal on both sides of the latch). With them supply_ok first rises after the supply is valid at tt and slow_cold (5.3 and 7.2 us) and at five of the seven crossings (2.9 to 5.6 us), where before it rose near 0.5 us at six of them. At fast_hot, and at the two ff crossings at 1.62 V, it still rose near 0.5 us, so the early rise was a race that the estimates only moved. Three 0.1 pF capacitors that hold kick, det_out and pg_out at their power-up levels removed it (see R1).
     - powerup bench's reset_ns at tt, slow_cold and fast_hot (single-bench runs, revision 37ced75) and at the crossings (``runs/crossings.md``); every row of the CI run named in ``runs/signoff_table.md``

Supply detector review
----------------------

The new supply detector was read, before it was simulated, against the specification and its description alone, with calculation and single-device runs of the kit. Each finding is listed with what the cells now do about it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Every millivolt of comparator offset moves the trip on vdd by 16 to 18 mV, so a 20 um2 pair spreads the trip by about 90 mV at 3 sigma, more than the window between the regulation floor and 1.62 V.
     - fatal
     - Comparator pair of 240 um2 a side with resistor loads. Over 20 seeds the rising trip spans 1.542 to 1.581 V at 27 C and 1.540 to 1.582 V at 125 C (CI run of 19a8edf).
     - trip_rise_seeds, trip_rise_hot_seeds, trip_fall_seeds
   * - F2
     - With a PMOS mirror load of standard threshold the first stage has no headroom at the cold trip.
     - fatal
     - Resistor loads in the first stage, low-threshold PMOS in the second.
     - detector and trip benches at slow_cold
   * - F3
     - The branch current in the top resistor gives the trip a tempco of 0.4 to 0.6 mV/C.
     - serious
     - Rd lowered to 875 kOhm so that the tempco is nulled on vdd, not on the tap.
     - trip_rise_hot_seeds; rising trip 1.552 to 1.560 V over the three corners (CI run of 19a8edf)
   * - F4
     - A PMOS pair comparing pg near ground with a 60 to 80 mV floor has no headroom.
     - serious
     - pg and the floor are lifted by matched PMOS followers into an NMOS comparator, biased low at balance.
     - detector bench; offset_powerup
   * - F5
     - At ff and 125 C neither pg_ok nor core_ok sees the loss of regulation, which may follow VREF.
     - serious
     - The regulation floor was measured on the whole macro, and the falling trip stays 155 mV or more above it (CI run of 19a8edf). Calibration at 1.62 V and fast_hot works with +16 and -16 mV.
     - detector_fall_floor; offset_powerup at fast_hot
   * - F6
     - A minimum hysteresis switch cuts the hysteresis to about 25 mV at ss and -40 C.
     - minor
     - w=20 switch, hysteresis 42 to 47 mV (CI run of 19a8edf).
     - trip_hysteresis, detector_hysteresis
   * - F7
     - Below the PNP turn-on the comparator's input vanishes and its output is undefined.
     - serious
     - The second stage's output falls when it runs out of headroom, so det_hi reads low at DC. On the 1 us ramp at fast_hot det_out was lifted by coupling near 0.8 V, and a 0.1 pF capacitor now holds it down (see R1). det_hi can still rise for about 0.3 us near 1.42 V at fast_hot while the first stage settles, and supply_ok stays low there because core_ok is low.
     - detector bench read from 5 us; ``runs/ramp_1ms.txt``; powerup_reset_held; R1 above
   * - F8
     - The comparator's tail is at the edge of triode at 125 C.
     - minor
     - Tail W/L of 10 in weak inversion. The trip at fast_hot agrees with typical within 8 mV.
     - trip at fast_hot
   * - F9
     - The current budget was understated.
     - minor
     - The detector adds 7.6 uA at typical (schematic, revision e105def); the CI run of 19a8edf gives 61.7 uA in all.
     - supply_current
   * - F10
     - supply_ok rises on conduction, before the loop is in regulation.
     - minor
     - No change. The controller waits 8 cycles before its search, and the power-up and offset power-up rows show the calibration finishing inside its limits.
     - powerup_settle, offset_powerup_done

Amplifier bias review
---------------------

The amplifier's bias scheme (tail mirror on the bank's PTAT line with a VGS/R floor, filtered sink line, copies of R2 under branches a and b) changed after the first review, so it was read again against the specification and a description of the scheme alone. The reading rebuilt the amplifier and its bias from the described sizes with ideal PTAT currents in place of the trim DAC, and ran it at ss, tt, ff, sf and fs, -40, 27 and 125 C, 1.62 and 1.98 V, with the resistor sheet at -15%, 0 and +15%. It found no fault in the headroom of the bank, the second stage and the floor at 1.62 V, in the floor's start-up or its follower loop (85 to 95 degrees), or in the main loop's margin with the sink low-pass (80 to 87 degrees).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - At 125 C and 1.62 V with the resistor sheet 15% low the tail node sits at 0.11 to 0.13 V against a VDSsat of about 0.115 V, so at fs the tail carries 0.87 of its mirror ratio. With the inputs 0.1 V lower, at the 0.45 V that the specification allows hot, it carries 0.57 and the pair's gm falls by a third.
     - serious
     - Not built. The input common mode can be raised by taking the pair's gates from equal taps up the copies of R2 under branches a and b. The rows met at fast_hot and the crossings at 125 C (including fs) show how near the edge the present core sits.
     - ``runs/crossings.md`` (slow_hot, fast_hot_low, fs_hot_low, including psrr); the drift bench at the three corners (amplifier_drift), whose figure at fs, 1.62 V and 125 C (0.258 mV against 0.039 to 0.059 mV at the corners, revision a1b4baf) shows the tail's edge; open in ``signoff/pending``
   * - A2
     - The mid-code trim current takes about a quarter of each side's current out of the load, and with A1 the second stage's ratio to the tail grows hot, so x - y drifts by 1.1 mV at fs and 0.5 mV at typical from -40 to 125 C. After a calibration at 27 C that tilts VREF by up to 10.7 mV at fs. The box tempco estimated from this is 21 to 27 ppm/C, inside the limit.
     - minor
     - No change in this revision. A differential DAC, or a load sized for the tail's half less the mid-code trim current, and more first-stage gain would remove the drift.
     - tempco at every corner on the extracted core (tempco); tempco_seeds

Start-up push review
--------------------

The start-up block's push (a PMOS from vdd to pg, switched on above about four times the nominal bank current) showed no effect in any run: with its driver shifted off, the full-current state ended as soon as with both drivers on. Its removal was read against the specification and a description of the start-up block alone, by calculation, before it was simulated. The reading worked the window's edges at both supplies, the full-current state at ss and -40 C and at ff and 125 C, a 60 us hold with pg on its capacitor, supply steps, an amplifier saturated when hold closes, the zero-current state, and the 1 us and 1 ms ramps. It showed no failing case, because the push acts only after hi has risen, so core_ok and supply_ok fall and the controller is reset whether the push is there or not. It named four points that decide whether the push mattered, listed below. The push is removed, and the high-current sense stays, since core_ok needs the window's upper edge.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Case
     - Severity
     - Answer
     - Covered by
   * - P1
     - If hold could stay open while supply_ok is low, nothing but the amplifier could raise pg after a kick overshoot during hold, and the controller could stay in reset.
     - none shown
     - The controller's reset is asserted asynchronously by supply_ok through its synchroniser, and the reset clears hold, so the loop closes as soon as supply_ok falls.
     - logic bench (logic_bench) and Icarus reset test (logic_reset)
   * - P2
     - An NMOS-only hold switch could not raise pg above about vdd - 0.7 V.
     - none shown
     - The hold switch is a transmission gate with a PMOS half.
     - loop and powerup benches at fast_hot, where pg sits highest
   * - P3
     - With pg from 0 V at cold and low supply, the second stage's pull-up might lack headroom, at crossings not yet run.
     - none shown
     - The startup bench starts from pg at 0 V. It was run at the crossings, with an sf corner at -40 C and 1.62 V added for this case.
     - startup rows at every corner; ``runs/crossings.md`` (sf_cold_low, fast_hot_low)
   * - P4
     - The push shortened a high-current excursion to tens of nanoseconds, short enough to miss the controller's clock.
     - none shown
     - Without the push an excursion holds supply_ok low until the amplifier returns, and the asynchronous reset restarts the calibration.
     - logic bench (supply_ok interrupts); startup rows

Curvature correction review
---------------------------

Before anything was simulated, a second-order correction by a T ln T branch was read against the specification and a description of it alone. The branch had a fourth PNP, Q4, fed by a temperature-independent current I_Z of about 0.625 uA, and R4 from q2 (between R1 and Q2) to Q4's emitter, with R4 = R2/((eta - 1) ln 8). The reader worked the cases by calculation from the kit's combined models and single-device DC sweeps, and solved the core with ideal mirrors; that calculation gives 25.9 ppm/C for the present core, close to the simulated figure. Its findings chose the other technique of the plan, a resistor ratio with a second temperature coefficient, which the core now carries (see "Curvature of VREF" in ``doc/failures.rst``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - K1
     - Q4's own emitter resistance, VT/I_Z, is 40.7 kOhm at 27 C and 54 kOhm at 125 C, in series with R4 (16.1 kOhm). The injected current at 125 C is 0.12 uA (1.8% of the branch current) where the first-order formula gives 0.57 uA (8.3%), and the branch adds a slope of -0.09 VT ln(T/T0), not the +3 needed. No R4 from 0.7 to 27 kOhm brings the nominal box tempco at tt under 20.3 ppm/C. An eight-unit Q4 at 5.1 uA reaches 19.5 ppm/C and breaks the 3 uA budget, and a buffered q4 carries the buffer's offset to VREF about four times.
     - fatal
     - The T ln T branch was dropped.
     - none, since the branch is not built
   * - K2
     - The kit PNP's model has XTI = 5.0 and EG = 1.125, so eta - 1 is 4.52 with a PTAT emitter current, not the 2.5 to 3 assumed. Even an ideal injected current left 4.5 to 9.6 ppm/C with R4 sized on the lower eta.
     - minor
     - Any curvature term is sized on simulations of the kit's devices, not on eta.
     - tempco_corrected and tempco_corrected_corners (extracted core)
   * - K3
     - At full strength the branch moves VREF by 0.78 mV and 2.1 ppm/C for each 1% of I_Z. The VGS of I_Z's nfet_01v8 moves by about 18 mV between tt and ss or ff, which moves I_Z by 1.6 to 2.5% and tilts VREF by 3.4 to 5.3 ppm/C, and the mismatch of its two copies gives about 4% of I_Z, 8.7 ppm/C and 3.3 mV of VREF at one sigma.
     - serious
     - Dropped with K1. The resistor ratio needs no current.
     - none, since the branch is not built
   * - K4
     - With the core at 20 nA the branch still feeds about 0.21 uA into q2, and x - y is -7.7 mV at slow_cold where it is +41 mV today, so below about 35 nA the amplifier would drive the core off against the kick.
     - minor
     - Dropped with K1.
     - none, since the branch is not built
   * - K5
     - A Verilog-A term with the formula's coefficient predicts 29.1 mV at 125 C where the circuit gives 5.9 mV, which fails the model row.
     - minor
     - The model takes the correction from the core's own runs at each corner (see the model's ratio term).
     - model_vref at -40, 27 and 125 C
   * - K6
     - The resistor ratio had been set aside on its own tilt between the res corners, about 5 ppm/C against the 3 ppm/C budget. In the combined models the body of res_high_po moves by 13.85% between the res corners and its head by 12.5%, and the head has no temperature coefficient. With R1's head share 0.40 above R2's, the calculation gives 2.0, 6.1 and 3.2 ppm/C at tt, slow_cold and fast_hot. Its own tilt of +6.4 ppm/C at res high and -14.3 ppm/C at res low opposes the present core's own tilt at the res corners (-12.2 and +15.5 ppm/C), so the net is -5.8 and +1.2 ppm/C. Head mismatch with 2.85 um wide segments adds about 3.8 ppm/C and 1.5 mV at one sigma.
     - serious
     - R1 is made of short, wide segments whose resistance is mostly head, R2 of the long segments, and R2/R1 is centred again. The correction rests on the kit's head model, in which the combined and the plain ngspice libraries disagree on the head's temperature coefficient.
     - tempco_corrected, tempco_corrected_corners, tempco_corrected_seeds (extracted core); vref_lowest, vref_highest and vref_spread_pct over 20 seeds

Review of the specification as built
------------------------------------

The design that met every row of the specification (revision a49c0a9) was read as netlists and RTL and run outside CI at crossings, with offsets injected, on supply steps and with forced pg and pin voltages, and a second reading compared the documents with the committed CI table. Its cases are below with what the cells, the benches and the documents now do about them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - At ss, 1.98 V and -40 C with +16 mV, done rose at 64.5 us with VREF 74 mV under its final value, because done was set on the edge that released short while the loop was still recovering from hold.
     - serious
     - The controller waits 12 cycles in the closed loop on the final code before done. In the same case done now rises with VREF within 0.078 mV of its final value.
     - powerup_done_error (every corner), offset_powerup_done_error (+16 and -16 mV at 1.62 V, every corner), offset_done_error (20 seeds at every corner); the logic bench checks the 12-cycle wait (logic_bench); the Icarus reset test (logic_reset); the flow rows
   * - 18
     - At ff and fs, 1.62 V and 125 C each bias output sat at 0.40 V in its load, where the cascode and its output device are in triode, and its current was 4.9% under its value at 1 V.
     - serious
     - The mirror and its cascodes are 16/2 devices with a 1/3 cascode bias device (n about 2.5), which leaves the mirror's drains 75 to 130 mV above VDSsat from -40 to 125 C.
     - bias_compliance (each output within 1% of its value at 1.0 V for pin voltages from 0.35 V up, every corner); ``runs/crossings.md`` (compliance at the eight crossings)
   * - 19
     - The VREF sweeps of two fast_hot seeds alternated by up to 4.9 mV between neighbouring points, because each point of the DC sweep started from the last point's solution.
     - serious
     - Each temperature gets an operating point of its own and a 20 us transient from it, run again for 60 us when it ends off the loop's state. The run fails where VREF still moves over the second half of a point's transient or a point lies more than 0.2 mV from a fifth-degree fit. The same seeds of revision a49c0a9 read this way lie within 0.013 mV of the fit.
     - vref bench at every corner and seed (vref_typical, vref_lowest, vref_highest, tempco, tempco_seeds and their goal); ``tests/test_vref.py`` (alternating points, a real bend, a moving point)
   * - 20
     - powerup_reset_held read supply_ok as it crossed 0.9 V, so a rise below that supply was not seen. Read at every sample, supply_ok followed the supply at 0.58 of it up to 0.63 V.
     - serious
     - reset_ns now counts the first sample at which supply_ok stands above half the supply, and a 0.1 pF capacitor holds the macro's supply_ok at ground until its buffer drives.
     - powerup_reset_held at every corner; ``tests/test_powerup.py``, whose known-answer case of supply_ok high from 0.6 V gives a negative lead
   * - 21
     - The planted start-up fault left VREF at 0 V at slow_cold, the measurement exited non-zero, and the fault was not counted.
     - minor
     - A state that never enters the window gives the record's end, 105 us, as a lower bound with a note.
     - startup_kick, which catches startup_kick_before_inverter at every corner; ``tests/test_cli.py``
   * - 22
     - About 40 Ohm of metal and vias sat in series with R1, which capacitance-only extraction does not see.
     - minor
     - R1 was drawn again as 72 short segments in nine pairs of columns, with wide links and via arrays; the layout script gives each link's width, squares and cuts, about 3.5 Ohm in all, taking the contacts over each head as part of the kit's head.
     - No simulated row sees it, since extraction is capacitance-only; the sum in ``layout/bgr_core.py`` is a calculation, not a run. signoff/core.toml holds the drawn core to DRC and LVS.
   * - 23
     - The high-current edge of the sense window was 1.74 to 2.0 times the calibrated current at 125 C and 1.62 V, the release peak with +16 mV reached 0.83 of it at ff, and at 1.57 V the calibration restarted without end.
     - serious
     - The sense resistor is 220 kOhm, so the edge is 2.6 times the calibrated current at the lowest corner and the release peak stays at 0.55 of it.
     - offset_powerup_release_margin (at least 1.4 at every corner, 1.62 V, +16 and -16 mV); offset_powerup_low_supply_done and offset_powerup_low_supply_residual (a steady 1.57 V, every corner)
   * - 24
     - supply_ok includes core_ok, so a core current excursion after done restarts the calibration, while the design review said that the controller ignores core_ok after done.
     - minor
     - Decided and written in the datasheet's calibration section: the controller ignores core_ok after done, but supply_ok carries the core current window, so an excursion resets the controller, lowers done and calibrates again.
     - logic bench (core_ok toggled after done leaves every output still); the datasheet
   * - 25
     - Start-up from VREF between 1.42 and 1.73 V took 31 to 37 us, longer than from either state that the start-up row ran.
     - minor
     - The startup bench holds a third macro at about twice the nominal current, with VREF held at 1.32 V at tt and 1.51 to 1.54 V at slow_cold and fast_hot, and releases it at 8 us.
     - startup_high at every corner
   * - 26
     - VREF's output resistance of about 105 kOhm and the need to load it with gates alone were not in the datasheet, the controller kept clocking after done, and its current was in no figure.
     - minor
     - The datasheet states both. The controller stops its clock after done through a sky130_fd_sc_hd__dlclkp_1 clock gate, and the flow's power report gives its current.
     - vref_output_impedance; controller_current and controller_leakage; the logic bench counts the controller's clock edges after done (logic_bench)
   * - 27
     - Measurement code without tests (the model bench's worst pick and gain sign, the yield script, which judged VREF against 1.14 to 1.26 V, the crossings script, the trim bench's span pick), and three false claims in the documents.
     - minor
     - Tests for each, the yield window at 3% of the typical VREF, the trim bench refusing a missing null, and the documents corrected.
     - ``tests/test_model_compare.py``, ``tests/test_yield.py``, ``tests/test_crossings.py``, ``tests/test_trim_pick.py``
