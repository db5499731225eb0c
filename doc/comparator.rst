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

The drivers of bit k are scaled with its 2^k units, one finger each, and the
fixed units have unit drivers of their own. The integration nodes couple into every gate that is on,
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
bit k driver   pfet, nfet     2^k units unit source impedance for every gate, one finger
============== ============== ========= ==========================================

The comparator schematic is drawn by hand. The trim array's schematic, a
regular array, is written by trim_array.py beside it. Bit k's units are one device of 2^k unit widths
drawn as wide fingers (bit 7 as eight fingers of 6.72 um a side). A driver of
bit k >= 2 is 2^k/4 times 0.5/0.15 um (NMOS) and 1/1 um (PMOS); bits 1 and 0
and the fixed units keep the four-unit widths with two and four times the
gate length, so that every unit gate sees about the same source impedance.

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

The comparator's own configuration times decisions at +-0.5 LSB (0.73 mV) from its flip level, after steps of 0.6 V, with the trim array's schematic at code 128 as its load and both inputs fed through 1 kOhm. The figures below are on the extracted comparator, from the clean-clone CI run.

=========== =========== ======
Corner      decision ns errors
=========== =========== ======
tt          32.4        0
ss_cold     71.6        0
ff_hot      21.8        0
=========== =========== ======

The trim figures below come from ``trim_span`` (comparator, trim array and sample driver with the sequencer), run with ``signoff sim``.

================= ========= ========= ===============================================
Corner            step mV   range mV  view
================= ========= ========= ===============================================
ss_cold           0.319     39.4      schematic, 12 fF bus estimate on each node
ff_hot            0.711     86.9      schematic, 12 fF bus estimate on each node
ff_low_supply     0.466     58.1      extracted comparator and trim array
ss_passives_low   0.343     41.9      extracted comparator and trim array
ff_passives_high  0.564     70.6      extracted comparator and trim array
================= ========= ========= ===============================================

The evaluation edge kicks the floating top plate unlike the decoupled inn, which moves the flip level at code 128 by about -1.5 to -2.2 mV with the 10/2 um pair. The calibration trims it out with the mismatch offset.

5. Limits and open points
=========================

The untrimmed offset sigma is 8.8 mV at tt over 16 samples on the extracted cells, against the 6 mV budget, because the longer pair lets the latch devices count for more; larger latch devices are the next step. At ff, 1.98 V and 105 C with the passives high, the untrimmed flip level at code 128 lies more than 0.5 LSB from zero, so the decision bench makes wrong decisions there. The energy per decision is above the comparator's 0.4 uW share of the power budget, because most of it charges the trim load on the integration nodes to vdd after each decision.
