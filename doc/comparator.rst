.. ============================================================================
.. comparator.rst   comparator and trim array datasheet
.. ============================================================================

==========================
Comparator and trim array
==========================

1. Design
=========

The comparator is a StrongARM latch with a pfet_01v8_lvt input pair. It
compares the top plate (inp) with vcm (inn), evaluates while clk is low and
comp_en is high, and resets while clk is high. A NAND gate combines the
inverted clk with comp_en into one reset signal, which drives the tail switch
and the four reset switches, so the latch stays in reset and draws no current
while comp_en is low. The latch outputs feed equal inverters and a NAND SR
latch, which holds the decision through the whole reset phase until the next
decision resolves. out is 1 when v(inp) > v(inn).

In the reset phase both integration nodes (lat_p, lat_n) and both latch
outputs are pulled to vss. When evaluation starts, the input pair charges the
integration nodes until the cross-coupled pfet_01v8_lvt pair conducts, and the
cross-coupled pairs then regenerate. The tail is a long, narrow device that
sets the current, so the input pair runs in moderate inversion. This keeps
I/gm low, which sets both the trim step and the noise, and it keeps the spread
of I/gm between the slow-cold and fast-hot corners near 2.

The trim array loads the two integration nodes. Each unit is a minimum
nfet_01v8 with drain and source on the node and its gate driven by the trim
bit, so a unit adds its channel capacitance when its gate is high. Bit k puts
2^k units on lat_p when set and 2^k units on lat_n when clear. One unit that is
always on sits on lat_n and one that is always off sits on lat_p, so code 128
is exactly balanced and each node carries the same load at every code. The
2^k units of bit k are one device of 2^k unit widths in the schematic. The kit
scales each mismatch draw with the device area, so that device has the spread
of 2^k separate units.

lat_p is the drain of the inn device. Capacitance added there slows the side
that signals out = 1, so raising the trim code raises the input level at which
out flips, which acts as a negative input offset.

The drivers of bit k have 2^k unit fingers, and the fixed units have unit
drivers of their own. The integration nodes couple into every gate that is on,
and each gate must see the same source impedance, or the gates that share one
small driver follow the node and the array gives an offset at code 128.

2. Ports
========

The comparator has the ports below, in subcircuit order.

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
vdd      supply    1.62 to 1.98 V
vss      supply    ground
clk      in        evaluates while low, resets while high
comp_en  in        low holds the latch in reset
inp      in        top plate
inn      in        vcm
out      out       1 when v(inp) > v(inn), held until the next decision
lat_p    inout     integration node of the inn side, trim load
lat_n    inout     integration node of the inp side, trim load
======== ========= ===================================================

The trim array has the ports below, in subcircuit order.

=========== ========= ================================================
Port        Direction Description
=========== ========= ================================================
vdd, vss    supply    supplies of the bit drivers
lat_p       inout     to the comparator's lat_p
lat_n       inout     to the comparator's lat_n
t7 ... t0   in        trim code, 128 is zero trim
=========== ========= ================================================

3. Sizes
========

The main devices are listed below. Widths and lengths are in um.

============== ============== ========= ==========================================
Device         Model          W / L     Reason
============== ============== ========= ==========================================
MINP, MINN     pfet_01v8_lvt  10 / 2    headroom at vcm 0.6 V, 20 um2 for offset, I/gm for trim range
MTAIL          pfet_01v8_lvt  0.84 / 2  sets the current, pair in moderate inversion
MLPN, MLPP     pfet_01v8_lvt  1 / 0.35  turn on early in the integration
MLNN, MLNP     nfet_01v8      0.84/0.15 regeneration
MRIN, MRIP     nfet_01v8      0.84/0.15 clear the integration nodes and trim load
trim unit      nfet_01v8      0.42/0.15 smallest gate, one trim step
bit k driver   pfet, nfet     2^k units unit source impedance for every gate, at most 4 fingers
============== ============== ========= ==========================================

The comparator and trim array schematics are written by comparator.py and
trim_array.py beside them. Bit k's units are one device of 2^k unit widths
drawn as wide fingers (bit 7 as eight fingers of 6.72 um a side).

3.1 Layout
----------

Both cells are drawn by Magic scripts beside their schematics. The
comparator (18.0 x 30.0 um) has its input pair as one A B B A row with a
dummy finger at each end, the two latch halves mirrored about the vertical
axis with the tail, clock and rst on it, and lat_p and lat_n as mirror-image
metal4 lines of equal length to the top edge. The trim array
(66.8 x 78.5 um) is a mirror image about its centre line: each bit's lat_p
and lat_n fingers form mirrored pairs from the centre out, the two buses run
side by side and cross at the centre, and the drivers are folded behind the
row. The interleaved fingers put 12.1 fF between lat_p and lat_n, and each
node carries about 20 fF of wiring (extracted).

.. image:: figures/layout_comparator.png
.. image:: figures/layout_trim_array.png

4. Results
==========

The figures below come from the schematic netlists at each corner, without
mismatch. comparator is the bench with the comparator and trim array at code
128, a 600 kHz clock and inputs of +-0.5 LSB (0.73 mV) around vcm after steps of
0.6 V. decision is the worst delay from the falling clk edge to out at
+-0.5 LSB, errors counts wrong decisions of ten, and energy is the supply
energy per clock cycle with one decision, leakage included. comparator_noise
is an estimate from .noise, since ngspice has no periodic noise analysis: the
input-referred density in the integration phase is weighted by the
integrate-and-dump response of the measured integration time (t_int). trim_step finds the input level at which
out flips by bisection at codes 128, 129, 0 and 255 and gives the step and the
span relative to code 128.

=========== =========== ====== ====== ======= ======= ======= ======= ======= =======
Corner      decision    errors energy noise   t_int   offset  step    span lo span hi
            ns                 pJ     mV rms  ns      mV      mV      mV      mV
=========== =========== ====== ====== ======= ======= ======= ======= ======= =======
tt          27.7        0      1.72   0.089   17.5    -0.21   0.336   -43.2   42.6
ss_cold     55.3        0      1.27   0.056   45.4    -0.10   0.227   -30.1   29.7
ss_hot      49.2        0      1.50   0.101   29.0    -0.26   0.305   -39.1   38.4
ff_hot      18.7        0      5.30   0.141   7.9     -0.32   0.445   -58.4   57.5
=========== =========== ====== ====== ======= ======= ======= ======= ======= =======

offset is the flip level at code 128 without mismatch. Its cause has not been
isolated by a run, and the likely one is the kick of the evaluation edge on
the unequal source impedances of inp and inn. Raising the code raises the
flip level at every corner, as the sign rule of the trim requires. The
budgets are met: decision within 100 ns at ss_cold and ss_hot, noise at most
0.3 mV rms at ff_hot, step at most 1 mV at ff_hot, and span at least 25 mV
each way at ss_cold.

5. Limits and open points
=========================

No mismatch samples have been run, so the untrimmed offset sigma (budget
6 mV) is not yet known. The energy per decision is above the comparator's
0.4 uW share of the power budget: ten decisions a frame take about 0.86 uW at
tt. Most of it charges the trim load on the integration nodes to vdd after
the decision. At ff_hot the logic-size pfet_01v8 devices at 0.15 um leak about
1 uA, which raises the energy per cycle to 5.3 pJ.
