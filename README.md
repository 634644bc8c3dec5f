# junctionref

junctionref is a 1.2 V bandgap reference for SKY130 with two 5 uA bias outputs, made for a microcontroller platform. Its error amplifier carries a 6-bit trim DAC, and at every power-up a small controller searches the code that nulls the amplifier's offset at the loop's own operating point. The offset reaches VREF multiplied by the core's gain, 9.8 to 9.9 in power-up runs of the whole circuit with an offset injected (schematic, revision 61d285c), so this calibration, not a fuse trim at test, sets the accuracy of the part.

The analog blocks are hand-written SPICE subcircuits on the kit's devices. The controller is synthesisable SystemVerilog, and in the whole-circuit benches it runs against the transistors through ngspice's d_cosim with a Verilator model.

## Block diagram

```
                ┌────────────┐  pg   ┌──────────────┐ a, b, c ┌──────────────┐
  startup ─────►│            ├──────►│ bias         ├────────►│ bgr_core     ├──► vref
  kick, push,   │ error_amp  │       │ PMOS bank,   │         │ Q1, Q2 (8x), │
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
| bgr_core | `cells/bgr_core.spice`, drawn by `layout/bgr_core.py` | Q1, Q2 (8 units), Q3 and dummies in a 5 x 5 common-centroid array, R1 and R2 as res_high_po unit segments in one interleaved row with end dummies, the NMOS input pair as a common-centroid quad with dummies |
| error_amp | `cells/error_amp.spice` | first-stage load, second stage, Miller compensation, the trim DAC with its centring unit and half-step cell, hold and short switches, the amplifier's tail and sink lines |
| comparator | `cells/comparator.spice` | StrongARM with pfet_01v8_lvt inputs and an SR latch |
| startup | `cells/startup.spice` | two-sided current sense (kick and push), supply detector with a PNP threshold of its own and hysteresis, pg floor comparator, supply_ok and core_ok |
| bias | `cells/bias.spice` | PMOS bank on pg, pg capacitor, trim reference, bias output mirror |
| analog top | `cells/junctionref_analog.spice` | the five blocks and the sky130_fd_sc_hd buffers on the controller's lines |
| controller | `rtl/junctionref_cal.sv` | reset on supply_ok, start on core_ok, 8-cycle wait, hold, short, six trials at code minus one half, 8-cycle settle on that code, four trials over code - 8 to code + 7, done |

## Results

Every figure below comes from the CI run of revision 19a8edf (`.ci/run` on a clean clone, `signoff run signoff/junctionref.toml` whole), whose table is committed as `runs/signoff_table.md`. The runs cover tt, slow_cold (ss, 1.62 V, -40 C) and fast_hot (ff, 1.98 V, 125 C), with 20 mismatch samples at each corner where the row has samples. The bandgap core is drawn and simulated from its extracted netlist in every bench; the other blocks are schematics of kit transistors, with the controller through d_cosim where the bench needs it. There is no model yet.

| Figure | Specification | Range over the corners | Worst, where | Source |
|---|---|---|---|---|
| VREF after calibration at 27 C | 1.14 to 1.26 V | 1.2331 V | tt | extracted core, other blocks schematic |
| VREF, -40 to 125 C, 60 seeded runs | within 3% of typical | 1.2132 to 1.2557 V, at most 1.83% from typical (the run's goal figure vref_spread_pct) | tt sample 15 | extracted core, other blocks schematic |
| Box tempco, -40 to 125 C, calibrated at 27 C | at most 75 ppm/C | 24.7 to 29.7 ppm/C | fast_hot | extracted core, other blocks schematic |
| Box tempco over 20 seeds (stretch) | at most 60 ppm/C | 13.1 to 62.8 ppm/C, 1 of 20 above | tt sample 6 | extracted core, other blocks schematic |
| Residual offset after calibration, 60 runs | at most 1 mV | 0.001 to 0.565 mV | fast_hot sample 9 | extracted core, other blocks schematic |
| Residual offset with +16 and -16 mV injected, 1.62 V | at most 1 mV | 0.0006 to 0.842 mV | slow_cold | extracted core, other blocks schematic |
| Offset before calibration, mid code, 60 runs | none | -4.80 to 3.00 mV, sigma 2.03 to 2.06 mV | | extracted core, other blocks schematic |
| Input pair offset, sigma of 20 seeds | at most 4 mV | 1.92 mV | tt | extracted core, other blocks schematic |
| Trim span from mid code, nearer end | at least 16 mV | 21.3 to 23.0 mV | tt | extracted core, other blocks schematic |
| Power-up to calibrated and settled, 1 us ramp | at most 100 us | 64.1 to 67.4 us | slow_cold | extracted core, other blocks schematic |
| Power-up with +16 and -16 mV injected, 1.62 V, done | at most 100 us | 64.5 to 67.5 us | tt | extracted core, other blocks schematic |
| Start-up from zero and from full current | at most 100 us | 9.2 to 26.2 us | tt | extracted core, other blocks schematic |
| Supply current after calibration | at most 100 uA | 61.7 uA | tt | extracted core, other blocks schematic |
| Bias output current, each | 4.75 to 5.25 uA | 5.10 uA | tt | extracted core, other blocks schematic |
| DC PSRR at mid code | at least 40 dB | 56.2 to 62.3 dB | slow_cold | extracted core, other blocks schematic |
| Loop phase margin, 10 pF on VREF | at least 50 deg | 75.1 to 79.5 deg | fast_hot | extracted core, other blocks schematic |
| Supply detector rising trip, whole macro | at most 1.62 V | 1.552 to 1.560 V | tt | extracted core, other blocks schematic |
| Supply detector rising trip, 20 seeds at 27 C and at 125 C | at most 1.62 V | 1.540 to 1.582 V | tt, 125 C | schematic, start-up block alone |
| Supply detector falling trip, 20 seeds | at least 1.45 V | 1.497 to 1.536 V | tt | schematic, start-up block alone |
| Controller bench | no failure, 64 cases or more | 0 failures in 263 cases | one run, no corners | model (the RTL around a behavioural amplifier and comparator) |

In the benches marked extracted core, the bandgap core is simulated from its extracted netlist and the amplifier, bias, start-up block and comparator from their schematics. The two trip rows marked schematic run the start-up block alone. What is not built, and every figure not yet met, is listed in `signoff/pending`, which CI prints. The 1 ms supply ramp at three corners is recorded in `runs/ramp_1ms.txt`, and the shortest bench of each block at the crossings of the ranges in `runs/crossings.md`. Design failures met on the way are in `doc/failures.rst`, and the reviews with the tests that now cover each finding are in `doc/design_review.rst`.

The power-up plot below was made by `make run` (the powerup bench at tt) on revision 37ced75, with the bandgap core from its extracted netlist, and the layout plot by `make layout-plot`.

![Power-up at typical](doc/powerup_tt.png)

![Drawn core](doc/bgr_core_layout.png)

## Setup and use

You need ngspice with d_cosim and vlnggen, Verilator, Icarus Verilog, make, a C++ compiler, Python 3 with numpy, scipy, pytest and matplotlib, a Python with KLayout's klayout module (`$PYTHON_EXE`, by default `/opt/eda/bin/python3`) for the layout, the SKY130 PDK under `$PDK_ROOT` (with `PDK=sky130A`), and `signoff`, the project's sign-off command. `signoff` is a tool that the project needs and does not contain. Its last line is its verdict, and only SIGNOFF PASS is signed off.

Run the main job, the power-up transient of the whole circuit at typical on the embedded default, with:

    python3 -m pip install numpy scipy pytest matplotlib && make run

It builds the controller's Verilator library, draws the core, runs the powerup bench through `signoff sim`, prints VREF, the code and the settle time, and writes `build/run/powerup.png`.

Pass the tests with:

    make cosim layout && python3 -m pytest && signoff run signoff/core.toml && signoff run signoff/junctionref.toml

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
