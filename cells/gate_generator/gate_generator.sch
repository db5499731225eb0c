v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
gate_generator.sch   bootstrapped gate for the input switches
==============================================================} -240 -460 0 0 0.4 0.4 {}

C {devices/iopin.sym} -240 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 440 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 900 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 200 0 0 {name=p4 lab=track}
C {devices/ipin.sym} 2280 1220 0 0 {name=p5 lab=vin}
C {devices/opin.sym} 4100 1400 0 0 {name=p6 lab=vg}

T {==============================================================
Track delay and phase logic
==============================================================} -240 -220 0 0 0.3 0.3 {}

N -240 0 1440 0 {}
N -240 440 1440 440 {}

T {L = 4 for over 10 ns at ff_hot, so vg rises only after every
bit_switch has opened its reference and ground switches} -40 470 0 0 0.2 0.2 {}
N -200 200 -40 200 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mdelay1_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mdelay1_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 70 20 0 {}
N 20 100 30 100 {}
N 30 100 30 70 {}
N 30 70 20 70 {}
N 20 130 20 200 {}
N 20 200 20 270 {}
N 20 330 20 440 {}
N 20 300 30 300 {}
N 30 300 30 330 {}
N 30 330 20 330 {}
N -20 100 -40 100 {}
N -40 100 -40 200 {}
N -40 200 -40 300 {}
N -40 300 -20 300 {}
N 20 200 160 200 {}
C {devices/lab_wire.sym} 120 200 0 0 {name=l1 sig_type=std_logic lab=delay1}

C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mdelay2_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=Mdelay2_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 70 220 0 {}
N 220 100 230 100 {}
N 230 100 230 70 {}
N 230 70 220 70 {}
N 220 130 220 200 {}
N 220 200 220 270 {}
N 220 330 220 440 {}
N 220 300 230 300 {}
N 230 300 230 330 {}
N 230 330 220 330 {}
N 180 100 160 100 {}
N 160 100 160 200 {}
N 160 200 160 300 {}
N 160 300 180 300 {}
N 220 200 360 200 {}
C {devices/lab_wire.sym} 320 200 0 0 {name=l2 sig_type=std_logic lab=delay2}

C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Mdelay3_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Mdelay3_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 70 420 0 {}
N 420 100 430 100 {}
N 430 100 430 70 {}
N 430 70 420 70 {}
N 420 130 420 200 {}
N 420 200 420 270 {}
N 420 330 420 440 {}
N 420 300 430 300 {}
N 430 300 430 330 {}
N 430 330 420 330 {}
N 380 100 360 100 {}
N 360 100 360 200 {}
N 360 200 360 300 {}
N 360 300 380 300 {}
N 420 200 560 200 {}
C {devices/lab_wire.sym} 520 200 0 0 {name=l3 sig_type=std_logic lab=delay3}

C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=Mdelay4_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mdelay4_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 70 620 0 {}
N 620 100 630 100 {}
N 630 100 630 70 {}
N 630 70 620 70 {}
N 620 130 620 200 {}
N 620 200 620 270 {}
N 620 330 620 440 {}
N 620 300 630 300 {}
N 630 300 630 330 {}
N 630 330 620 330 {}
N 580 100 560 100 {}
N 560 100 560 200 {}
N 560 200 560 300 {}
N 560 300 580 300 {}
N 620 200 760 200 {}
C {devices/lab_wire.sym} 740 200 0 0 {name=l4 sig_type=std_logic lab=track_delayed}

T {track_on_n = NAND(track, track_delayed)} 780 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=Mon_a_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mon_b_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 260 0 0 {name=Mon_a_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=Mon_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 70 820 0 {}
N 820 100 830 100 {}
N 830 100 830 70 {}
N 830 70 820 70 {}
N 1020 70 1020 0 {}
N 1020 100 1030 100 {}
N 1030 100 1030 70 {}
N 1030 70 1020 70 {}
N 820 130 820 200 {}
N 820 200 1020 200 {}
N 1020 130 1020 200 {}
N 1020 200 1020 230 {}
N 1020 290 1020 330 {}
C {devices/lab_wire.sym} 1020 310 0 0 {name=l5 sig_type=std_logic lab=on_stack}
N 1020 390 1020 440 {}
N 1020 360 1030 360 {}
N 1030 360 1030 390 {}
N 1030 390 1020 390 {}
N 1020 260 1030 260 {}
N 1030 260 1030 360 {}
N 780 100 760 100 {}
N 760 100 760 200 {}
N 760 200 760 360 {}
N 760 360 980 360 {}
C {devices/lab_pin.sym} 980 100 0 0 {name=l6 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 980 260 0 0 {name=l7 sig_type=std_logic lab=track}
N 1020 200 1160 200 {}
C {devices/lab_wire.sym} 1120 200 0 0 {name=l8 sig_type=std_logic lab=track_on_n}

C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=Mon_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mon_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 70 1220 0 {}
N 1220 100 1230 100 {}
N 1230 100 1230 70 {}
N 1230 70 1220 70 {}
N 1220 130 1220 200 {}
N 1220 200 1220 270 {}
N 1220 330 1220 440 {}
N 1220 300 1230 300 {}
N 1230 300 1230 330 {}
N 1230 330 1220 330 {}
N 1180 100 1160 100 {}
N 1160 100 1160 200 {}
N 1160 200 1160 300 {}
N 1160 300 1180 300 {}
N 1220 200 1360 200 {}
C {devices/lab_wire.sym} 1320 200 0 0 {name=l9 sig_type=std_logic lab=track_on}

T {strong, so an upset on
pull_gate recovers at once} 1340 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 100 0 0 {name=Mdrive_p L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=Mdrive_n L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1420 70 1420 0 {}
N 1420 100 1430 100 {}
N 1430 100 1430 70 {}
N 1430 70 1420 70 {}
N 1420 130 1420 200 {}
N 1420 200 1420 270 {}
N 1420 330 1420 440 {}
N 1420 300 1430 300 {}
N 1430 300 1430 330 {}
N 1430 330 1420 330 {}
N 1380 100 1360 100 {}
N 1360 100 1360 200 {}
N 1360 200 1360 300 {}
N 1360 300 1380 300 {}
N 1420 200 1520 200 {}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l10 sig_type=std_logic lab=pull_gate}

N -240 700 2560 700 {}
C {devices/lab_pin.sym} -240 700 0 0 {name=l11 sig_type=std_logic lab=vdd}
N -240 1140 2320 1140 {}
C {devices/lab_pin.sym} -240 1140 0 0 {name=l12 sig_type=std_logic lab=vss}

N -200 900 -40 900 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=Mclk_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=Mclk_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 770 20 700 {}
N 20 800 30 800 {}
N 30 800 30 770 {}
N 30 770 20 770 {}
N 20 830 20 900 {}
N 20 900 20 970 {}
N 20 1030 20 1140 {}
N 20 1000 30 1000 {}
N 30 1000 30 1030 {}
N 30 1030 20 1030 {}
N -20 800 -40 800 {}
N -40 800 -40 900 {}
N -40 900 -40 1000 {}
N -40 1000 -20 1000 {}
N 20 900 140 900 {}
C {devices/lab_pin.sym} 140 900 0 1 {name=l13 sig_type=std_logic lab=clk_n}

T {hold_late = NOR(track, track_delayed)} 360 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=Mhold_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=Mhold_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1040 0 0 {name=Mhold_a_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 1040 0 0 {name=Mhold_b_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 770 420 700 {}
N 420 800 430 800 {}
N 430 800 430 770 {}
N 430 770 420 770 {}
N 420 830 420 870 {}
C {devices/lab_wire.sym} 420 850 0 0 {name=l14 sig_type=std_logic lab=hold_stack}
N 420 900 430 900 {}
N 430 900 430 800 {}
N 420 930 420 970 {}
N 420 970 420 1010 {}
N 420 970 620 970 {}
N 620 970 620 1010 {}
N 420 1070 420 1140 {}
N 420 1040 430 1040 {}
N 430 1040 430 1070 {}
N 430 1070 420 1070 {}
N 620 1070 620 1140 {}
N 620 1040 630 1040 {}
N 630 1040 630 1070 {}
N 630 1070 620 1070 {}
N 380 900 360 900 {}
N 360 900 360 970 {}
N 360 970 360 1040 {}
N 360 1040 380 1040 {}
N 300 970 360 970 {}
C {devices/lab_pin.sym} 300 970 0 0 {name=l15 sig_type=std_logic lab=track_delayed}
C {devices/lab_pin.sym} 380 800 0 0 {name=l16 sig_type=std_logic lab=track}
C {devices/lab_pin.sym} 580 1040 0 0 {name=l17 sig_type=std_logic lab=track}
N 620 970 760 970 {}
C {devices/lab_wire.sym} 720 970 0 0 {name=l18 sig_type=std_logic lab=hold_late}

C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=Mlate_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=Mlate_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 770 820 700 {}
N 820 800 830 800 {}
N 830 800 830 770 {}
N 830 770 820 770 {}
N 820 830 820 900 {}
N 820 900 820 970 {}
N 820 1030 820 1140 {}
N 820 1000 830 1000 {}
N 830 1000 830 1030 {}
N 830 1030 820 1030 {}
N 780 800 760 800 {}
N 760 800 760 970 {}
N 760 970 760 1000 {}
N 760 1000 780 1000 {}
N 820 900 1160 900 {}
C {devices/lab_wire.sym} 1060 900 0 0 {name=l19 sig_type=std_logic lab=hold_late_n}

T {pump_a = clk AND hold_late} 1160 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=Mpump_a1_p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=Mpump_a2_p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1040 0 0 {name=Mpump_a1_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1040 0 0 {name=Mpump_a2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1220 770 1220 700 {}
N 1220 800 1230 800 {}
N 1230 800 1230 770 {}
N 1230 770 1220 770 {}
N 1220 830 1220 870 {}
C {devices/lab_wire.sym} 1220 850 0 0 {name=l20 sig_type=std_logic lab=pump_stack}
N 1220 900 1230 900 {}
N 1230 900 1230 800 {}
N 1220 930 1220 970 {}
N 1220 970 1220 1010 {}
N 1220 970 1420 970 {}
N 1420 970 1420 1010 {}
N 1220 1070 1220 1140 {}
N 1220 1040 1230 1040 {}
N 1230 1040 1230 1070 {}
N 1230 1070 1220 1070 {}
N 1420 1070 1420 1140 {}
N 1420 1040 1430 1040 {}
N 1430 1040 1430 1070 {}
N 1430 1070 1420 1070 {}
N 1180 900 1160 900 {}
N 1160 900 1160 1040 {}
N 1160 1040 1180 1040 {}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l21 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l22 sig_type=std_logic lab=clk_n}
N 1420 970 1560 970 {}
C {devices/lab_wire.sym} 1520 970 0 0 {name=l23 sig_type=std_logic lab=pump_a}

C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=Mpump_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1000 0 0 {name=Mpump_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1620 770 1620 700 {}
N 1620 800 1630 800 {}
N 1630 800 1630 770 {}
N 1630 770 1620 770 {}
N 1620 830 1620 900 {}
N 1620 900 1620 970 {}
N 1620 1030 1620 1140 {}
N 1620 1000 1630 1000 {}
N 1630 1000 1630 1030 {}
N 1630 1030 1620 1030 {}
N 1580 800 1560 800 {}
N 1560 800 1560 970 {}
N 1560 970 1560 1000 {}
N 1560 1000 1580 1000 {}
N 1620 900 1760 900 {}
N 1760 900 1760 1090 {}
N 1760 1090 1900 1090 {}
C {devices/lab_wire.sym} 1720 900 0 0 {name=l24 sig_type=std_logic lab=pump_b}

T {==============================================================
Clock booster
==============================================================} 1760 440 0 0 0.3 0.3 {}
T {Clocked by clk whenever track is low, from the supply ramp on,
so Cboot is full before the first track phase.} 1760 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2180 780 0 0 {name=Mboost_a L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 780 0 1 {name=Mboost_b L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1900 750 1900 700 {}
N 2200 750 2200 700 {}
N 1900 780 1780 780 {}
C {devices/lab_pin.sym} 1780 780 0 0 {name=l25 sig_type=std_logic lab=vss}
N 2200 780 2320 780 {}
C {devices/lab_pin.sym} 2320 780 0 1 {name=l26 sig_type=std_logic lab=vss}
N 1940 780 2200 860 {}
N 2160 780 1900 860 {}
N 1900 810 1900 860 {}
N 1900 860 1900 920 {}
N 1900 920 1900 1030 {}
N 2200 810 2200 860 {}
N 2200 860 2200 920 {}
N 2200 920 2200 1030 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1060 0 0 {name=Cpump_a model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1060 0 0 {name=Cpump_b model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
N 2200 1090 2140 1090 {}
C {devices/lab_pin.sym} 2140 1090 0 0 {name=l27 sig_type=std_logic lab=pump_a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 950 0 0 {name=Cdivide_a model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2020 950 0 0 {name=Cdivide_b model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 1900 920 2020 920 {}
C {devices/lab_wire.sym} 1990 920 0 0 {name=l28 sig_type=std_logic lab=boost_b}
N 2020 980 2020 1140 {}
N 2200 920 2320 920 {}
N 2320 980 2320 1140 {}
T {Cpump is 10 x 10 um against about 30 fF on each drawn boost node.
With 8 x 8 um pumps, Mcharge (1.6 V off its body) filled Cboot
to only 1.46 V by the first track phase at ss_cold.} 1740 1170 0 0 0.2 0.2 {}
T {Cdivide trims the boost to 0.94 vdd at ff_hot, which lowers
the Mcharge gate stress when cap_top has sagged.} 1740 1240 0 0 0.2 0.2 {}

T {==============================================================
Bootstrap core
==============================================================} 2620 440 0 0 0.3 0.3 {}
N 2200 860 2480 860 {}
C {devices/lab_wire.sym} 2420 860 0 0 {name=l29 sig_type=std_logic lab=boost_a}
C {sky130_fd_pr/nfet_01v8.sym} 2500 860 0 0 {name=Mcharge L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {recharges Cboot in one clk half-cycle} 2560 770 0 0 0.2 0.2 {}
N 2520 830 2520 700 {}
N 2520 860 2620 860 {}
C {devices/lab_pin.sym} 2620 860 0 1 {name=l30 sig_type=std_logic lab=vss}
N 2520 890 2520 940 {}
N 2520 940 2520 1070 {}
N 2520 940 2880 940 {}
N 2880 940 3400 940 {}
C {devices/lab_wire.sym} 2700 940 0 0 {name=l31 sig_type=std_logic lab=cap_top}

C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 1100 0 0 {name=Cboot model=cap_mim_m3_1 W=96 L=96 MF=1 spiceprefix=X}
T {18.5 pF keeps vg - vin above 0.9 vdd at ff_hot
with the drawn parasitics. The slow path costs
Cboot more charge, and 16.3 pF left 0.902 vdd} 2540 1150 0 0 0.2 0.2 {}
N 2520 1130 2520 1260 {}
N 2520 1260 2520 1330 {}
N 2520 1330 2520 1570 {}
N 2520 1260 2880 1260 {}
N 2880 1260 3160 1260 {}
C {devices/lab_wire.sym} 2700 1260 0 0 {name=l32 sig_type=std_logic lab=cap_bot}

C {sky130_fd_pr/nfet_01v8.sym} 2500 1600 0 0 {name=Mbottom L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2520 1630 2520 1840 {}
N 2520 1600 2530 1600 {}
N 2530 1600 2530 1630 {}
N 2530 1630 2520 1630 {}

C {sky130_fd_pr/nfet_01v8.sym} 2400 1300 0 1 {name=Minput L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2380 1270 2380 1220 {}
N 2380 1220 2280 1220 {}
N 2380 1330 2520 1330 {}
N 2380 1300 2280 1300 {}
C {devices/lab_pin.sym} 2280 1300 0 0 {name=l33 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2420 1300 0 1 {name=l34 sig_type=std_logic lab=vg}

C {sky130_fd_pr/pfet_01v8.sym} 2860 1000 0 0 {name=Mgate_up L=0.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {0.5/0.5: pulls gate_p up at track end. A 1/0.15
device leaked enough to drain Cboot in track at ff_hot} 2980 985 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2860 1180 0 0 {name=Mgate_hold L=1.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2880 970 2880 940 {}
N 2880 1000 2890 1000 {}
N 2890 1000 2890 970 {}
N 2890 970 2880 970 {}
N 2880 1030 2880 1090 {}
N 2880 1090 2880 1150 {}
N 2880 1210 2880 1260 {}
N 2880 1180 2980 1180 {}
C {devices/lab_pin.sym} 2980 1180 0 1 {name=l35 sig_type=std_logic lab=vss}
N 2840 1000 2820 1000 {}
N 2820 1000 2820 1090 {}
N 2820 1090 2820 1180 {}
N 2820 1180 2840 1180 {}
N 2780 1090 2820 1090 {}
C {devices/lab_pin.sym} 2780 1090 0 0 {name=l36 sig_type=std_logic lab=vg}
N 2880 1090 3160 1090 {}
N 3160 1090 3360 1090 {}
C {devices/lab_wire.sym} 3100 1090 0 0 {name=l37 sig_type=std_logic lab=gate_p}

C {sky130_fd_pr/nfet_01v8.sym} 3140 1180 0 0 {name=Mkick L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 1180 0 0 {name=l38 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 3160 1150 0 1 {name=l101 sig_type=std_logic lab=slow_gate}
N 3160 1210 3160 1260 {}
N 3160 1180 3260 1180 {}
C {devices/lab_pin.sym} 3260 1180 0 1 {name=l39 sig_type=std_logic lab=vss}
T {Mgate_hold: L = 1.5 so that it pulls gate_p down only once vg - cap_bot
nears the boost voltage, not while cap_bot follows vg up a threshold below.
Mkick pulls slow_gate to cap_bot, not vss, so Mslow never
sees more than the boost voltage on its gate.} 2960 1290 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 3380 1090 0 0 {name=Mpass L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {n-well on cap_top. W = 2 lets vg outrun cap_top at turn-on,
so Mgate_up cannot switch Mpass off half way.} 3440 1000 0 0 0.2 0.2 {}
N 3400 1060 3400 940 {}
N 3400 1090 3410 1090 {}
N 3410 1090 3410 1060 {}
N 3410 1060 3400 1060 {}
N 3400 1120 3400 1400 {}

T {==============================================================
Hold pull-down and strike load
==============================================================} 3520 1180 0 0 0.3 0.3 {}
N 3400 1400 3560 1400 {}
N 3560 1400 3860 1400 {}
N 3860 1400 4100 1400 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3560 1500 0 0 {name=Cload model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
T {0.3 pF, with the eleven switch
gates vg holds about 0.5 pF
against strikes} 3580 1680 0 0 0.2 0.2 {}
N 3560 1400 3560 1470 {}
N 3560 1530 3560 1840 {}

C {sky130_fd_pr/nfet_01v8.sym} 3840 1460 0 0 {name=Mcascode L=0.5 W=48 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1460 0 0 {name=l40 sig_type=std_logic lab=vdd}
N 3860 1400 3860 1430 {}
N 3860 1460 3960 1460 {}
C {devices/lab_pin.sym} 3960 1460 0 1 {name=l41 sig_type=std_logic lab=vss}
T {L = 0.5 limits DIBL, which would let pull_mid charge
above vdd in track. About 120 Ohm in series at ss_hot.
Off-state Vds reaches vin + vdd - Vth (about 2.3 V at
ff_hot), the recorded exception to the Vds rule.
No current flows.} 3960 1500 0 0 0.2 0.2 {}
N 3860 1490 3860 1590 {}
C {devices/lab_wire.sym} 3860 1540 0 0 {name=l42 sig_type=std_logic lab=pull_mid}
C {sky130_fd_pr/nfet_01v8.sym} 3840 1620 0 0 {name=Mpull L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3820 1620 0 0 {name=l43 sig_type=std_logic lab=pull_gate}
N 3860 1650 3860 1840 {}
N 3860 1620 3870 1620 {}
N 3870 1620 3870 1650 {}
N 3870 1650 3860 1650 {}

T {==============================================================
Bottom-plate release
==============================================================} -240 1200 0 0 0.3 0.3 {}
T {cap_bot is held at vss until vg, seen on pull_mid, passes an NMOS threshold,
which is when Minput starts to conduct. Released earlier, the slow path would
drag the floating island below vss; later, Minput would pull vin into Mbottom.
release_n = NOT((pull_mid OR release) AND track_on) latches the release
until track falls, so a strike on pull_mid cannot close Mbottom in track.
Mrelease1_n W = 4 against Mrelease1_p 0.42/8 puts the trip close to Vth.} -40 1260 0 0 0.2 0.2 {}
N -240 1400 640 1400 {}
C {devices/lab_pin.sym} -240 1400 0 0 {name=l44 sig_type=std_logic lab=vdd}
N -240 1840 3860 1840 {}
C {devices/lab_pin.sym} -240 1840 0 0 {name=l45 sig_type=std_logic lab=vss}

N -120 1600 -40 1600 {}
C {devices/lab_pin.sym} -120 1600 0 0 {name=l46 sig_type=std_logic lab=pull_mid}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mrelease1_p L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 1700 0 0 {name=Mrelease1_n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1470 20 1400 {}
N 20 1500 30 1500 {}
N 30 1500 30 1470 {}
N 30 1470 20 1470 {}
N 20 1530 20 1600 {}
N 20 1730 20 1840 {}
N 20 1700 30 1700 {}
N 30 1700 30 1730 {}
N 30 1730 20 1730 {}
N -20 1500 -40 1500 {}
N -40 1500 -40 1600 {}
N -40 1600 -40 1700 {}
N -40 1700 -20 1700 {}
N 20 1600 160 1600 {}
C {devices/lab_wire.sym} 120 1600 0 0 {name=l47 sig_type=std_logic lab=release_n}

C {sky130_fd_pr/pfet_01v8.sym} 200 1500 0 0 {name=Mrelease2_p L=1 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 1700 0 0 {name=Mrelease2_n L=1 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 1470 220 1400 {}
N 220 1500 230 1500 {}
N 230 1500 230 1470 {}
N 230 1470 220 1470 {}
N 220 1530 220 1600 {}
N 220 1600 220 1670 {}
N 220 1730 220 1840 {}
N 220 1700 230 1700 {}
N 230 1700 230 1730 {}
N 230 1730 220 1730 {}
N 180 1500 160 1500 {}
N 160 1500 160 1600 {}
N 160 1600 160 1700 {}
N 160 1700 180 1700 {}
N 220 1600 360 1600 {}
C {devices/lab_wire.sym} 320 1600 0 0 {name=l48 sig_type=std_logic lab=release}

T {bottom_gate = NAND(track_on, release)} 380 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=Mbottom_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 400 1500 0 0 {name=Mbottom_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1660 0 0 {name=Mbottom_a_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 1760 0 0 {name=Mbottom_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 1470 420 1400 {}
N 420 1500 430 1500 {}
N 430 1500 430 1470 {}
N 430 1470 420 1470 {}
N 620 1470 620 1400 {}
N 620 1500 630 1500 {}
N 630 1500 630 1470 {}
N 630 1470 620 1470 {}
N 420 1530 420 1600 {}
N 420 1600 620 1600 {}
N 620 1530 620 1600 {}
N 620 1600 620 1630 {}
N 620 1690 620 1730 {}
C {devices/lab_wire.sym} 620 1710 0 0 {name=l49 sig_type=std_logic lab=bottom_stack}
N 620 1790 620 1840 {}
N 620 1760 630 1760 {}
N 630 1760 630 1790 {}
N 630 1790 620 1790 {}
N 620 1660 630 1660 {}
N 630 1660 630 1760 {}
N 380 1500 360 1500 {}
N 360 1500 360 1600 {}
N 360 1600 360 1760 {}
N 360 1760 580 1760 {}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l50 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 580 1660 0 0 {name=l51 sig_type=std_logic lab=track_on}
N 620 1600 2480 1600 {}
C {devices/lab_wire.sym} 760 1600 0 0 {name=l52 sig_type=std_logic lab=bottom_gate}

C {devices/lab_pin.sym} 20 1670 0 1 {name=l102 sig_type=std_logic lab=latch_stack}
C {sky130_fd_pr/pfet_01v8.sym} 0 1980 0 0 {name=Mrelease_on_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1950 0 1 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 1980 0 0 {name=l104 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l105 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 20 1980 0 1 {name=l106 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2140 0 0 {name=Mrelease_on_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2110 0 1 {name=l107 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} -20 2140 0 0 {name=l108 sig_type=std_logic lab=track_on}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l109 sig_type=std_logic lab=latch_stack}
C {devices/lab_pin.sym} 20 2140 0 1 {name=l110 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 2140 0 0 {name=Mlatch_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2110 0 1 {name=l111 sig_type=std_logic lab=latch_stack}
C {devices/lab_pin.sym} 280 2140 0 0 {name=l112 sig_type=std_logic lab=release}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 320 2140 0 1 {name=l114 sig_type=std_logic lab=vss}
T {Mrelease_on_p and Mrelease_on_n: minimum size, logic only.
Mlatch_n: minimum size, it only keeps release_n low.} -40 2230 0 0 0.2 0.2 {}

T {==============================================================
Slow turn-on
==============================================================} 4400 440 0 0 0.3 0.3 {}
T {Mslow charges vg from cap_top with a near-constant current, so the input
switches turn on over about 180 to 560 ns and the bottom plates follow vg slowly.
Mpass, at full strength, takes over once vg has reached cap_top, and then
stays on through the track phase for the strike current on vg.} 4400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 800 0 0 {name=Mslow L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 770 0 1 {name=l115 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 4480 800 0 0 {name=l116 sig_type=std_logic lab=slow_gate}
C {devices/lab_pin.sym} 4520 830 0 1 {name=l117 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 4520 800 0 1 {name=l118 sig_type=std_logic lab=cap_top}
T {0.42/2: vg rises (10 to 90 %) in about
190 ns at ff_hot and 560 ns at ss_cold} 4600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1000 0 0 {name=Mslow_up L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 970 0 1 {name=l119 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 4480 1000 0 0 {name=l120 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 4520 1030 0 1 {name=l121 sig_type=std_logic lab=slow_gate}
C {devices/lab_pin.sym} 4520 1000 0 1 {name=l122 sig_type=std_logic lab=cap_top}
T {0.42/2: turns Mslow off at track end. At 0.42/8 the fall of vg
dragged slow_gate 0.44 V below vss (Mslow Vgs 2.1 V), and
stronger devices drain Cboot while cap_bot follows vg} 4600 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4500 1200 0 0 {name=Mslow_hold L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 4520 1170 0 1 {name=l123 sig_type=std_logic lab=slow_gate}
C {devices/lab_pin.sym} 4480 1200 0 0 {name=l124 sig_type=std_logic lab=vg}
C {devices/lab_pin.sym} 4520 1230 0 1 {name=l125 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 4520 1200 0 1 {name=l126 sig_type=std_logic lab=vss}
T {lvt, 1/0.15: holds slow_gate at cap_bot once Mkick drops out
(cap_bot above vdd - Vth) while vg - cap_bot is only one
threshold; a standard device lost to Mslow_up and vg stalled at ff_hot} 4600 1160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1500 0 0 {name=Mkeep L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1470 0 1 {name=l127 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 4480 1500 0 0 {name=l128 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 4520 1530 0 1 {name=l129 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 4520 1500 0 1 {name=l130 sig_type=std_logic lab=cap_top}
T {0.42/0.5: keeps gate_p at cap_top against Mgate_hold during
the ramp, and is switched off once gate_p has fallen} 4600 1460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 1700 0 0 {name=Mpass_on_p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1670 0 1 {name=l131 sig_type=std_logic lab=cap_top}
C {devices/lab_pin.sym} 4480 1700 0 0 {name=l132 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 4520 1730 0 1 {name=l133 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 4520 1700 0 1 {name=l134 sig_type=std_logic lab=cap_top}
C {sky130_fd_pr/nfet_01v8.sym} 4500 1880 0 0 {name=Mpass_on_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 1850 0 1 {name=l135 sig_type=std_logic lab=pass_on}
C {devices/lab_pin.sym} 4480 1880 0 0 {name=l136 sig_type=std_logic lab=gate_p}
C {devices/lab_pin.sym} 4520 1910 0 1 {name=l137 sig_type=std_logic lab=cap_bot}
C {devices/lab_pin.sym} 4520 1880 0 1 {name=l138 sig_type=std_logic lab=vss}
T {minimum size, pass_on = NOT gate_p
between cap_bot and cap_top} 4600 1760 0 0 0.2 0.2 {}
