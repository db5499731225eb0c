v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
sample_driver.sch   sample driver and top-plate switch
==============================================================} -200 -660 0 0 0.4 0.4 {}
T {==============================================================
Driver chain
==============================================================} -200 -460 0 0 0.3 0.3 {}
T {stage3 holds the last stage on in hold.
The W = 6 pull-up and 0.1 pF keep a 250 fC
upset on it below the last-stage threshold.} 640 -250 0 0 0.2 0.2 {}
T {weak pull-up, sgate rise
is not timing critical} 1140 -250 0 0 0.2 0.2 {}
T {W = 16 for about
75 ohm at ss_hot} 1140 150 0 0 0.2 0.2 {}
T {0.4 pF strike load, about 0.5 pF
on sgate with the driver junctions} 1420 130 0 0 0.2 0.2 {}
T {==============================================================
Top-plate switch
==============================================================} 1780 -460 0 0 0.3 0.3 {}
T {L = 0.5 avoids the reverse short-channel
Vth rise at ss_cold. W = 2.5 holds top within
0.05 V at track start while the plates charge
to vin. Wider leaks more than 0.3 LSB at ff_hot
with top below vss in the first trial.} 1780 150 0 0 0.2 0.2 {}
N -200 -300 1120 -300 {lab=vdd}
N -200 300 1400 300 {lab=vss}
N -120 0 -20 0 {lab=sample}
N 20 -300 20 -130 {lab=vdd}
N 20 130 20 300 {lab=vss}
N -20 -100 -20 0 {}
N -20 0 -20 100 {}
N 20 -70 20 0 {lab=stage1}
N 20 0 20 70 {lab=stage1}
N 320 -300 320 -130 {lab=vdd}
N 320 130 320 300 {lab=vss}
N 280 -100 280 0 {}
N 280 0 280 100 {}
N 320 -70 320 0 {lab=stage2}
N 320 0 320 70 {lab=stage2}
N 620 -300 620 -130 {lab=vdd}
N 620 130 620 300 {lab=vss}
N 580 -100 580 0 {}
N 580 0 580 100 {}
N 620 -70 620 0 {lab=stage3}
N 620 0 620 70 {lab=stage3}
N 1120 -300 1120 -130 {lab=vdd}
N 1120 130 1120 300 {lab=vss}
N 1080 -100 1080 0 {}
N 1080 0 1080 100 {}
N 1120 -70 1120 0 {lab=sgate}
N 1120 0 1120 70 {lab=sgate}
N 20 0 280 0 {lab=stage1}
N 320 0 580 0 {lab=stage2}
N 620 0 800 0 {lab=stage3}
N 800 0 1080 0 {lab=stage3}
N 800 0 800 30 {lab=stage3}
N 800 90 800 300 {lab=vss}
N 1120 0 1400 0 {lab=sgate}
N 1400 0 1600 0 {lab=sgate}
N 1600 0 1880 0 {lab=sgate}
N 1400 0 1400 30 {lab=sgate}
N 1400 90 1400 300 {lab=vss}
N 1600 0 1600 -140 {lab=sgate}
N 1600 -140 1680 -140 {lab=sgate}
N 1920 -30 1920 -100 {lab=top}
N 1920 -100 2000 -100 {lab=top}
N 1920 30 1920 100 {lab=vcm}
N 1920 100 2000 100 {lab=vcm}
C {devices/iopin.sym} -200 -300 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 300 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} 2000 -100 0 0 {name=p4 lab=top}
C {devices/iopin.sym} 2000 100 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} 1680 -140 0 0 {name=p6 lab=sgate}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=Mstage1_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=Mstage1_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=Mstage2_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=Mstage2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=Mstage3_p L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Mstage3_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 60 0 0 {name=Cstage3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=Mlast_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=Mlast_n L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 60 0 0 {name=Cstrike model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=Mtop L=0.5 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 100 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 100 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l9 lab=vss}
C {devices/lab_wire.sym} 160 0 0 0 {name=l10 lab=stage1}
C {devices/lab_wire.sym} 460 0 0 0 {name=l11 lab=stage2}
C {devices/lab_wire.sym} 960 0 0 0 {name=l12 lab=stage3}
