=============================================================================
Input network
=============================================================================

1. Design
=========

The input network samples vin on the bottom plates of the capacitor DAC while
the top plate is held at vcm. It contains five cells: the bootstrapped gate
generator, the track timing cell, eleven copies of bit_switch (bits 9 to 0 and
the dummy), the sample driver with the top-plate switch, and the cdac.

The gate generator follows Abo and Gray. While track is low, a clock booster
clocked by clk lifts the gate of Mcharge so that the boost capacitor Cboot is
charged to vdd, and cap_bot is held at vss. The booster runs from the supply
ramp on, so Cboot is full before the first track phase. When track rises, Mkick
pulls slow_gate to cap_bot, and the long-channel Mslow charges vg from cap_top
at a near-constant current, so the input switches turn on over 190 ns (ff_hot)
to 555 ns (ss_cold) and the plates follow vg slowly. cap_bot is released once
vg is one threshold up (seen on pull_mid), Minput lifts cap_bot to vin, and the
full-strength Mpass takes over when gate_p falls, so vg settles near
vin + 0.9 vdd with a strong path to Cboot. When track falls, vg is pulled to
vss through the cascoded pull-down (Mcascode gated by vdd, Mpull) within 3 ns.

The track timing cell makes the two delays of the DAC switching once for all
bit switches. The hold line falls within a few ns of track rising, so every
plate breaks from vref or ground before vg rises, and rises 22 to 35 ns after
track falls, once vg is down, so every plate makes at once; hold_n follows hold
by one stage. The order delay makes clk_late, which the sequencer uses to move
the plates that go up one delay after the plates that go down (sequencer
datasheet, section 1). Both slow edges discharge a MIM capacitor through an
NMOS current limiter of L = 8 um and are read by short-channel gates, because a
chain of long-channel inverters kicks its own nodes past the rails.

Each bit_switch connects its bottom plate to vin through an NMOS whose gate is
vg. After the sampling instant the reference PMOS or the ground NMOS takes
over, enabled by hold and hold_n. The sample driver turns the top-plate NMOS on
while sample is high, and its output sgate is a port.

2. Ports
========

The gate generator has the ports below, in subcircuit order.

====== ========= ==================================================
Port   Direction Description
====== ========= ==================================================
vdd    supply    1.62 to 1.98 V
vss    supply    ground
clk    in        converter clock, runs the booster while track is low
track  in        high during the track phase
vin    in        analog input, 0 to 1.5 V
vg     out       boosted gate of the eleven input switches
====== ========= ==================================================

The bit switch has the ports below, in subcircuit order.

====== ========= ==================================================
Port   Direction Description
====== ========= ==================================================
vdd    supply    1.62 to 1.98 V
vss    supply    ground
vin    inout     analog input
vref   inout     1.5 V reference
vg     in        boosted gate from the gate generator
hold   in        high enables the reference or ground switch
hold_n in        complement of hold
bit    in        high puts the bottom plate on vref, low on ground
bot    inout     bottom plate of this bit's capacitors
====== ========= ==================================================

The track timing cell has the ports below, in subcircuit order.

======== ========= ==================================================
Port     Direction Description
======== ========= ==================================================
vdd      supply    1.62 to 1.98 V
vss      supply    ground
clk      in        converter clock
track    in        high during the track phase
clk_late out       clk delayed by the order delay, to the sequencer
hold     out       low from track rising to 22 to 35 ns after it falls
hold_n   out       complement of hold
======== ========= ==================================================

The sample driver has the ports below, in subcircuit order.

====== ========= ==================================================
Port   Direction Description
====== ========= ==================================================
vdd    supply    1.62 to 1.98 V
vss    supply    ground
sample in        high connects top to vcm; its fall is the sampling instant
top    inout     common top plate
vcm    inout     0.6 V top-plate common mode
sgate  out       gate of the top-plate switch
====== ========= ==================================================

The capacitor DAC has the ports top, b9 to b0, bd and vss. Bit bk carries 2^k
units and bd carries one dummy unit. The units of a bit are one cap_mim_m3_1
instance of 1 x 1 um with m = MF = 2^k, top plate (c0) on top, so the netlist
carries 11 capacitors instead of 1024. In the kit's combined models the
instance takes mult, not MF, so a mismatch run of the netlist draws one unit's
relative error for a whole bit and overstates the array's mismatch; the
converter model draws every unit from the kit's matching law. The schematic is
written by scripts/cdac_schematic.py and rebuilt by the rule in cdac.mk.

3. Sizes
========

The main devices and the reason for each size are listed below.

================ ================ ==========================================
Device           Size (W/L, um)   Reason
================ ================ ==========================================
Cboot            MIM 96 x 96      18.5 pF keeps vg - vin above 0.9 vdd with
                                  the slow path's pull-ups and the drawn
                                  wiring (0.912 at ff_hot)
Cpump, Cdivide   MIM 10x10, 3x3   boost below a full vdd to ease Mcharge
                                  gate stress; 10 um covers about 30 fF of
                                  drawn wiring on each boost node
Mcharge          2 / 0.15         refills Cboot within one clock half-cycle
Mslow            0.42 / 2         near-constant current into vg, a slow
                                  turn-on of the input switches
Mslow_hold       1 / 0.15, lvt    holds slow_gate on cap_bot at ff_hot
Mpass            2 / 0.15         full-strength path once vg has settled, so
                                  a strike on vg decays into Cboot
Mkeep            0.42 / 0.5       holds gate_p at cap_top until vg settles
Mgate_hold       1 / 1.5          wins only when vg nears cap_top
Mgate_up         0.5 / 0.5        turns Mpass off when vg falls
Mcascode         48 / 0.5         long L limits DIBL in its off state
Mpull            24 / 0.15        about 120 ohm with Mcascode at ss_hot
Cload (vg)       MIM 12 x 12      strike load, about 0.5 pF on vg in all
Chold, Crise,    MIM 9 x 9,       about 0.2 pF ramps of the hold and order
Cfall            9.7 x 9.7        delays, discharged through L = 8 limiters
Mswitch          8 / 0.15         low on-resistance, gate adds to vg load
Mref             5 / 0.35, lvt    tracks the ground switches over the
                                  corners, so the MSB plate makes with the
                                  others at track end
Mground          0.42 / 0.15      ten of them together match one Mref
Mlast_n          16 / 0.15        sgate pull-down of about 75 ohm
Cstrike (sgate)  MIM 14 x 14      strike load, about 0.5 pF on sgate in all
Mtop             2.5 / 0.5        L = 0.5 avoids the reverse short-channel
                                  threshold rise; W = 2.5 holds the top plate
                                  within 0.05 V at track start, and its
                                  leakage keeps the frame droop at 0.29 LSB
                                  at ff_hot
cdac unit        MIM 1 x 1        2.645 fF, 2.71 pF in all
================ ================ ==========================================

The cdac carries wire estimates to vss of 100 fF on top and 10 fF plus
0.25 fF per unit on each bottom-plate net, until the array is drawn.

4. Timing
=========

The track timing cell and the gate generator give the timing below, from the
design benches of the two cells (``signoff sim`` runs outside CI, schematic
track timing cell and drawn gate generator).

================================ ======= ======= =======
Figure                           ss_cold tt      ff_hot
================================ ======= ======= =======
clk to clk_late, rising (ns)     50.6    33.6    27.9
clk to clk_late, falling (ns)    43.2    31.0    26.9
track falls to hold rises (ns)   35.2    25.9    22.0
track rises to hold falls (ns)   3.3     1.7     1.0
vg rise, 10 to 90 % (ns)         555     298     190
================================ ======= ======= =======

Every internal node of the track timing cell stays within 0.1 V of the rails.
vg falls below 0.4 V within 3.1 ns of track falling, long before hold rises.

5. Results
==========

The gate generator and sample driver are extracted from their layouts, and the
bit switches, the track timing cell and the cdac are schematics with junction
areas and wire estimates, simulated in ngspice with the benches named below.
The track bench runs five frames from a supply ramp, with vin at 1.5, 0, 0.5,
1.0 and 1.5 V, and the bit lines follow the switch order (a line that goes high
40 ns after the clock edge). Its sampling error compares the sampled charge,
taken from V(top) - vcm and the unit-weighted mean of V(bot) - vin just before
sample falls, with the ideal charge. top_rise_v is the top plate's largest rise
above vcm from track start to the sampling instant, and top_low_v its lowest
point from track end to 200 ns after it.

The track bench figures at each corner, from the clean-clone CI run of commit
ee3ffa9, are given below.

============================ ======= ======= ======= =======
Figure                       tt      ss_cold ss_hot  ff_hot
============================ ======= ======= ======= =======
error_lsb (LSB)              0.0032  0.0028  0.0104  0.0035
startup_cycles (cycles)      2.02    2.19    2.20    1.95
boost_ratio_min              0.927   0.932   0.923   0.914
top_rise_v (V)               0.028   0.031   0.041   0.030
top_low_v (V)                -0.136  -0.129  -0.129  -0.141
oxide_max_v (V)              2.12    1.90    1.93    2.35
vds_on_max_v (V)             2.03    1.84    1.81    2.11
cascode_vds_off_v (V)        2.38    1.99    2.20    1.76
============================ ======= ======= ======= =======

boost_ratio_min is the smallest (vg - vin) / vdd at the end of a track phase.
The specification's input-switch row runs the same bench at 1.62 V and
-40 C at the tt, ss_cold and ff_hot process corners. The two runs that differ
from the ss_cold column above gave the figures below.

============================ ============== ==============
Figure                       tt, 1.62 V     ff, 1.62 V
                             -40 C          -40 C
============================ ============== ==============
error_lsb (LSB)              0.0029         0.0023
startup_cycles (cycles)      2.12           2.07
boost_ratio_min              0.931          0.928
oxide_max_v (V)              1.92           1.93
============================ ============== ==============

The oxide and Vds figures of the track bench cover the devices that the bench
lists (the gate generator's switches and the bit switches' three switches);
the stress_margin row of the convert bench covers every switch, switch-gate
driver and top-plate device of the converter.

The strike_node bench holds track and sample low and injects a double
exponential (5 ps rise, 100 ps decay) into vg and then into sgate. The peaks
below are from the schematic cells before the frame change; a tt run with the
track timing cell and the slimmed bit switch, before the gate generator's slow
turn-on, gave 0.099 V on vg and 0.081 V on sgate at 250 fC, and the drawn
sample driver's own row gives 0.079 to 0.085 V (datasheet, section 9).

============================ ======= =======
Figure                       tt      ss_hot
============================ ======= =======
vg_peak_v, 250 fC (V)        0.109   0.134
sgate_peak_v, 250 fC (V)     0.093   0.114
vg_peak_v, 500 fC (V)        0.225   0.282
sgate_peak_v, 500 fC (V)     0.193   0.242
============================ ======= =======

The top-plate switch (2.5/0.5 um) was checked in a bench of its own with the
top plate held through 1 kOhm on 2.7 pF. Its off-state leakage at ff_hot is
7.7 pA with the top plate at 1.35 V and 20 pA at 0 V, and about 0.6 nA in the
first bit trial of a full-scale input, where the top plate sits near -0.12 V,
which gives 0.29 LSB of droop a frame. A 500 fC strike on sgate lets at most
0.006 fC through it.

6. Limits and open points
=========================

The oxide and conducting-Vds rule is judged by the stress_margin row of the
convert bench over the whole converter run (datasheet, section 5). The plates
no longer float at track start or track end, and the top plate stays between
-0.142 V and 1.345 V around track end, but a plate held through its switch is
dragged below ground while the floating top plate falls at the DAC reset,
which leaves the row at -0.49 to -0.52 V. The track bench's oxide_max_v and
vds_on_max_v cover only the devices listed in the bench. The off-state Vds of
Mcascode is the one recorded exception to the Vds rule. The strike hardening
of the inner driver nodes (gate_p, slow_gate, pull_gate, stage3) is by sizing
only and has no bench of its own.
