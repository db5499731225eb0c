v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bit_switch.sch   bottom-plate switches for one DAC bit
==============================================================} -200 -560 0 0 0.4 0.4 {}

C {devices/iopin.sym} -160 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -160 200 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 2160 100 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} 2040 -120 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} -160 -100 0 0 {name=p5 lab=vg}
C {devices/ipin.sym} -160 0 0 0 {name=p6 lab=track}
C {devices/ipin.sym} 660 600 0 0 {name=p7 lab=bit}
C {devices/iopin.sym} 2240 300 0 0 {name=p8 lab=bot}

T {==============================
Break-before-make logic
==============================} -200 -400 0 0 0.3 0.3 {}
T {==============
Drivers
==============} 1380 -400 0 0 0.3 0.3 {}
T {==============
Switches
==============} 1860 -400 0 0 0.3 0.3 {}

N -160 -200 1680 -200 {}
N -160 200 1200 200 {}

T {Long L = 4 stages delay track. The reference and ground switches close only
after the chain has seen track low, several ns after vg has been pulled down.} -40 -300 0 0 0.25 0.25 {}

N -160 0 -40 0 {}
N -40 -60 -40 60 {}
N -40 -60 -20 -60 {}
N -40 60 -20 60 {}
N 20 -60 20 -200 {}
N 20 60 20 200 {}
N 20 -30 20 30 {}
N 20 0 160 0 {}
C {devices/lab_wire.sym} 120 0 0 0 {name=l1 lab=delay1}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=Mdelay1_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=Mdelay1_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 160 -60 160 60 {}
N 160 -60 180 -60 {}
N 160 60 180 60 {}
N 220 -60 220 -200 {}
N 220 60 220 200 {}
N 220 -30 220 30 {}
N 220 0 360 0 {}
C {devices/lab_wire.sym} 320 0 0 0 {name=l2 lab=delay2}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=Mdelay2_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 200 60 0 0 {name=Mdelay2_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 360 -60 360 60 {}
N 360 -60 380 -60 {}
N 360 60 380 60 {}
N 420 -60 420 -200 {}
N 420 60 420 200 {}
N 420 -30 420 30 {}
N 420 0 560 0 {}
C {devices/lab_wire.sym} 520 0 0 0 {name=l3 lab=delay3}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=Mdelay3_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=Mdelay3_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 560 -60 560 60 {}
N 560 -60 580 -60 {}
N 560 60 580 60 {}
N 620 -60 620 -200 {}
N 620 60 620 200 {}
N 620 -30 620 30 {}
N 620 0 780 0 {}
C {devices/lab_wire.sym} 760 0 0 0 {name=l4 lab=track_delayed}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=Mdelay4_p L=4 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 60 0 0 {name=Mdelay4_n L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

T {hold = NOR(track, track_delayed)
series PMOS doubled} 760 -300 0 0 0.25 0.25 {}
N 780 -60 780 60 {}
N 780 -60 800 -60 {}
N 780 60 800 60 {}
N 840 -140 840 -200 {}
N 840 -110 840 -90 {}
N 840 -30 840 30 {}
N 840 60 840 200 {}
N 1040 60 1040 200 {}
N 1040 30 1040 0 {}
N 840 0 1140 0 {}
C {devices/lab_pin.sym} 800 -140 0 0 {name=l5 lab=track}
C {devices/lab_pin.sym} 1000 60 0 0 {name=l6 lab=track}
C {devices/lab_pin.sym} 840 -60 0 1 {name=l7 lab=vdd}
C {devices/lab_wire.sym} 840 -100 0 0 {name=l8 lab=hold_stack}
C {devices/lab_wire.sym} 960 0 0 0 {name=l9 lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 820 -140 0 0 {name=Mhold_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 820 -60 0 0 {name=Mhold_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 820 60 0 0 {name=Mhold_b_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1020 60 0 0 {name=Mhold_a_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 1140 -60 1140 60 {}
N 1140 -60 1160 -60 {}
N 1140 60 1160 60 {}
N 1200 -60 1200 -200 {}
N 1200 60 1200 200 {}
N 1200 -30 1200 30 {}
N 1200 0 1300 0 {}
N 1300 0 1300 460 {}
C {devices/lab_wire.sym} 1300 400 0 0 {name=l10 lab=hold_n}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -60 0 0 {name=Mhold_n_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1180 60 0 0 {name=Mhold_n_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

T {Gates are sized as the unit inverter (PMOS W = 1,
NMOS W = 0.5, L = 0.15), with series devices doubled.} -200 560 0 0 0.25 0.25 {}
T {The buffer sharpens the bit edge, so the gap between
reference and ground switching stays short. Mbit2 is
doubled because it drives four gates.} 680 240 0 0 0.25 0.25 {}

N 700 400 1020 400 {}
N 700 800 1920 800 {}
C {devices/lab_pin.sym} 700 400 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 800 0 0 {name=l12 lab=vss}

N 660 600 760 600 {}
N 760 540 760 660 {}
N 760 540 780 540 {}
N 760 660 780 660 {}
N 820 540 820 400 {}
N 820 660 820 800 {}
N 820 570 820 630 {}
N 820 600 960 600 {}
C {devices/lab_wire.sym} 920 600 0 0 {name=l13 lab=bit_n}
C {sky130_fd_pr/pfet_01v8.sym} 800 540 0 0 {name=Mbit1_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 800 660 0 0 {name=Mbit1_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 960 540 960 660 {}
N 960 540 980 540 {}
N 960 660 980 660 {}
N 1020 540 1020 400 {}
N 1020 660 1020 800 {}
N 1020 570 1020 630 {}
N 1020 600 1420 600 {}
C {devices/lab_wire.sym} 1200 600 0 0 {name=l14 lab=bit_buffered}
C {sky130_fd_pr/pfet_01v8.sym} 1000 540 0 0 {name=Mbit2_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 660 0 0 {name=Mbit2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

T {ref_gate = NAND(hold, bit_buffered)
series NMOS doubled} 1380 -300 0 0 0.25 0.25 {}
N 1100 0 1100 -150 {}
N 1100 -150 1360 -150 {}
N 1360 -150 1360 0 {}
N 1360 0 1420 0 {}
N 1420 -60 1420 60 {}
N 1420 -60 1440 -60 {}
N 1420 60 1440 60 {}
N 1480 -60 1480 -200 {}
N 1680 -60 1680 -200 {}
N 1480 -30 1480 30 {}
N 1680 -30 1680 0 {}
N 1480 0 1880 0 {}
N 1480 90 1480 110 {}
N 1480 140 1480 200 {}
N 1250 600 1250 140 {}
N 1250 140 1440 140 {}
N 1400 140 1400 260 {}
N 1400 260 1580 260 {}
N 1580 260 1580 -60 {}
N 1580 -60 1640 -60 {}
C {devices/lab_pin.sym} 1480 60 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1480 200 0 1 {name=l16 lab=vss}
C {devices/lab_wire.sym} 1480 100 0 0 {name=l17 lab=ref_stack}
C {devices/lab_wire.sym} 1840 0 0 0 {name=l18 lab=ref_gate}
C {sky130_fd_pr/pfet_01v8.sym} 1460 -60 0 0 {name=Mref_a_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1660 -60 0 0 {name=Mref_b_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 60 0 0 {name=Mref_a_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 140 0 0 {name=Mref_b_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

T {ground_gate = NOR(hold_n, bit_buffered)
series PMOS doubled} 1380 830 0 0 0.25 0.25 {}
N 1300 460 1440 460 {}
N 1300 300 1620 300 {}
N 1620 300 1620 660 {}
N 1620 660 1640 660 {}
N 1420 540 1420 660 {}
N 1420 540 1440 540 {}
N 1420 660 1440 660 {}
N 1480 460 1480 400 {}
N 1480 490 1480 510 {}
N 1480 570 1480 630 {}
N 1480 660 1480 800 {}
N 1680 660 1680 800 {}
N 1680 630 1680 600 {}
N 1480 600 1880 600 {}
C {devices/lab_pin.sym} 1480 400 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1480 540 0 1 {name=l20 lab=vdd}
C {devices/lab_wire.sym} 1480 500 0 0 {name=l21 lab=ground_stack}
C {devices/lab_wire.sym} 1840 600 0 0 {name=l22 lab=ground_gate}
C {sky130_fd_pr/pfet_01v8.sym} 1460 460 0 0 {name=Mground_a_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1460 540 0 0 {name=Mground_b_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1460 660 0 0 {name=Mground_b_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1660 660 0 0 {name=Mground_a_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}

N 1920 -30 1920 -120 {}
N 1920 -120 2040 -120 {}
N 1920 30 1920 570 {}
N 1920 300 2240 300 {}
N 2080 170 2080 100 {}
N 2080 100 2160 100 {}
N 2080 230 2080 300 {}
N 1920 600 1920 800 {}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2040 200 0 0 {name=l24 lab=vg}
C {devices/lab_pin.sym} 2080 200 0 1 {name=l25 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=Mref L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {W = 4 settles 1.4 pF in a few ns
at ss_cold (Vgs 1.5 V)} 1960 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 200 0 0 {name=Mswitch L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W = 8 gives about 300 Ohm at ss_cold.
Its gate is part of the vg strike load.} 1960 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=Mground L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W = 2 matches Mref
at full gate drive} 1960 650 0 0 0.25 0.25 {}
