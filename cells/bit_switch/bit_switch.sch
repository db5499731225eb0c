v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bit_switch.sch   bottom-plate switches for one DAC bit
==============================================================} -400 -600 0 0 0.4 0.4 {}

T {Ports} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -380 -340 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -380 -280 0 0 {name=p5 lab=vg}
C {devices/ipin.sym} -380 -250 0 0 {name=p6 lab=track}
C {devices/ipin.sym} -380 -220 0 0 {name=p7 lab=bit}
C {devices/iopin.sym} -380 -190 0 0 {name=p8 lab=bot}

T {==============================================================
Break-before-make
==============================================================} -20 -300 0 0 0.3 0.3 {}
T {The reference and ground switches close only after the delay chain has
seen track low, which is several ns after vg has been pulled down.} -20 -140 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mdelay1_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=track}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=delay1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mdelay1_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=delay1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=track}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mdelay2_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=delay1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=delay2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mdelay2_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=delay2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=delay1}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mdelay3_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=delay2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=delay3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Mdelay3_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l21 lab=delay3}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 lab=delay2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l24 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=Mdelay4_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 0 {name=l26 lab=delay3}
C {devices/lab_pin.sym} 920 30 0 1 {name=l27 lab=track_delayed}
C {devices/lab_pin.sym} 920 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 150 0 0 {name=Mdelay4_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 120 0 1 {name=l29 lab=track_delayed}
C {devices/lab_pin.sym} 880 150 0 0 {name=l30 lab=delay3}
C {devices/lab_pin.sym} 920 180 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 920 150 0 1 {name=l32 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mhold_n_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=hold}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=hold_n}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mhold_n_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l37 lab=hold_n}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l38 lab=hold}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l40 lab=vss}

T {bit buffer sharpens the input edge, so the gap
between reference and ground switching stays short} 1480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mbit1_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l102 lab=bit}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l103 lab=bit_n}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mbit1_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l105 lab=bit_n}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l106 lab=bit}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l108 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mbit2_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l110 lab=bit_n}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l111 lab=bit_buffered}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=Mbit2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l113 lab=bit_buffered}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l114 lab=bit_n}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l116 lab=vss}

T {hold = NOR(track, track_delayed)} -20 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mhold_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l42 lab=track}
C {devices/lab_pin.sym} 20 530 0 1 {name=l43 lab=hold_stack}
C {devices/lab_pin.sym} 20 500 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mhold_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l45 lab=hold_stack}
C {devices/lab_pin.sym} 280 500 0 0 {name=l46 lab=track_delayed}
C {devices/lab_pin.sym} 320 530 0 1 {name=l47 lab=hold}
C {devices/lab_pin.sym} 320 500 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mhold_a_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l49 lab=hold}
C {devices/lab_pin.sym} 580 500 0 0 {name=l50 lab=track}
C {devices/lab_pin.sym} 620 530 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 620 500 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mhold_b_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l53 lab=hold}
C {devices/lab_pin.sym} 880 500 0 0 {name=l54 lab=track_delayed}
C {devices/lab_pin.sym} 920 530 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l56 lab=vss}

T {ref_gate = NAND(hold, bit)} 1180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mref_a_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l58 lab=hold}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l59 lab=ref_gate}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=Mref_b_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l62 lab=bit_buffered}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l63 lab=ref_gate}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=Mref_a_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l65 lab=ref_gate}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l66 lab=hold}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l67 lab=ref_stack}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=Mref_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l69 lab=ref_stack}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l70 lab=bit_buffered}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l72 lab=vss}

T {ground_gate = NOR(hold_n, bit)} 2380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=Mground_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l74 lab=hold_n}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l75 lab=ground_stack}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=Mground_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l77 lab=ground_stack}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l78 lab=bit_buffered}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l79 lab=ground_gate}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=Mground_a_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l81 lab=ground_gate}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l82 lab=hold_n}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=Mground_b_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 470 0 1 {name=l85 lab=ground_gate}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l86 lab=bit_buffered}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l88 lab=vss}

T {==============================================================
Bottom-plate switches
==============================================================} -20 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mswitch L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 1 {name=l89 lab=vin}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l90 lab=vg}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l91 lab=bot}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l92 lab=vss}
T {W = 8: about 300 Ohm at ss_cold, and its gate
is part of the vg strike load} 20 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=Mref L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 1 {name=l93 lab=vref}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l94 lab=ref_gate}
C {devices/lab_pin.sym} 620 1030 0 1 {name=l95 lab=bot}
C {devices/lab_pin.sym} 620 1000 0 1 {name=l96 lab=vdd}
T {W = 4: 1.4 pF settles in a few ns
at ss_cold (Vgs 1.5 V)} 620 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=Mground L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 970 0 1 {name=l97 lab=bot}
C {devices/lab_pin.sym} 1180 1000 0 0 {name=l98 lab=ground_gate}
C {devices/lab_pin.sym} 1220 1030 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l100 lab=vss}
T {W = 2 matches Mref
at full gate drive} 1220 1050 0 0 0.2 0.2 {}
