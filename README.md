# isard-telemetry

isard-telemetry is a 10-bit, 50 kS/s charge-redistribution SAR ADC on SKY130 for reading supply-droop and thermal-diode voltages in a radiation-tolerant small-satellite processor.
A single-ended binary-weighted array of cap_mim_m3_1 units samples the input on its bottom plates while a plain NMOS holds the top plate at vcm, and the opening of that NMOS sets the sampling instant.
A pfet_01v8_lvt StrongARM latch compares the top plate with vcm.
At power-up the sequencer shorts the comparator inputs to vcm through the sampling sequence, searches an 8-bit capacitive trim code on the latch nodes and stores it, and then converts continuously.
Each frame resets the DAC, closes the top-plate switch and starts tracking on three different clock edges, and a shared track timing cell orders every DAC change so that the plates that go down move before the plates that go up.
The two nodes that could turn a switch on mid-conversion (sgate and the boosted gate vg) have low-impedance pull-downs and added load, so a single-event strike leaves the held charge intact.
Every device is a 1.8 V device and no block draws static bias current.

## Block diagram

```
 vin ─1k─┬──────────────┐                       ┌──────── sample_driver ── sgate ─┐
         │       gate_generator ── vg ──┐       │   (plain NMOS: top ── vcm)       │
         │          ▲ clk, track        │       │                                  │
         └──── bit_switch ×11 ◄─────────┘ bot[10:0] ── cdac ── top ───┬── comparator ── out ──┐
 vref ─────────┘    ▲ hold, hold_n, bit[9:0]                           │   inn ── vcm         │
                    │                                 trim_array ── lat_p, lat_n             │
               track_timing ◄── clk, track                                                   │
                    │ clk_late                                                               │
                    └──── sequencer (SystemVerilog) ◄── clk, rst_n ◄──────────────────────────┘
```

## Results

The table below gives the main figures; the datasheet (section 5) gives each row at every corner with its run and view.
"Extracted core" means the comparator, trim array, gate generator and sample driver extracted from their layouts, with the bit switches, the track timing cell and the capacitor array as schematics with estimated wire loads.
Rows not met or not built yet are listed in `signoff/pending`.
"Clean-clone CI run" is a whole `.ci/run` of commit ee3ffa9 on a clean clone with an empty home folder, which took 20 minutes (design notes, section 6).

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| dc_error_typical, dc_error | at most 3 LSB | 0 LSB at ss_cold and ss_hot, 1 LSB at tt and ff_hot | convert, clean-clone CI run | extracted core |
| calibration_cycles | at most 64 cycles | 51 at every corner | convert, clean-clone CI run | extracted core |
| strike_250fc | at least 14 of 16 codes | 14 at tt and ss_hot | strike, clean-clone CI run | extracted core |
| strike_500fc (stretch) | at least 14 of 16 codes | 14 at tt and ss_hot | strike, clean-clone CI run | extracted core |
| power | under 12 uW | 7.59 uW (3.46 analog, 4.14 sequencer from its routed netlist) | power, tt, clean-clone CI run | extracted core, routed sequencer |
| offset_trimmed | at most 2 mV | 0 to 0.4 mV at tt, ss_cold, ss_hot and ff_hot (16 samples each) | trim, clean-clone CI run | extracted comparator and trim array |
| offset_untrimmed (reported) | none | sigma 8.8 mV at tt, 5.4 mV at ss_cold, 9.7 mV at ss_hot, 16.5 mV at ff_hot (sample standard deviation of 16) | trim, clean-clone CI run | extracted comparator and trim array |
| input_switch_on | at most 0.5 LSB | 0.0023 to 0.0029 LSB at tt, ss_cold, ff_hot (1.62 V, -40 C) | track, clean-clone CI run | extracted gate generator and sample driver |
| gate_startup | at most 12 cycles | 1.95 to 2.20 cycles at every corner | track, clean-clone CI run | extracted gate generator and sample driver |
| trim_step, trim_range (own rows) | at most 1 mV, at least 25 mV | 0.56 mV at ff_hot, 33.1 mV at ss_cold | trim_span, clean-clone CI run | extracted comparator and trim array |
| stress_margin (own row) | at least 0 V | -0.52 V at tt, -0.49 V at ss_cold, -0.51 V at ss_hot, -0.50 V at ff_hot, not met | convert, clean-clone CI run | extracted core |
| cell rows | see the datasheet, section 9 | all met at tt, ss_cold, ff_hot | each cell's configuration | extracted cells |
| sndr (and sndr_stretch) | at least 55 dB (58 dB) | 61.27 dB at ff_hot, the lowest of the four corners | model, clean-clone CI run | model on block runs of the extracted core |
| model_agreement | at most 1 LSB | 0 at ss_cold and ss_hot, 1 at tt and ff_hot | convert, clean-clone CI run | model against the extracted core |

## Setting up

The project needs these tools on PATH: ngspice 45 with XSPICE d_cosim for Icarus, xschem, Magic and netgen, KLayout with its Python module (for the layout plots), Icarus Verilog, Yosys, OpenSTA (`sta`), python3 with its venv module, OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, and the project's sign-off tool `signoff`.
The Makefile takes `/opt/pdk` for `PDK_ROOT` when the environment has none and exports it with `PDK`, because Magic's start-up file reads the kit's location from the environment.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.
The checkout must lie in a folder whose path is in lower case, because ngspice folds the path of the co-simulated sequencer to lower case.

The converter runs at the typical corner, on the extracted core, and prints its codes with:

```
make convert-tt
```

It prints each row that the convert bench holds and exits non-zero when one of them is missed; today that is stress_margin, listed in `signoff/pending`.

The tests pass with the command below, which first builds the cells, the layouts and the sequencer, and installs pytest into a virtual environment under `build/`:

```
make test
```

Runs outside CI, whose results are recorded in the design notes, are `make strike-sweep`, `make offset-64`, `make crossings` and `make model-records` (the model bench at every corner and the model's long linearity and spectrum records).
The datasheet's plots are written by `make layout-png`, `make schematic-png` (xschem and `rsvg-convert` from Debian's librsvg2-bin) and `make datasheet-plots` (matplotlib, installed by the target into its own virtual environment, from the runs of `make model-records` and `make offset-64`).

## Layout of the tree

The table below gives the folders.

| Folder | Content |
|---|---|
| cells/ | one xschem schematic for each analog cell, and a Magic script for each drawn cell |
| netlist/ | the converter above the cells, and the sequencer's co-simulation netlist |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks of the benches |
| isard/ | measurements, command benches and the converter model in Python |
| flow/ | the sequencer's OpenROAD flow |
| signoff/ | sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the measurements and the logic |
| doc/ | datasheet sections, design notes and the plan review record |
