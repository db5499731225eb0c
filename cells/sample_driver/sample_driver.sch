v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
sample_driver.sch   sample driver and top-plate switch
==============================================================} -400 -600 0 0 0.4 0.4 {}

T {Ports} -400 -460 0 0 0.3 0.3 {}
C {devices/iopin.sym} -380 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -380 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -380 -340 0 0 {name=p3 lab=sample}
C {devices/iopin.sym} -380 -310 0 0 {name=p4 lab=top}
C {devices/iopin.sym} -380 -280 0 0 {name=p5 lab=vcm}
C {devices/opin.sym} -380 -250 0 0 {name=p6 lab=sgate}

T {==============================================================
Driver chain
==============================================================} -20 -300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mstage1_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=sample}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=stage1}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=Mstage1_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 1 {name=l5 lab=stage1}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=sample}
C {devices/lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mstage2_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=stage1}
C {devices/lab_pin.sym} 320 30 0 1 {name=l11 lab=stage2}
C {devices/lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=Mstage2_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 1 {name=l13 lab=stage2}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=stage1}
C {devices/lab_pin.sym} 320 180 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 150 0 1 {name=l16 lab=vss}

C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=Mstage3_p L=0.15 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l18 lab=stage2}
C {devices/lab_pin.sym} 620 30 0 1 {name=l19 lab=stage3}
C {devices/lab_pin.sym} 620 0 0 1 {name=l20 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=Mstage3_n L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 1 {name=l21 lab=stage3}
C {devices/lab_pin.sym} 580 150 0 0 {name=l22 lab=stage2}
C {devices/lab_pin.sym} 620 180 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 100 0 0 {name=Cstage3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 70 0 1 {name=l25 lab=stage3}
C {devices/lab_pin.sym} 800 130 0 1 {name=l26 lab=vss}
T {stage3 holds the last stage on in hold. The W = 6 pull-up and
0.1 pF keep a 250 fC upset on it below the last-stage threshold.} 580 220 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1100 0 0 0 {name=Mlast_p L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l28 lab=stage3}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l29 lab=sgate}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l30 lab=vdd}
T {weak pull-up, sgate rise
is not timing critical} 1120 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 150 0 0 {name=Mlast_n L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 120 0 1 {name=l31 lab=sgate}
C {devices/lab_pin.sym} 1080 150 0 0 {name=l32 lab=stage3}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l34 lab=vss}
T {W = 16: about 75 Ohm
at ss_hot} 1120 200 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 100 0 0 {name=Cstrike model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 70 0 1 {name=l35 lab=sgate}
C {devices/lab_pin.sym} 1400 130 0 1 {name=l36 lab=vss}
T {0.4 pF strike load, about 0.5 pF
on sgate with the driver junctions} 1420 150 0 0 0.2 0.2 {}

T {==============================================================
Top-plate switch
==============================================================} -20 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=Mtop L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 1 {name=l37 lab=top}
C {devices/lab_pin.sym} -20 700 0 0 {name=l38 lab=sgate}
C {devices/lab_pin.sym} 20 730 0 1 {name=l39 lab=vcm}
C {devices/lab_pin.sym} 20 700 0 1 {name=l40 lab=vss}
T {L = 0.5 avoids the reverse short-channel Vth rise at ss_cold,
where this gives about 0.14 mS. W = 1 keeps leakage and injection low.} 20 760 0 0 0.2 0.2 {}
