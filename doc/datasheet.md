# junctionref datasheet

junctionref is a 1.2 V bandgap reference with two 5 uA bias outputs for SKY130. A PNP core with an 8:1 emitter ratio and res_high_po resistors (R2/R1 = 8.73) gives VREF as VBE of Q3 plus R2/R1 times the PTAT difference of Q1 and Q2. R1 is made of short, wide segments, so that 40% of its resistance is contact heads, which the kit's models give no temperature coefficient. R2/R1 then rises with temperature and cancels most of the curvature of VBE. A two-stage Miller amplifier with an nfet_01v8_lvt input pair holds the two branch nodes x and y equal. The amplifier's offset reaches VREF multiplied by the core's gain of about 9.2 (the gain from amplifier offset to VREF in the results), so a 6-bit current DAC in the amplifier's first-stage load cancels it. At every power-up a small controller shorts the amplifier's inputs, holds the loop, and searches the code at which a StrongARM comparator reads the amplifier's output as balanced. No fuse trim is needed at test.

A PMOS bank on pg feeds the three core branches, the amplifier's tail and a low-voltage cascode mirror that sinks the two bias currents. A start-up block leaves the zero-current and the full-current states, and its supply detector, with a PNP threshold of its own, holds the controller in reset until the supply is valid.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | analog and logic | 1.62 to 1.98 V |
| vss | supply | analog and logic | ground |
| vref | output | analog | reference voltage, for MOS gates and the 10 pF only |
| ibias1 | output | analog | 5 uA sink, into a load at vdd |
| ibias2 | output | analog | 5 uA sink, into a load at vdd |
| clk | input | logic | 1 MHz calibration clock |
| done | output | logic | high once calibration has finished and VREF is within 2 mV of its final value |

The controller and the macro are joined inside the IP by the lines below. They are buffered by sky130_fd_sc_hd__buf_1 cells at the macro's edge.

| Line | From | To | Description |
|---|---|---|---|
| trim[5:0] | controller | macro | DAC code, trim[5] the most significant bit |
| hold | controller | macro | opens the loop and holds pg on its capacitor |
| short | controller | macro | ties both amplifier inputs to x |
| strobe | controller | macro | clocks the comparator |
| supply_ok | macro | controller | supply detector and core current window, the controller's reset |
| core_ok | macro | controller | core current inside its window |
| cmp | macro | controller | comparator decision |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 125 | C |
| Supply ramp at power-up | 1 us |  | 1 ms | |
| Clock | | 1 | | MHz |
| Load on vref | | 10 | | pF |

VREF is the top of R2 and has an output impedance of 88 to 107 kOhm at low frequency over the three corners (the output impedance row of the results), so each microampere drawn from it moves it by about 0.1 V. Load it with MOS gates and its 10 pF capacitor only. Each bias output is loaded in the benches by a diode-connected pfet_01v8 of W/L = 4/2 to vdd. The corners of every figure are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C), with 20 mismatch samples where a row has samples, at all three corners or at tt alone as the row's "Worst, where" column shows.

## Calibration

After the supply detector's rising trip, supply_ok releases the controller's reset. The controller waits for core_ok and eight clock cycles, sets hold and short, and runs six trials, each at its code minus one half step, so that the search returns the code nearest the null. The loop then settles for eight cycles on that code, and four more trials search code - 8 to code + 7, clamped to the DAC, with the loop at its new current. hold is released, then short one cycle later, and the controller waits twelve more cycles in the closed loop while VREF climbs back from the level that hold kept. done then rises with VREF within 2 mV of its final value at every corner, with up to 16 mV of offset. The time from the start of a 1 us ramp to done is the first row of the results.

Once done is high, the controller stops its own clock through a sky130_fd_sc_hd__dlclkp_1 clock gate and draws only its leakage and the gate's clock input (the controller current and leakage rows of the results, from the flow's power report). It ignores core_ok and cmp from then on. supply_ok, however, includes the core current window, so a core current that leaves its window after done, as in a supply dip below the regulation floor or a disturbance that throws the loop out of its state, drops supply_ok, resets the controller and lowers done. The part then calibrates again once the core current is back in its window. done therefore always means a calibrated VREF in its operating state. A drop of supply_ok at any time restarts the sequence.

## Results

Every figure below comes from the committed table of one CI run. The table is written into this file and into the README by `tools/datasheet_tables.py`, so each figure is typed once. The calibration column says whether the figure is taken before calibration (at mid code) or after it. The netlist column says what was simulated. In the rows marked "extracted core, other blocks schematic" the bandgap core comes from its extracted layout, and the amplifier, bias block, start-up block and comparator from their schematics.

<!-- results table, written by tools/datasheet_tables.py from runs/signoff_table.md -->

Figures of the CI run of revision e99f335 (`runs/signoff_table.md`).

| Figure | Limit | Range | Worst, where | Unit | Calibration | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Calibrated and within 2 mV of final VREF, from a 1 us supply ramp | at most 100 | 74.506 to 80.506 | 80.506, slow_cold | us | after calibration | extracted core, other blocks schematic | met on the schematic |
| Start-up: VREF settled within 1.14 to 1.26 V from a 1 us ramp, from the zero-current and the full-current state | at most 100 | 9.4508 to 21.717 | 21.717, tt | us | before calibration or at mid code | extracted core, other blocks schematic | met |
| Supply current after calibration, including both bias outputs | at most 100 | 61.886 | 61.886, tt | uA | after calibration | extracted core, other blocks schematic | met on the schematic |
| Bias output current, each output | at least 4.75, at most 5.25 | 5.1581 | 5.1581, tt | uA | after calibration | extracted core, other blocks schematic | met on the schematic |
| Residual amplifier offset after calibration, magnitude | at most 1 | 0.0011265 to 0.54592 | 0.54592, fast_hot sample 10 | mV | after calibration | extracted core, other blocks schematic | met on the schematic |
| Amplifier offset before calibration, at mid code | no limit | -4.3209 to 4.0672 | -4.3209, tt sample 1 | mV | before calibration or at mid code | extracted core, other blocks schematic | measured on the schematic (stretch) |
| Input pair offset, standard deviation | at most 4 | 1.9151 | 1.9151, tt, sigma of 20 samples | mV | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Trim span from mid code to each end, input-referred at the held operating point | at least 16 | 19.984 to 21.901 | 19.984, tt | mV | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| VREF at 27 C after calibration at 27 C | at least 1.14, at most 1.26 | 1.1999 | 1.1999, tt | V | after calibration | extracted core, other blocks schematic | met |
| Lowest VREF from -40 to 125 C after calibration at 27 C | at least 1.14 | 1.1814 to 1.2117 | 1.1814, fast_hot sample 7 | V | after calibration | extracted core, other blocks schematic | met (stretch) |
| Highest VREF from -40 to 125 C after calibration at 27 C | at most 1.26 | 1.184 to 1.2165 | 1.2165, slow_cold sample 4 | V | after calibration | extracted core, other blocks schematic | met (stretch) |
| Box-method tempco from -40 to 125 C, calibrated at 27 C | at most 75 | 3.0383 to 7.5427 | 7.5427, fast_hot | ppm/C | after calibration | extracted core, other blocks schematic | met |
| Box-method tempco over 20 mismatch seeds | at most 60 | 4.2601 to 27.474 | 27.474, tt sample 12 | ppm/C | after calibration | extracted core, other blocks schematic | met (stretch) |
| DC PSRR | at least 40 | 66.322 to 70.759 | 66.322, slow_cold | dB | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| DC PSRR at typical | at least 50 | 70.759 | 70.759, tt | dB | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic (stretch) |
| Core loop phase margin with 10 pF on VREF | at least 50 | 65.223 to 68.367 | 65.223, fast_hot cload=10p | deg | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Verilog-A model against transistors, same code, at -40, 27 and 125 C | at most 1 | 0.0847 to 0.0888 | 0.0888, fast_hot | mV | after calibration | model against extracted core, other blocks schematic | met on the schematic |
| Self-checking bench around the model, failed checks | at most 0 | 0 | 0, tt |  | no calibration | RTL with a behavioural amplifier | met |
| Self-checking bench around the model, cases run | at least 64 | 263 | 263, tt |  | no calibration | RTL with a behavioural amplifier | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 | 0, tt |  | no calibration | RTL with a behavioural amplifier | met |
| Routed controller, DRC and antenna violations | at most 0 | 0 | 0, tt |  | no calibration | routed controller netlist | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 796.12 | 796.12, tt | ns | no calibration | routed controller netlist | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1084 | 0.1084, tt | ns | no calibration | routed controller netlist | met |
| VREF when done rises less its final value, magnitude, from a 1 us supply ramp | at most 2 | 2.45e-05 to 0.00194 | 0.00194, slow_cold | mV | after calibration | extracted core, other blocks schematic | met on the schematic |
| supply_ok first stands above half the supply this long after the supply passes 1.44 V on the 1 us ramp, every sample counted, so that the controller leaves reset at a working logic supply | at least 0 | 3060.1 to 8129.6 | 3060.1, fast_hot | ns | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Box-method tempco with the curvature correction, calibrated at 27 C | at most 10 | 3.0383 | 3.0383, tt | ppm/C | after calibration | extracted core, other blocks schematic | met |
| Box-method tempco with the curvature correction, calibrated at 27 C | at most 15 | 4.3436 to 7.5427 | 7.5427, fast_hot | ppm/C | after calibration | extracted core, other blocks schematic | met |
| Box-method tempco with the curvature correction over 20 mismatch seeds at every corner, printed against its 40 ppm/C target | at most 40 | 2.6193 to 33.931 | 33.931, fast_hot sample 4 | ppm/C | after calibration | extracted core, other blocks schematic | met (stretch) |
| VREF's output impedance at 10 Hz, mid code, so a load beyond MOS gates moves VREF by this much per microampere | no limit | 88.386 to 107.42 | 97.54, tt | kOhm | before calibration or at mid code | extracted core, other blocks schematic | measured on the schematic (stretch) |
| Gain from amplifier offset to VREF, closed loop at codes 24 and 40 | no limit | 9.1967 to 9.2738 | 9.2536, tt |  | before calibration or at mid code | extracted core, other blocks schematic | measured on the schematic (stretch) |
| Controller's supply current at 1.8 V while it runs, typical Liberty corner, the power report's default activity (routed controller netlist) | no limit | 1.897 | 1.897, tt | uA | no calibration | routed controller netlist | measured (stretch) |
| Controller's leakage current at 1.8 V, typical Liberty corner; once done has stopped its clock the controller draws this and the clock gate's own input current (routed controller netlist) | no limit | 0.74477 | 0.74477, tt | nA | no calibration | routed controller netlist | measured (stretch) |
| Supply current after calibration, including both bias outputs, at every corner | no limit | 44.983 to 88.617 | 61.886, tt | uA | after calibration | extracted core, other blocks schematic | measured on the schematic (stretch) |
| Bias output current, each output, at every corner | no limit | 3.6052 to 7.6816 | 5.1581, tt | uA | after calibration | extracted core, other blocks schematic | measured on the schematic (stretch) |
| Largest change of each bias output's current from its value at a pin voltage of 1.0 V, over pin voltages from 0.35 V to the supply, at mid code | at most 1 | 0.11552 to 0.19224 | 0.19224, fast_hot | % | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Overshoot of the amplifier's current-floor follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin | at most 10 | 0 to 1.4879e-11 | 1.4879e-11, tt | % | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Overshoot of the trim reference's follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin | at most 10 | 0.00034827 to 0.0014007 | 0.0014007, slow_cold | % | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Amplifier offset before calibration at mid code, standard deviation over the seeds | no limit | 2.1337 to 2.331 | 2.1572, tt, sigma of 20 samples | mV | before calibration or at mid code | extracted core, other blocks schematic | measured on the schematic (stretch) |
| VREF when done rises less its final value, magnitude, over the seeds | at most 2 | 1.2106e-05 to 0.0025035 | 0.0025035, slow_cold sample 3 | mV | after calibration | extracted core, other blocks schematic | met on the schematic |
| Start-up from VREF held near 1.6 V by about twice the nominal bank current, the slowest state to leave: VREF settled within 1.14 to 1.26 V after the hold lets go | at most 100 | 8.8734 to 30.942 | 30.942, tt | us | before calibration or at mid code | extracted core, other blocks schematic | met |
| Zero-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off | at least 10 | 30.169 to 94.49 | 30.169, fast_hot | us | before calibration or at mid code | extracted core, other blocks schematic | met |
| Full-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off; the amplifier also leaves this state alone | at least 2 | 10.836 to 13.02 | 10.836, tt | us | before calibration or at mid code | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: done after the start of the 1 us ramp | at most 100 | 74.506 to 81.506 | 81.506, slow_cold vdd=1.62 | us | after calibration | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: VREF when done rises less its final value, magnitude | at most 2 | 0.00013272 to 0.0036541 | 0.0036541, tt vdd=1.62 | mV | after calibration | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected: sense level of core_ok's high-current edge over the sense's peak after the first hold | at least 1.4 | 2.0941 to 3.9581 | 2.0941, fast_hot vdd=1.62 |  | after calibration | extracted core, other blocks schematic | met |
| Power-up to a steady 1.57 V, just above the supply detector's rising trip, with +16 and -16 mV injected: done after the start of the 1 us ramp | at most 100 | 74.506 to 81.506 | 81.506, slow_cold vdd=1.57 | us | after calibration | extracted core, other blocks schematic | met |
| Power-up to a steady 1.57 V with +16 and -16 mV injected: residual offset after calibration | at most 1 | 0.09385 to 0.43402 | 0.43402, tt vdd=1.57 | mV | after calibration | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: residual offset after calibration | at most 1 | 0.040427 to 0.791 | 0.791, slow_cold vdd=1.62 | mV | after calibration | extracted core, other blocks schematic | met |
| Rising trip of supply_ok on a 2 mV/us supply ramp, whole macro | at most 1.62 | 1.5536 to 1.5616 | 1.5616, tt | V | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Rising trip less falling trip of supply_ok on a 2 mV/us supply ramp | at least 20 | 52.508 to 54.347 | 52.508, fast_hot | mV | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Falling trip of supply_ok above the supply at which x - y leaves regulation by 1 mV, on a 2 mV/us down-ramp | at least 0 | 204.17 to 261.71 | 204.17, slow_cold | mV | before calibration or at mid code | extracted core, other blocks schematic | met on the schematic |
| Rising trip of the supply detector over mismatch, start-up block alone on a 1 mV/us ramp | at most 1.62 | 1.5388 to 1.5801 | 1.5801, tt sample 2 | V | before calibration or at mid code | schematic, start-up block alone | met on the schematic |
| Rising trip of the supply detector over mismatch at 125 C, where the threshold is highest | at most 1.62 | 1.5356 to 1.5812 | 1.5812, tt temp=125 sample 2 | V | before calibration or at mid code | schematic, start-up block alone | met on the schematic |
| Falling trip of the supply detector over mismatch, above 1.40 V, the lowest supply at which calibration still works at slow_cold and fast_hot | at least 1.45 | 1.4909 to 1.5312 | 1.4909, tt sample 13 | V | before calibration or at mid code | schematic, start-up block alone | met on the schematic |
| Rising trip less falling trip of the supply detector, start-up block alone on a 1 mV/us ramp | at least 20 | 47.105 to 48.954 | 47.105, fast_hot | mV | before calibration or at mid code | schematic, start-up block alone | met on the schematic |
| Falls of the supply detector's output after its rising trip and before the top of a 1 mV/us up-ramp, start-up block alone | at most 0 | 0 | 0, tt |  | before calibration or at mid code | schematic, start-up block alone | met on the schematic |
| Largest less smallest x - y from -40 to 125 C at mid code, closed loop, hold and short low, each temperature powered up on its own and read 45 to 60 us in | at most 0.1 | 0.042787 to 0.06465 | 0.06465, fast_hot | mV | before calibration or at mid code | extracted core, other blocks schematic | met |

<!-- end of results table -->

The bias outputs copy the core's branch current, which is PTAT (VT ln 8 / R1), so they are 5 uA at 27 C and follow temperature and the resistor's process spread at the other corners. The bias current and the supply current are held to their limits at tt only, and their rows at every corner are printed without a limit. The gain from amplifier offset to VREF is measured on the closed loop as the change of VREF between codes 24 and 40 over the change of x - y.

## Curves

Each plot below was made by `tools/plot_datasheet.py` from the data of the CI run named in the results table, and names that run in its footnote.

![VREF from -40 to 125 C over the corners and the seeds](vref_temperature.png)

![Offset before and after calibration](offset_histogram.png)

![PSRR against frequency](psrr.png)

![Loop gain and phase with 10 pF on VREF](loop.png)

![Power-up at typical](powerup.png)

![Model against transistors](model_vref.png)

The drawn core, a 5 x 5 common-centroid PNP array with dummies, R1 and R2 in one interleaved row and the input pair as a common-centroid quad, is plotted by `make layout-plot`.

![Drawn core](bgr_core_layout.png)

## Model

`model/junctionref.va` is a static Verilog-A model of the calibrated part, compiled by `make model` into `build/model/junctionref.osdi`. Load it in ngspice with `pre_osdi` and give each instance a model card of its own, since OSDI takes the parameters on the card. Its terminals are vref, ibias (the branch current, which each bias output mirrors), code, xy (the x - y that the loop settles at) and ground.

The model solves the core's equations at the simulator's temperature:

    I    = (dVBE(T) - Vnull(T, code)) / R1(T)
    VREF = VBE3(T, I0) + nf VT ln(I / I0) + I R2(T)

where dVBE is PTAT times a small first and second order correction, VBE3 follows VG0 + (T/T0)(VBE0 - VG0) - eta VT ln(T/T0), and R1 and R2 carry first and second order temperature coefficients. R1's coefficients are the model's term for the curvature correction: fitted from the core's own run, they carry the smaller temperature coefficient of R1's head-rich segments, which bends VREF against the curvature of VBE3. Vnull is the amplifier's null at mid code with its drift, plus the trim step times a cubic shape in the code. The settled code is the floor of the code at which the held null, as the comparator sees it with the half step, crosses zero, clamped to 0 and 63. The parameters offset, offset_t1, offset_held and trim_gain add one part's mismatch.

The model bench (`benches/model_compare.py`) fits every parameter at each corner from block runs of the same corner: the core alone with forced branch currents of 5 and 6 uA from -40 to 125 C, and the amplifier's nulls at nine codes at -40, 27 and 125 C with pg held at its closed-loop level, and at the held point at 27 C. It then calibrates the whole circuit on transistors at 27 C and compares VREF at -40, 27 and 125 C with the same code. The model does not carry the mismatch of the PMOS bank, so a bank whose branches differ moves the transistors and not the model, and the model_vref row fails. The planted fault bank_branch_c_wide shows this.

`make yield-200` draws 200 parts a corner from the amplifier's own seeded runs and runs them through the model's calibration and a temperature sweep. Its record is `runs/yield_200.md`, and its histograms are below. The record was made on revision 5d4158a, whose devices are those of the CI run above. Its VREF window is 3% either side of the model's typical VREF at tt, as the specification sets it.

![Yield of 200 parts on the model](yield_200.png)

## Limits of this datasheet

Items that are not met or not built are listed in `signoff/pending`, which CI prints. At the CI run above these are:

- The output buffer of the specification's later work is not built, so VREF drives gates only.
- At fs, 1.62 V and 125 C with res and cap low the amplifier's tail sits at the edge of saturation with its inputs at 0.55 V, and its x - y drifts by 0.259 mV over temperature there (`runs/crossings.md`), against at most 0.065 mV at the three corners. Two other crossings give 0.119 and 0.121 mV. The raised input common mode that would cure it is not built.
- The curvature correction tilts VREF by +5.7 ppm/C at res high and -12.9 ppm/C at res low on its own (vref bench on the extracted core at the tt process with res and cap high and low, revision 4308e28, against the core before the correction), more than its 3 ppm/C budget, because the kit moves the body of res_high_po and its contact heads by different amounts between the res corners. That tilt opposes the core's own, and the box tempco at tt with res high and low was 5.4 and 8.3 ppm/C (vref bench on the extracted core, revision 4308e28, before the last centring of R2).
- The correction rests on the kit's model of the contact head, which the combined models give no temperature coefficient. The kit's other model library gives the head one, so measured silicon may need a different head share in R1.

The figures here are simulations. Noise is not characterised, since ngspice's devices are silent in transient and the clocked comparator has no periodic noise analysis.
