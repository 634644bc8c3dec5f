# junctionref

junctionref is a 1.2 V bandgap reference for SKY130 with two 5 uA bias outputs, made for a microcontroller platform. Its error amplifier carries a 6-bit trim DAC, and at every power-up a small controller searches the code that nulls the amplifier's offset at the loop's own operating point. The offset reaches VREF multiplied by the core's gain of about 9.2 (the model bench's offset_gain, printed in `runs/signoff_table.md`), so this calibration, not a fuse trim at test, sets the accuracy of the part.

The analog blocks are hand-written SPICE subcircuits on the kit's devices. The controller is synthesisable SystemVerilog, and in the whole-circuit benches it runs against the transistors through ngspice's d_cosim with a Verilator model.

## Block diagram

```
                ┌────────────┐  pg   ┌──────────────┐ a, b, c ┌──────────────┐
  startup ─────►│            ├──────►│ bias         ├────────►│ bgr_core     ├──► vref
  kick,         │ error_amp  │       │ PMOS bank,   │         │ Q1, Q2 (8x), │
  supply_ok,    │ trim DAC,  │◄──────┤ pg capacitor,├──► ibias1, ibias2     │
  core_ok       │ switches   │ iref  │ trim ref     │         │ Q3, R1, R2,  │
                │            │◄─── x, y, input pair ──────────┤ input pair   │
                └──┬─────────┘       └──────────────┘         └──────────────┘
           amp_out │   ▲ trim, hold, short
                   ▼   │
                ┌────────────┐ cmp   ┌─────────────────┐
        pg ────►│ comparator ├──────►│ junctionref_cal │◄── clk, supply_ok, core_ok
                └────────────┘◄──────┤ SAR search      ├──► done, code
                          strobe     └─────────────────┘
```

| Block | File | Contents |
|---|---|---|
| bgr_core | `cells/bgr_core.spice`, drawn by `layout/bgr_core.py` | Q1, Q2 (8 units), Q3 and dummies in a 5 x 5 common-centroid array; R1 of 72 short, wide res_high_po segments whose contact heads correct VREF's curvature, spread through R2's row of long segments with end dummies; the NMOS input pair as a common-centroid quad with dummies |
| error_amp | `cells/error_amp.spice` | first-stage load, second stage and hold-mode replica from one low-threshold unit, Miller compensation, the trim DAC (typed out by `cells/trim_dac.py`) with its centring unit and half-step cell, hold and short switches, the amplifier's tail and sink lines |
| comparator | `cells/comparator.spice` | StrongARM with pfet_01v8_lvt inputs and an SR latch |
| startup | `cells/startup.spice` | two-sided current sense (a kick below the window, both edges for core_ok), supply detector with a PNP threshold of its own and hysteresis, pg floor comparator, supply_ok and core_ok |
| bias | `cells/bias.spice` | PMOS bank on pg with copies of R2 under branches a and b (typed out by `cells/r2_copies.py`), pg capacitor, trim reference, low-voltage cascode output mirror sized for the hot overdrive |
| analog top | `cells/junctionref_analog.spice` | the five blocks, the sky130_fd_sc_hd buffers on the controller's lines, and the power-up default of supply_ok |
| controller | `rtl/junctionref_cal.sv` | reset on supply_ok, start on core_ok, 8-cycle wait, hold, short, six trials at code minus one half, 8-cycle settle on that code, four trials over code - 8 to code + 7, 12 cycles for VREF to recover, done, clock stopped by a kit clock gate |
| model | `model/junctionref.va`, fitted by `benches/model_compare.py` | static Verilog-A model of the calibrated part, with the settled code as a function of the held null |
| flow | `flow/config.mk`, `flow/constraint.sdc`, `flow/run.py` | the controller through the kit's stock OpenROAD flow on sky130hd, timed at its slow and fast corners with a 5% derate |

## Results

Every figure below comes from the CI run named above the table (`.ci/run` on a clean clone, `signoff run signoff/junctionref.toml` whole), whose table is committed as `runs/signoff_table.md`. `tools/datasheet_tables.py` writes this table and the fuller one in the datasheet (`doc/datasheet.md`) from that file, which also marks each figure as before or after calibration and names its netlist. The runs cover tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C). Rows with mismatch samples take 20 of them, at all three corners for the residual offset, the VREF window and the amplifier's offset before calibration, and at tt alone for the others (the input pair's sigma, the tempco over seeds and the detector's trips), as each row's "Where" column in `runs/signoff_table.md` shows.

<!-- results table, written by tools/datasheet_tables.py from runs/signoff_table.md -->

Figures of the CI run of revision e99f335 (`runs/signoff_table.md`), rows with a limit.

| Figure | Limit | Range | Unit | Netlist | Status |
|---|---|---|---|---|---|
| Calibrated and within 2 mV of final VREF, from a 1 us supply ramp (transistors) | at most 100 | 74.506 to 80.506 | us | extracted core, other blocks schematic | met on the schematic |
| Start-up: VREF settled within 1.14 to 1.26 V from a 1 us ramp, from the zero-current and the full-current state (transistors) | at most 100 | 9.4508 to 21.717 | us | extracted core, other blocks schematic | met |
| Supply current after calibration, including both bias outputs (transistors) | at most 100 | 61.886 | uA | extracted core, other blocks schematic | met on the schematic |
| Bias output current, each output (transistors) | at least 4.75, at most 5.25 | 5.1581 | uA | extracted core, other blocks schematic | met on the schematic |
| Residual amplifier offset after calibration, magnitude (schematic) | at most 1 | 0.0011265 to 0.54592 | mV | extracted core, other blocks schematic | met on the schematic |
| Input pair offset, standard deviation (schematic) | at most 4 | 1.9151 | mV | extracted core, other blocks schematic | met on the schematic |
| Trim span from mid code to each end, input-referred at the held operating point (transistors) | at least 16 | 19.984 to 21.901 | mV | extracted core, other blocks schematic | met on the schematic |
| VREF at 27 C after calibration at 27 C (schematic) | at least 1.14, at most 1.26 | 1.1999 | V | extracted core, other blocks schematic | met |
| Lowest VREF from -40 to 125 C after calibration at 27 C (schematic) | at least 1.14 | 1.1814 to 1.2117 | V | extracted core, other blocks schematic | met (stretch) |
| Highest VREF from -40 to 125 C after calibration at 27 C (schematic) | at most 1.26 | 1.184 to 1.2165 | V | extracted core, other blocks schematic | met (stretch) |
| Box-method tempco from -40 to 125 C, calibrated at 27 C (extracted core) | at most 75 | 3.0383 to 7.5427 | ppm/C | extracted core, other blocks schematic | met |
| Box-method tempco over 20 mismatch seeds (extracted core) | at most 60 | 4.2601 to 27.474 | ppm/C | extracted core, other blocks schematic | met (stretch) |
| DC PSRR (transistors) | at least 40 | 66.322 to 70.759 | dB | extracted core, other blocks schematic | met on the schematic |
| DC PSRR at typical (transistors) | at least 50 | 70.759 | dB | extracted core, other blocks schematic | met on the schematic (stretch) |
| Core loop phase margin with 10 pF on VREF (transistors) | at least 50 | 65.223 to 68.367 | deg | extracted core, other blocks schematic | met on the schematic |
| Verilog-A model against transistors, same code, at -40, 27 and 125 C (model) | at most 1 | 0.0847 to 0.0888 | mV | model against extracted core, other blocks schematic | met on the schematic |
| Self-checking bench around the model, failed checks | at most 0 | 0 |  | RTL with a behavioural amplifier | met |
| Self-checking bench around the model, cases run | at least 64 | 263 |  | RTL with a behavioural amplifier | met |
| Icarus reset test, outputs unknown after reset | at most 0 | 0 |  | RTL with a behavioural amplifier | met |
| Routed controller, DRC and antenna violations | at most 0 | 0 |  | routed controller netlist | met |
| Worst setup slack at slow and fast corners, 5% derate | at least 0 | 796.12 | ns | routed controller netlist | met |
| Worst hold slack at slow and fast corners, 5% derate | at least 0 | 0.1084 | ns | routed controller netlist | met |
| VREF when done rises less its final value, magnitude, from a 1 us supply ramp (transistors) | at most 2 | 2.45e-05 to 0.00194 | mV | extracted core, other blocks schematic | met on the schematic |
| supply_ok first stands above half the supply this long after the supply passes 1.44 V on the 1 us ramp, every sample counted, so that the controller leaves reset at a working logic supply (transistors) | at least 0 | 3060.1 to 8129.6 | ns | extracted core, other blocks schematic | met on the schematic |
| Box-method tempco with the curvature correction, calibrated at 27 C (extracted core) | at most 10 | 3.0383 | ppm/C | extracted core, other blocks schematic | met |
| Box-method tempco with the curvature correction, calibrated at 27 C (extracted core) | at most 15 | 4.3436 to 7.5427 | ppm/C | extracted core, other blocks schematic | met |
| Box-method tempco with the curvature correction over 20 mismatch seeds at every corner, printed against its 40 ppm/C target (extracted core) | at most 40 | 2.6193 to 33.931 | ppm/C | extracted core, other blocks schematic | met (stretch) |
| Largest change of each bias output's current from its value at a pin voltage of 1.0 V, over pin voltages from 0.35 V to the supply, at mid code (transistors) | at most 1 | 0.11552 to 0.19224 | % | extracted core, other blocks schematic | met on the schematic |
| Overshoot of the amplifier's current-floor follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 0 to 1.4879e-11 | % | extracted core, other blocks schematic | met on the schematic |
| Overshoot of the trim reference's follower loop on a 20 nA step, 10% being a second-order loop's at 59 deg of phase margin (transistors) | at most 10 | 0.00034827 to 0.0014007 | % | extracted core, other blocks schematic | met on the schematic |
| VREF when done rises less its final value, magnitude, over the seeds (transistors) | at most 2 | 1.2106e-05 to 0.0025035 | mV | extracted core, other blocks schematic | met on the schematic |
| Start-up from VREF held near 1.6 V by about twice the nominal bank current, the slowest state to leave: VREF settled within 1.14 to 1.26 V after the hold lets go (transistors) | at most 100 | 8.8734 to 30.942 | us | extracted core, other blocks schematic | met |
| Zero-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off (transistors) | at least 10 | 30.169 to 94.49 | us | extracted core, other blocks schematic | met |
| Full-current state: VREF enters its window this much sooner than with the start-up circuit's pg drivers shifted off; the amplifier also leaves this state alone (transistors) | at least 2 | 10.836 to 13.02 | us | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: done after the start of the 1 us ramp (transistors) | at most 100 | 74.506 to 81.506 | us | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: VREF when done rises less its final value, magnitude (transistors) | at most 2 | 0.00013272 to 0.0036541 | mV | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected: sense level of core_ok's high-current edge over the sense's peak after the first hold (transistors) | at least 1.4 | 2.0941 to 3.9581 |  | extracted core, other blocks schematic | met |
| Power-up to a steady 1.57 V, just above the supply detector's rising trip, with +16 and -16 mV injected: done after the start of the 1 us ramp (transistors) | at most 100 | 74.506 to 81.506 | us | extracted core, other blocks schematic | met |
| Power-up to a steady 1.57 V with +16 and -16 mV injected: residual offset after calibration (transistors) | at most 1 | 0.09385 to 0.43402 | mV | extracted core, other blocks schematic | met |
| Power-up at 1.62 V with +16 and -16 mV injected into the input pair: residual offset after calibration (transistors) | at most 1 | 0.040427 to 0.791 | mV | extracted core, other blocks schematic | met |
| Rising trip of supply_ok on a 2 mV/us supply ramp, whole macro (transistors) | at most 1.62 | 1.5536 to 1.5616 | V | extracted core, other blocks schematic | met on the schematic |
| Rising trip less falling trip of supply_ok on a 2 mV/us supply ramp (transistors) | at least 20 | 52.508 to 54.347 | mV | extracted core, other blocks schematic | met on the schematic |
| Falling trip of supply_ok above the supply at which x - y leaves regulation by 1 mV, on a 2 mV/us down-ramp (transistors) | at least 0 | 204.17 to 261.71 | mV | extracted core, other blocks schematic | met on the schematic |
| Rising trip of the supply detector over mismatch, start-up block alone on a 1 mV/us ramp (schematic) | at most 1.62 | 1.5388 to 1.5801 | V | schematic, start-up block alone | met on the schematic |
| Rising trip of the supply detector over mismatch at 125 C, where the threshold is highest (schematic) | at most 1.62 | 1.5356 to 1.5812 | V | schematic, start-up block alone | met on the schematic |
| Falling trip of the supply detector over mismatch, above 1.40 V, the lowest supply at which calibration still works at slow_cold and fast_hot (schematic) | at least 1.45 | 1.4909 to 1.5312 | V | schematic, start-up block alone | met on the schematic |
| Rising trip less falling trip of the supply detector, start-up block alone on a 1 mV/us ramp (schematic) | at least 20 | 47.105 to 48.954 | mV | schematic, start-up block alone | met on the schematic |
| Falls of the supply detector's output after its rising trip and before the top of a 1 mV/us up-ramp, start-up block alone (schematic) | at most 0 | 0 |  | schematic, start-up block alone | met on the schematic |
| Largest less smallest x - y from -40 to 125 C at mid code, closed loop, hold and short low, each temperature powered up on its own and read 45 to 60 us in (extracted core) | at most 0.1 | 0.042787 to 0.06465 | mV | extracted core, other blocks schematic | met |

<!-- end of results table -->

In every bench that holds the bandgap core, the core is simulated from its extracted netlist and the amplifier, bias, start-up block and comparator from their schematics. The trip rows of the start-up block alone run its schematic. The model row compares the Verilog-A model with those transistors, and the flow rows come from the routed controller. What is not built, and every figure not yet met, is listed in `signoff/pending`, which CI prints. The 1 ms supply ramp at three corners is recorded in `runs/ramp_1ms.txt`, and the shortest bench of each block at the crossings of the ranges in `runs/crossings.md`. Design failures met on the way are in `doc/failures.rst`, and the reviews with the tests that now cover each finding are in `doc/design_review.rst`.

The power-up plot below was made by `make datasheet` from the CI run named in the table (the powerup bench at tt, with the bandgap core from its extracted netlist), and the layout plot by `make layout-plot`. The datasheet carries the other curves.

![Power-up at typical](doc/powerup.png)

![Drawn core](doc/bgr_core_layout.png)

## Setup and use

You need ngspice with d_cosim and vlnggen, Verilator, Icarus Verilog, make, a C++ compiler, Python 3 with numpy, scipy, pytest and matplotlib, OpenVAF for the model, Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` (by default `/opt/orfs/flow`) for the controller's flow, a Python with KLayout's klayout module (`$PYTHON_EXE`, by default `/opt/eda/bin/python3`) for the layout, the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Run the main job, the power-up transient of the whole circuit at typical on the embedded default, with:

    python3 -m pip install numpy scipy pytest matplotlib && make run

It builds the controller's Verilator library, draws the core, runs the powerup bench through `signoff sim`, prints VREF, the code and the settle time, and writes `build/run/powerup.png`.

Pass the tests with:

    make cosim layout model && python3 -m pytest && signoff run signoff/core.toml && signoff run signoff/junctionref.toml

The first configuration holds the drawn core to its DRC, LVS and tempco rows, and the second runs every bench of the whole circuit with the extracted core. This is what `.ci/run` runs, after it installs what it needs. `.ci/run` also prints `signoff/pending` and its own wall time.

## Other targets

| Target | What it does |
|---|---|
| `make cosim` | builds `build/cosim/junctionref_cal_cosim.so` with `ngspice vlnggen` |
| `make cosim-smoke` | runs the controller alone against a comparator stand-in in ngspice |
| `make logic` | runs the controller's self-checking bench and the Icarus reset test |
| `make ramp-1ms` | runs the whole circuit from a 1 ms supply ramp at tt, slow_cold and fast_hot and writes `runs/ramp_1ms.txt` |
| `make layout` | draws the core into `build/gds/bgr_core.gds` |
| `make layout-plot` | draws the core and writes `doc/bgr_core_layout.png` |
| `make crossings` | runs the shortest bench of each block at the crossings of the ranges and writes `runs/crossings.md` |
| `make test` | runs pytest on the measurements and tools |
| `make datasheet REVISION=rev SPEC=folder` | writes the datasheet's curves from a CI run's spec folder and the results tables of the README and the datasheet from `runs/signoff_table.md` |
| `make model` | compiles `model/junctionref.va` with OpenVAF into `build/model/junctionref.osdi` |
| `make yield-200` | runs 200 parts a corner through calibration on the model and writes `runs/yield_200.md` and `doc/yield_200.png` |
