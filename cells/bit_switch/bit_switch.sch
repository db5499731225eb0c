v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
bit_switch.sch   bottom-plate switches for one DAC bit
==============================================================} 660 -560 0 0 0.4 0.4 {}

C {devices/iopin.sym} 1000 -200 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} 660 800 0 1 {name=p2 lab=vss}
C {devices/iopin.sym} 2160 100 0 0 {name=p3 lab=vin}
C {devices/iopin.sym} 2040 -120 0 0 {name=p4 lab=vref}
C {devices/ipin.sym} 1000 -100 0 0 {name=p5 lab=vg}
C {devices/ipin.sym} 1000 0 0 0 {name=p6 lab=hold}
C {devices/ipin.sym} 1000 100 0 0 {name=p7 lab=hold_n}
C {devices/ipin.sym} 660 600 0 0 {name=p8 lab=bit}
C {devices/iopin.sym} 2240 300 0 0 {name=p9 lab=bot}

T {==============
Bit buffer
==============} 660 120 0 0 0.3 0.3 {}
T {==============
Drivers
==============} 1380 -400 0 0 0.3 0.3 {}
T {==============
Switches
==============} 1860 -400 0 0 0.3 0.3 {}

N 1000 -200 1680 -200 {}
N 1000 0 1100 0 {}

T {hold and hold_n are shared by the eleven
bit switches and come from track_timing.} 700 -340 0 0 0.25 0.25 {}

T {Gates are sized as the unit inverter (PMOS W = 1,
NMOS W = 0.5, L = 0.15), with series devices doubled.} 660 880 0 0 0.25 0.25 {}
T {The buffer sharpens the bit edge, so the gap between
reference and ground switching stays short. Mbit2 is
doubled because it drives four gates.} 680 240 0 0 0.25 0.25 {}

N 700 400 1020 400 {}
N 660 800 1920 800 {}
C {devices/lab_pin.sym} 700 400 0 0 {name=l11 lab=vdd}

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
C {devices/lab_pin.sym} 1440 460 0 0 {name=l26 lab=hold_n}
C {devices/lab_pin.sym} 1640 660 0 0 {name=l27 lab=hold_n}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=Mref L=0.35 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {lvt, W = 5 at L = 0.35: with vref as its only
gate drive the standard PMOS loses half its overdrive
at ss_cold. Sized so that the MSB plate, alone on vref
at track end, is held as firmly as the ten plates
on ground move, so the floating top plate stays
within -0.15 to 1.35 V at every corner.} 1960 30 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2060 200 0 0 {name=Mswitch L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W = 8 gives about 300 Ohm at ss_cold.
Its gate is part of the vg strike load.} 1960 320 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 600 0 0 {name=Mground L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {W = 0.42: every bit's ground switch is this one,
so ten of them pull against the MSB's Mref at
track end. Wider ones drag the top plate below
-0.15 V before the MSB plate is held.} 1960 650 0 0 0.25 0.25 {}
