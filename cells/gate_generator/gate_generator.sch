v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
gate_generator.sch   bootstrapped gate for the input switches
==============================================================} -400 -600 0 0 0.4 0.4 {}

T {Ports} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -380 -310 0 0 {name=p4 lab=track}
C {devices/ipin.sym} -380 -280 0 0 {name=p5 lab=vin}
C {devices/opin.sym} -380 -250 0 0 {name=p6 lab=vg}

T {==============================================================
Track delay and phase logic
==============================================================} -20 -300 0 0 0.3 0.3 {}
T {L = 4 in the delay chain gives over 10 ns at ff_hot, so vg rises only
after every bit_switch has opened its reference and ground switches.} -20 -140 0 0 0.2 0.2 {}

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

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=Mon_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l34 lab=track_on_n}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l35 lab=track_on}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=Mon_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 1 {name=l37 lab=track_on}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l38 lab=track_on_n}
C {devices/lab_pin.sym} 1220 180 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 1 {name=l40 lab=vss}

T {Strong driver so that an upset
on pull_gate recovers at once} 1480 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=Mdrive_p L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 lab=track_on}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l43 lab=pull_gate}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 150 0 0 {name=Mdrive_n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 120 0 1 {name=l45 lab=pull_gate}
C {devices/lab_pin.sym} 1480 150 0 0 {name=l46 lab=track_on}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l48 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=Mlate_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l50 lab=hold_late}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l51 lab=hold_late_n}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 150 0 0 {name=Mlate_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 120 0 1 {name=l53 lab=hold_late_n}
C {devices/lab_pin.sym} 1780 150 0 0 {name=l54 lab=hold_late}
C {devices/lab_pin.sym} 1820 180 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1820 150 0 1 {name=l56 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mclk_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l58 lab=clk}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l59 lab=clk_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 150 0 0 {name=Mclk_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 120 0 1 {name=l61 lab=clk_n}
C {devices/lab_pin.sym} 2080 150 0 0 {name=l62 lab=clk}
C {devices/lab_pin.sym} 2120 180 0 1 {name=l63 lab=vss}
C {devices/lab_pin.sym} 2120 150 0 1 {name=l64 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=Mpump_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l66 lab=pump_a}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l67 lab=pump_b}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 150 0 0 {name=Mpump_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 120 0 1 {name=l69 lab=pump_b}
C {devices/lab_pin.sym} 2380 150 0 0 {name=l70 lab=pump_a}
C {devices/lab_pin.sym} 2420 180 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 2420 150 0 1 {name=l72 lab=vss}

T {track_on_n = NAND(track, track_delayed)} -20 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=Mon_a_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} -20 500 0 0 {name=l74 lab=track}
C {devices/lab_pin.sym} 20 530 0 1 {name=l75 lab=track_on_n}
C {devices/lab_pin.sym} 20 500 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 500 0 0 {name=Mon_b_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 470 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 280 500 0 0 {name=l78 lab=track_delayed}
C {devices/lab_pin.sym} 320 530 0 1 {name=l79 lab=track_on_n}
C {devices/lab_pin.sym} 320 500 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 500 0 0 {name=Mon_a_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 470 0 1 {name=l81 lab=track_on_n}
C {devices/lab_pin.sym} 580 500 0 0 {name=l82 lab=track}
C {devices/lab_pin.sym} 620 530 0 1 {name=l83 lab=on_stack}
C {devices/lab_pin.sym} 620 500 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 500 0 0 {name=Mon_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 470 0 1 {name=l85 lab=on_stack}
C {devices/lab_pin.sym} 880 500 0 0 {name=l86 lab=track_delayed}
C {devices/lab_pin.sym} 920 530 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 920 500 0 1 {name=l88 lab=vss}

T {hold_late = NOR(track, track_delayed)} 1180 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=Mhold_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 470 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l90 lab=track}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l91 lab=hold_stack}
C {devices/lab_pin.sym} 1220 500 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 500 0 0 {name=Mhold_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 470 0 1 {name=l93 lab=hold_stack}
C {devices/lab_pin.sym} 1480 500 0 0 {name=l94 lab=track_delayed}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l95 lab=hold_late}
C {devices/lab_pin.sym} 1520 500 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 500 0 0 {name=Mhold_a_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 470 0 1 {name=l97 lab=hold_late}
C {devices/lab_pin.sym} 1780 500 0 0 {name=l98 lab=track}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1820 500 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2100 500 0 0 {name=Mhold_b_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 470 0 1 {name=l101 lab=hold_late}
C {devices/lab_pin.sym} 2080 500 0 0 {name=l102 lab=track_delayed}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2120 500 0 1 {name=l104 lab=vss}

T {pump_a = clk AND hold_late} 2380 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=Mpump_a1_p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 470 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l106 lab=clk_n}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l107 lab=pump_stack}
C {devices/lab_pin.sym} 2420 500 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2700 500 0 0 {name=Mpump_a2_p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2720 470 0 1 {name=l109 lab=pump_stack}
C {devices/lab_pin.sym} 2680 500 0 0 {name=l110 lab=hold_late_n}
C {devices/lab_pin.sym} 2720 530 0 1 {name=l111 lab=pump_a}
C {devices/lab_pin.sym} 2720 500 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 500 0 0 {name=Mpump_a1_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 470 0 1 {name=l113 lab=pump_a}
C {devices/lab_pin.sym} 2980 500 0 0 {name=l114 lab=clk_n}
C {devices/lab_pin.sym} 3020 530 0 1 {name=l115 lab=vss}
C {devices/lab_pin.sym} 3020 500 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3300 500 0 0 {name=Mpump_a2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3320 470 0 1 {name=l117 lab=pump_a}
C {devices/lab_pin.sym} 3280 500 0 0 {name=l118 lab=hold_late_n}
C {devices/lab_pin.sym} 3320 530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 3320 500 0 1 {name=l120 lab=vss}

T {==============================================================
Clock booster
==============================================================} -20 760 0 0 0.3 0.3 {}
T {The booster is clocked by clk whenever track is low, from the supply
ramp on, so Cboot is full before the first track phase. Cpump is
10 x 10 um: the drawn boost nodes carry about 30 fF each, and at
8 x 8 um Mcharge, lifted 1.6 V off its body, filled Cboot to only
1.46 V by the first track phase at ss_cold.} -20 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1000 0 0 {name=Cpump_a model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 970 0 1 {name=l121 lab=boost_a}
C {devices/lab_pin.sym} 0 1030 0 1 {name=l122 lab=pump_a}
T {Cdivide trims the boost below a full vdd (0.94 vdd at ff_hot),
which lowers the Mcharge gate stress when cap_top has sagged.} 20 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1000 0 0 {name=Cpump_b model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 970 0 1 {name=l123 lab=boost_b}
C {devices/lab_pin.sym} 200 1030 0 1 {name=l124 lab=pump_b}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1250 0 0 {name=Cdivide_a model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1220 0 1 {name=l173 lab=boost_a}
C {devices/lab_pin.sym} 0 1280 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1250 0 0 {name=Cdivide_b model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 1220 0 1 {name=l175 lab=boost_b}
C {devices/lab_pin.sym} 200 1280 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=Mboost_a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 1 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l126 lab=boost_b}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l127 lab=boost_a}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=Mboost_b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 970 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 680 1000 0 0 {name=l130 lab=boost_a}
C {devices/lab_pin.sym} 720 1030 0 1 {name=l131 lab=boost_b}
C {devices/lab_pin.sym} 720 1000 0 1 {name=l132 lab=vss}

T {==============================================================
Bootstrap core
==============================================================} 980 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=Mcharge L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 970 0 1 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 980 1000 0 0 {name=l134 lab=boost_a}
C {devices/lab_pin.sym} 1020 1030 0 1 {name=l135 lab=cap_top}
C {devices/lab_pin.sym} 1020 1000 0 1 {name=l136 lab=vss}
T {recharges Cboot
in one clk half-cycle} 1020 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1000 0 0 {name=Cboot model=cap_mim_m3_1 W=80 L=80 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 970 0 1 {name=l137 lab=cap_top}
C {devices/lab_pin.sym} 1300 1030 0 1 {name=l138 lab=cap_bot}
T {12.8 pF, 23x the vg load, keeps vg - vin
above 0.9 vdd at ff_hot with the drawn
cell's parasitics} 1320 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=Mbottom L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 970 0 1 {name=l139 lab=cap_bot}
C {devices/lab_pin.sym} 1580 1000 0 0 {name=l140 lab=bottom_gate}
C {devices/lab_pin.sym} 1620 1030 0 1 {name=l141 lab=vss}
C {devices/lab_pin.sym} 1620 1000 0 1 {name=l142 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 1900 1000 0 0 {name=Minput L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 970 0 1 {name=l143 lab=vin}
C {devices/lab_pin.sym} 1880 1000 0 0 {name=l144 lab=vg}
C {devices/lab_pin.sym} 1920 1030 0 1 {name=l145 lab=cap_bot}
C {devices/lab_pin.sym} 1920 1000 0 1 {name=l146 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 2200 1000 0 0 {name=Mpass L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 970 0 1 {name=l147 lab=cap_top}
C {devices/lab_pin.sym} 2180 1000 0 0 {name=l148 lab=gate_p}
C {devices/lab_pin.sym} 2220 1030 0 1 {name=l149 lab=vg}
C {devices/lab_pin.sym} 2220 1000 0 1 {name=l150 lab=cap_top}
T {n-well on cap_top. W = 2 lets vg outrun cap_top at turn-on,
so Mgate_up cannot switch Mpass off half way.} 2220 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=Mgate_up L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 970 0 1 {name=l151 lab=cap_top}
C {devices/lab_pin.sym} 2480 1000 0 0 {name=l152 lab=vg}
C {devices/lab_pin.sym} 2520 1030 0 1 {name=l153 lab=gate_p}
C {devices/lab_pin.sym} 2520 1000 0 1 {name=l154 lab=cap_top}
T {weak, Mkick must
overpower it} 2520 1050 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 2800 1000 0 0 {name=Mgate_hold L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l155 lab=gate_p}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l156 lab=vg}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l157 lab=cap_bot}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l158 lab=vss}

C {sky130_fd_pr/nfet_01v8.sym} 3100 1000 0 0 {name=Mkick L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 970 0 1 {name=l159 lab=gate_p}
C {devices/lab_pin.sym} 3080 1000 0 0 {name=l160 lab=track_on}
C {devices/lab_pin.sym} 3120 1030 0 1 {name=l161 lab=cap_bot}
C {devices/lab_pin.sym} 3120 1000 0 1 {name=l162 lab=vss}
T {Mkick pulls gate_p to cap_bot rather than vss, so Mpass
never sees more than the boost voltage on its gate.} 3080 1050 0 0 0.2 0.2 {}

T {==============================================================
Hold pull-down and strike load
==============================================================} 3380 760 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 3400 1000 0 0 {name=Mcascode L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3420 970 0 1 {name=l163 lab=vg}
C {devices/lab_pin.sym} 3380 1000 0 0 {name=l164 lab=vdd}
C {devices/lab_pin.sym} 3420 1030 0 1 {name=l165 lab=pull_mid}
C {devices/lab_pin.sym} 3420 1000 0 1 {name=l166 lab=vss}
T {Off-state Vds reaches vin + vdd - Vth (about 2.3 V at ff_hot).
This is the recorded exception to the Vds rule; no current flows.} 3420 1050 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 1000 0 0 {name=Mpull L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 970 0 1 {name=l167 lab=pull_mid}
C {devices/lab_pin.sym} 3680 1000 0 0 {name=l168 lab=pull_gate}
C {devices/lab_pin.sym} 3720 1030 0 1 {name=l169 lab=vss}
C {devices/lab_pin.sym} 3720 1000 0 1 {name=l170 lab=vss}
T {Mcascode L = 0.5 limits DIBL, which otherwise lets pull_mid
charge above vdd in track. About 120 Ohm in series at ss_hot.} 3720 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4000 1000 0 0 {name=Cload model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 4000 970 0 1 {name=l171 lab=vg}
C {devices/lab_pin.sym} 4000 1030 0 1 {name=l172 lab=vss}
T {0.3 pF; with the eleven switch gates
vg holds about 0.5 pF against strikes} 4020 1050 0 0 0.2 0.2 {}

T {==============================================================
Bottom-plate release
==============================================================} -20 1400 0 0 0.3 0.3 {}
T {cap_bot is released about 2 ns after Mkick fires, so vg is already near vdd when
the island starts to float and cap_bot cannot be dragged below vss.} -20 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=Mrelease1_p L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l178 lab=track_on}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l179 lab=release_n}
C {devices/lab_pin.sym} 20 1600 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=Mrelease1_n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1720 0 1 {name=l181 lab=release_n}
C {devices/lab_pin.sym} -20 1750 0 0 {name=l182 lab=track_on}
C {devices/lab_pin.sym} 20 1780 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 20 1750 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 1600 0 0 {name=Mrelease2_p L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l186 lab=release_n}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l187 lab=release}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 1750 0 0 {name=Mrelease2_n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1720 0 1 {name=l189 lab=release}
C {devices/lab_pin.sym} 280 1750 0 0 {name=l190 lab=release_n}
C {devices/lab_pin.sym} 320 1780 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 320 1750 0 1 {name=l192 lab=vss}
T {bottom_gate = NAND(track_on, release)} 580 1560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=Mbottom_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1570 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 580 1600 0 0 {name=l194 lab=track_on}
C {devices/lab_pin.sym} 620 1630 0 1 {name=l195 lab=bottom_gate}
C {devices/lab_pin.sym} 620 1600 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 900 1600 0 0 {name=Mbottom_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1570 0 1 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 880 1600 0 0 {name=l198 lab=release}
C {devices/lab_pin.sym} 920 1630 0 1 {name=l199 lab=bottom_gate}
C {devices/lab_pin.sym} 920 1600 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=Mbottom_a_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 1 {name=l201 lab=bottom_gate}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l202 lab=track_on}
C {devices/lab_pin.sym} 1220 1630 0 1 {name=l203 lab=bottom_stack}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1600 0 0 {name=Mbottom_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1570 0 1 {name=l205 lab=bottom_stack}
C {devices/lab_pin.sym} 1480 1600 0 0 {name=l206 lab=release}
C {devices/lab_pin.sym} 1520 1630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1520 1600 0 1 {name=l208 lab=vss}
