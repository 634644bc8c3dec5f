Design review
=============

The plan was reviewed before design work by reading and hand calculation, with concrete cases worked through it at the worst corner. A second reading of the plan added four cases (R1 to R4). Each finding that held is listed below with the fix that the cells and the controller now carry and the test or run that covers it. Findings still open are also on the pending list that CI prints (``signoff/pending``).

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
     - Two-sided current sense in the startup block (kick below about 1 uA, push above about three times nominal). The second-stage sink is no longer biased from pg (see S1).
     - startup bench from pg at vdd and at 0, every corner (rows startup); powerup bench (powerup_settle)
   * - 2
     - On a 1 ms ramp the search ran near VDD = 1.0 V, where the first stage has no headroom, and kept an arbitrary code.
     - fatal
     - Supply detector in the startup block holds supply_ok low below 1.50 V with 50 mV of hysteresis.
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
     - DAC unit current from the trim reference (PTAT plus VGS/R). The second search of the three LSBs is not built.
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
     - supply_ok is also gated by the low-current sense, so it stays low until the core conducts. Its low time above 1.44 V is printed by the powerup bench (reset_ns). A power-up run from a randomised controller state is not built.
     - powerup bench (reset_ns); Icarus reset test (logic_reset)
   * - R2
     - On a 1 ms ramp at slow_cold the search runs between 1.53 and 1.57 V, where the amplifier's headroom is gone.
     - serious
     - Not fixed. The amplifier's headroom must hold at the detector's lowest trip voltage with its tolerance, and a row for the residual after a calibration at that supply is to be added.
     - pending
   * - R3
     - A positive offset of 9 mV raises the VREF-referred threshold to 1.62 V, so supply_ok never rises and the part never calibrates.
     - serious
     - Not fixed. The detector must be referred to a temperature-compensated threshold independent of the error amplifier, with its highest trip below 1.62 V, and tested at offsets of +16 and -16 mV.
     - pending
   * - R4
     - A second search of the three LSBs cannot leave its block of eight codes.
     - serious
     - The second search is not built. If it is, it must search a window centred on the first result (code - 8 to code + 7, clamped), with logic cases on both sides of each eight-code boundary.
     - pending
