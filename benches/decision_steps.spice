* ==============================================================================
* decision_steps.spice   time-step markers for the whole converter's decisions
* ==============================================================================

* The latch starts from near balance, where large steps hold it at its
* metastable point and the decision comes out wrong. A breakpoint every 8 ns
* over the first 96 ns of each low clock phase resolves the regeneration at a
* fraction of the cost of a global step limit. The converter's inputs lie at
* code centres, half an LSB (0.73 mV) from a decision level; the trim bench,
* which resolves 0.4 mV, marks its decision cycles every 2 ns instead.
vmark0  mark0  0 pulse(0 1u {clock_start + period/2 +  0n} 8n 8n 8n {period})
vmark1  mark1  0 pulse(0 1u {clock_start + period/2 + 32n} 8n 8n 8n {period})
vmark2  mark2  0 pulse(0 1u {clock_start + period/2 + 64n} 8n 8n 8n {period})
rmark0  mark0  0 1meg
rmark1  mark1  0 1meg
rmark2  mark2  0 1meg
