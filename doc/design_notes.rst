=====================================
isard-telemetry converter: design notes
=====================================

1. Headroom at the corners
==========================

The plan sets vcm at 0.6 V and needs at least 0.15 V of overdrive for the top-plate switch and the comparator pair at ss_cold.
Bench ``headroom`` (plain ngspice operating point, schematic devices, ``signoff sim`` at each corner) gives the figures below.
Overdrive is the gate drive less the model's threshold at that bias.
The top-plate switch has its source at vcm and its gate at vdd, the pair has its gate at vcm and its source at vdd, and the reference switch has its source at vref and its gate at 0 V.

.. list-table::
   :header-rows: 1

   * - Device
     - ss_cold Vth (V)
     - ss_cold overdrive (V)
     - tt overdrive (V)
     - ff_hot overdrive (V)
   * - nfet_01v8 W/L 1/0.15, top-plate switch
     - 0.944
     - 0.076
     - 0.336
     - 0.602
   * - nfet_01v8 W/L 5/0.5, top-plate switch
     - 0.825
     - 0.195
     - 0.448
     - 0.711
   * - pfet_01v8_lvt W/L 1/0.35, comparator pair
     - 0.543
     - 0.477
     - 0.914
     - 1.374
   * - pfet_01v8 W/L 1/0.15, vref switch
     - 0.962
     - 0.538
     - 0.693
     - 0.892

A minimum-length top-plate switch misses the 0.15 V target at ss_cold by half.
The kit's reverse short-channel effect lowers the threshold by about 0.12 V at 0.5 um, which leaves 0.195 V of overdrive and 0.72 mS for a 5 um wide device.
vcm therefore stays at 0.6 V, and the top-plate switch is drawn at 0.5 um length.
The lvt pair has more than 0.45 V of overdrive at every corner.

2. Design failures
==================

Each failure met while designing is listed with its cause and its fix.

3. Run times
============

CPU time of each bench and the wall time of CI are recorded here once measured.
