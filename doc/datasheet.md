# junctionref datasheet

junctionref is a 1.2 V bandgap reference with two 5 uA bias outputs for SKY130. A PNP core with an 8:1 emitter ratio and res_high_po resistors (R2/R1 = 9.375) gives VREF as VBE of Q3 plus R2/R1 times the PTAT difference of Q1 and Q2. A two-stage Miller amplifier with an nfet_01v8_lvt input pair holds the two branch nodes x and y equal. The amplifier's offset reaches VREF multiplied by the core's gain of about 10, so a 6-bit current DAC in the amplifier's first-stage load cancels it. At every power-up a small controller shorts the amplifier's inputs, holds the loop, and searches the code at which a StrongARM comparator reads the amplifier's output as balanced. No fuse trim is needed at test.

A PMOS bank on pg feeds the three core branches, the amplifier's tail and a low-voltage cascode mirror that sinks the two bias currents. A start-up block leaves the zero-current and the full-current states, and its supply detector, with a PNP threshold of its own, holds the controller in reset until the supply is valid.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | analog and logic | 1.62 to 1.98 V |
| vss | supply | analog and logic | ground |
| vref | output | analog | reference voltage, drives 10 pF |
| ibias1 | output | analog | 5 uA sink, into a load at vdd |
| ibias2 | output | analog | 5 uA sink, into a load at vdd |
| clk | input | logic | 1 MHz calibration clock |
| done | output | logic | high once calibration has finished and VREF has settled |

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

Each bias output is loaded in the benches by a diode-connected pfet_01v8 of W/L = 4/2 to vdd. The corners of every figure are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C), with 20 mismatch samples where a row has samples.

## Calibration

After the supply detector's rising trip, supply_ok releases the controller's reset. The controller waits for core_ok and eight clock cycles, sets hold and short, and runs six trials, each at its code minus one half step, so that the search returns the code nearest the null. The loop then settles for eight cycles on that code, and four more trials search code - 8 to code + 7, clamped to the DAC, with the loop at its new current. done rises at the end. The whole sequence takes about 65 us from the start of a 1 us ramp. A drop of supply_ok at any time restarts it.

## Results

Every figure below comes from the committed table of one CI run. The table is written into this file and into the README by `tools/datasheet_tables.py`, so each figure is typed once. The calibration column says whether the figure is taken before calibration (at mid code) or after it. The netlist column says what was simulated. In the rows marked "extracted core, other blocks schematic" the bandgap core comes from its extracted layout, and the amplifier, bias block, start-up block and comparator from their schematics.

<!-- results table, written by tools/datasheet_tables.py from runs/signoff_table.md -->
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

where dVBE is PTAT with a small quadratic correction, VBE3 follows VG0 + (T/T0)(VBE0 - VG0) - eta VT ln(T/T0), and R1 and R2 carry first and second order temperature coefficients. Vnull is the amplifier's null at mid code with its drift, plus the trim step times a cubic shape in the code. The settled code is the floor of the code at which the held null, as the comparator sees it with the half step, crosses zero, clamped to 0 and 63. The parameters offset, offset_t1, offset_held and trim_gain add one part's mismatch.

The model bench (`benches/model_compare.py`) fits every parameter at each corner from block runs of the same corner: the core alone with forced branch currents of 5 and 6 uA from -40 to 125 C, and the amplifier's nulls at nine codes at -40, 27 and 125 C with pg held at its closed-loop level, and at the held point at 27 C. It then calibrates the whole circuit on transistors at 27 C and compares VREF at -40, 27 and 125 C with the same code. The model does not carry the mismatch of the PMOS bank, so a bank whose branches differ moves the transistors and not the model, and the model_vref row fails. The planted fault bank_branch_c_wide shows this.

`make yield-200` draws 200 parts a corner from the amplifier's own seeded runs and runs them through the model's calibration and a temperature sweep. Its record is `runs/yield_200.md`, and its histograms are below.

![Yield of 200 parts on the model](yield_200.png)

## Limits of this datasheet

Items that are not met or not built are listed in `signoff/pending`, which CI prints. The figures here are simulations. Noise is not characterised, since ngspice's devices are silent in transient and the clocked comparator has no periodic noise analysis.
