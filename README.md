# isard-telemetry

isard-telemetry is a 10-bit, 50 kS/s charge-redistribution SAR ADC on SKY130 for reading supply-droop and thermal-diode voltages in a radiation-tolerant small-satellite processor.
A single-ended binary-weighted array of cap_mim_m3_1 units samples the input on its bottom plates while a plain NMOS holds the top plate at vcm, and the opening of that NMOS sets the sampling instant.
A pfet_01v8_lvt StrongARM latch compares the top plate with vcm.
At power-up the sequencer shorts the comparator inputs to vcm through the sampling sequence, searches an 8-bit capacitive trim code on the latch nodes and stores it, and then converts continuously.
The two nodes that could turn a switch on mid-conversion (sgate and the boosted gate vg) have low-impedance pull-downs and added load, so a single-event strike leaves the held charge intact.
Every device is a 1.8 V device and no block draws static bias current.

## Block diagram

```
 vin ─1k─┬──────────────┐                       ┌──────── sample_driver ── sgate ─┐
         │       gate_generator ── vg ──┐       │   (plain NMOS: top ── vcm)       │
         │          ▲ clk, track        │       │                                  │
         └──── bit_switch ×11 ◄─────────┘ bot[10:0] ── cdac ── top ───┬── comparator ── out ──┐
 vref ─────────┘    ▲ track, bit[9:0]                                  │   inn ── vcm         │
                    │                                 trim_array ── lat_p, lat_n             │
                    └──── sequencer (SystemVerilog) ◄── clk, rst_n ◄──────────────────────────┘
```

## Results

RESULTS_TABLE

## Setting up

The project needs the tools of the `chip` machine on PATH: ngspice 45 with XSPICE d_cosim for Icarus, xschem, Icarus Verilog, Yosys, OpenSTA (`sta`), OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK in `$PDK_ROOT`, and the project's sign-off tool `signoff`.
Only a `signoff run` whose last line reads SIGNOFF PASS is signed off.
A run that ends SIGNOFF OPEN has every failure listed in `signoff/pending`.

The converter runs at the typical corner and prints its codes with:

```
make convert-tt
```

The tests pass with:

```
make test
```

## Layout of the tree

The table below gives the folders.

| Folder | Content |
|---|---|
| cells/ | one xschem schematic for each analog cell |
| netlist/ | the converter above the cells, and the sequencer's co-simulation netlist |
| rtl/ | the sequencer in SystemVerilog |
| benches/ | ngspice decks of the benches |
| isard/ | measurements and command benches in Python |
| flow/ | the sequencer's OpenROAD flow |
| signoff/ | sign-off configuration, the copy of the locked limits, and the open items |
| tests/ | tests of the measurements and the logic |
| doc/ | datasheet sections, design notes and the plan review record |
