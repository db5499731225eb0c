* ==============================================================================
* convert_inputs.spice   eight DC inputs of the converter benches
* ==============================================================================

* ------------------------------------------------------------------------------
* Inputs
* ------------------------------------------------------------------------------

* Code centres from code 0 to code 1023, alternating low and high, the first
* at full scale. Each level changes in cycle 6 of the frame before the one
* that samples it.
.param lsb    = {vref/1024}
.param frame0 = {clock_start + 54*period}
.param in0 = {1023.5*lsb}  in1 = {0.5*lsb}    in2 = {862.5*lsb} in3 = {139.5*lsb}
.param in4 = {733.5*lsb}   in5 = {291.5*lsb}  in6 = {612.5*lsb} in7 = {470.5*lsb}

vinput vin_source 0 pwl(0 0 {ramp} {in0}
+ {frame0 +  6*period} {in0} {frame0 +  6*period + 2n} {in1}
+ {frame0 + 18*period} {in1} {frame0 + 18*period + 2n} {in2}
+ {frame0 + 30*period} {in2} {frame0 + 30*period + 2n} {in3}
+ {frame0 + 42*period} {in3} {frame0 + 42*period + 2n} {in4}
+ {frame0 + 54*period} {in4} {frame0 + 54*period + 2n} {in5}
+ {frame0 + 66*period} {in5} {frame0 + 66*period + 2n} {in6}
+ {frame0 + 78*period} {in6} {frame0 + 78*period + 2n} {in7})

.save v(clk) v(rst_n) v(cal_done) v(valid) v(vin_source)
.save v(code9) v(code8) v(code7) v(code6) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0)
