v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
comparator.sch   StrongARM comparator with SR output latch
==============================================================} -200 -940 0 0 0.4 0.4 {}
T {==============================================================
Clock gating and reset buffer
==============================================================} -200 -720 0 0 0.3 0.3 {}
T {rst is high while clk is high or comp_en is low} -200 -620 0 0 0.2 0.2 {}
T {clock inverter, logic size} 40 -400 0 0 0.2 0.2 {}
T {gating NAND, logic size} 340 -400 0 0 0.2 0.2 {}
T {buffer, logic size} 900 -400 0 0 0.2 0.2 {}
T {2x drive for tail
and four reset gates} 1140 -400 0 0 0.2 0.2 {}
T {==============================================================
StrongARM latch
==============================================================} 1340 -720 0 0 0.3 0.3 {}
T {long tail sets the current,
pair in moderate inversion} 2300 -500 0 0 0.2 0.2 {}
T {lvt for headroom at vcm 0.6 V,
20 um2 for offset,
long for trim range} 2340 -310 0 0 0.2 0.2 {}
T {lvt, turns on early
in integration} 2440 -175 0 0 0.2 0.2 {}
T {cross NMOS,
regeneration} 2090 40 0 0 0.2 0.2 {}
T {clears lat_n and
trim load in reset} 1560 -80 0 0 0.2 0.2 {}
T {clears lat_p and
trim load in reset} 2580 -80 0 0 0.2 0.2 {}
T {output reset,
minimum size} 1760 40 0 0 0.2 0.2 {}
T {output reset,
minimum size} 2420 40 0 0 0.2 0.2 {}
T {==============================================================
SR latch and output
==============================================================} 2900 -720 0 0 0.3 0.3 {}
T {The NAND latch holds the decision through reset.} 2900 -620 0 0 0.2 0.2 {}
T {isolates out_n,
logic size} 3080 -400 0 0 0.2 0.2 {}
T {isolates out_p,
logic size} 3420 -400 0 0 0.2 0.2 {}
T {SR latch, logic size} 3680 -400 0 0 0.2 0.2 {}
T {SR latch, logic size} 4200 -400 0 0 0.2 0.2 {}
T {output inverter, logic size} 4800 -400 0 0 0.2 0.2 {}
N -200 -560 4760 -560 {lab=vdd}
N -200 150 4760 150 {lab=vss}
N 20 -560 20 -330 {}
N 20 30 20 150 {}
N 20 -270 20 -150 {}
N 20 -150 20 -30 {}
N -20 -300 -20 -150 {}
N -20 -150 -20 0 {}
N -120 -150 -20 -150 {}
N 20 -150 280 -150 {}
N 320 -560 320 -330 {}
N 600 -560 600 -330 {}
N 320 -270 320 -230 {}
N 600 -270 600 -230 {}
N 320 -230 600 -230 {}
N 320 -230 320 -150 {}
N 320 -90 320 -30 {}
N 320 30 320 150 {}
N 280 -300 280 -150 {}
N 280 -150 280 -120 {}
N 640 -300 680 -300 {}
N 680 -300 680 0 {}
N 680 0 680 80 {}
N 360 0 680 0 {}
N 580 80 680 80 {}
N 880 -560 880 -330 {}
N 880 30 880 150 {}
N 880 -270 880 -150 {}
N 880 -150 880 -30 {}
N 840 -300 840 -230 {}
N 840 -230 840 0 {}
N 600 -230 840 -230 {}
N 1120 -560 1120 -330 {}
N 1120 30 1120 150 {}
N 1120 -270 1120 -150 {}
N 1120 -150 1120 -30 {}
N 1080 -300 1080 -150 {}
N 1080 -150 1080 0 {}
N 880 -150 1080 -150 {}
N 1120 -150 1340 -150 {}
N 1340 -480 1340 -150 {}
N 1340 -150 1340 80 {}
N 1340 -480 2100 -480 {}
N 1340 80 1500 80 {}
N 1500 80 1700 80 {}
N 1500 0 1500 80 {}
N 1700 0 1700 80 {}
N 1540 -30 1540 -240 {}
N 1540 30 1540 150 {}
N 1740 30 1740 150 {}
N 1740 -30 1740 -60 {}
N 1740 -60 2000 -60 {}
N 1480 -240 1540 -240 {}
N 1540 -240 2000 -240 {}
N 2140 -560 2140 -510 {}
N 2140 -450 2140 -400 {}
N 2000 -400 2140 -400 {}
N 2140 -400 2280 -400 {}
N 2000 -400 2000 -370 {}
N 2280 -400 2280 -370 {}
N 1860 -340 1960 -340 {}
N 2320 -340 2420 -340 {}
N 2000 -310 2000 -240 {}
N 2000 -240 2000 -180 {}
N 2280 -310 2280 -240 {}
N 2280 -240 2280 -180 {}
N 2000 -120 2000 -60 {}
N 2000 -60 2000 -30 {}
N 2280 -120 2280 -90 {}
N 2280 -90 2280 -30 {}
N 2040 -150 2040 -90 {}
N 2040 -90 2040 0 {}
N 2240 -150 2240 -60 {}
N 2240 -60 2240 0 {}
N 2040 -90 2280 -90 {}
N 2000 -60 2240 -60 {}
N 2000 30 2000 150 {}
N 2280 30 2280 150 {}
N 2540 -30 2540 -90 {}
N 2280 -90 2540 -90 {}
N 2540 30 2540 150 {}
N 2740 -30 2740 -240 {}
N 2280 -240 2740 -240 {}
N 2740 -240 2800 -240 {}
N 2740 30 2740 150 {}
N 2580 0 2580 80 {}
N 2780 0 2780 80 {}
N 2580 80 2780 80 {}
N 2780 80 2840 80 {}
N 2940 -150 3000 -150 {}
N 3000 -300 3000 -150 {}
N 3000 -150 3000 0 {}
N 3040 -560 3040 -330 {}
N 3040 -270 3040 -150 {}
N 3040 -150 3040 -30 {}
N 3040 30 3040 150 {}
N 3040 -150 3100 -150 {}
N 3280 -150 3340 -150 {}
N 3340 -300 3340 -150 {}
N 3340 -150 3340 0 {}
N 3380 -560 3380 -330 {}
N 3380 -270 3380 -150 {}
N 3380 -150 3380 -30 {}
N 3380 30 3380 150 {}
N 3380 -150 3600 -150 {}
N 3600 -300 3600 -150 {}
N 3600 -150 3600 -120 {}
N 3640 -560 3640 -330 {}
N 3920 -560 3920 -330 {}
N 3640 -270 3640 -230 {}
N 3920 -270 3920 -230 {}
N 3640 -230 3920 -230 {}
N 3640 -230 3640 -150 {}
N 3640 -90 3640 -30 {}
N 3640 30 3640 150 {}
N 3960 -300 4000 -300 {}
N 4000 -300 4000 -200 {}
N 4000 -200 4000 0 {}
N 3680 0 4000 0 {}
N 3920 -230 4080 -230 {}
N 4080 -300 4120 -300 {}
N 4080 -300 4080 -230 {}
N 4080 -230 4080 0 {}
N 4080 0 4400 0 {}
N 4160 -560 4160 -330 {}
N 4440 -560 4440 -330 {}
N 4160 -270 4160 -200 {}
N 4440 -270 4440 -200 {}
N 4160 -200 4440 -200 {}
N 4440 -200 4440 -150 {}
N 4000 -200 4160 -200 {}
N 4440 -90 4440 -30 {}
N 4440 30 4440 150 {}
N 4480 -300 4480 -260 {}
N 4480 -260 4480 -120 {}
N 4480 -260 4540 -260 {}
N 4440 -200 4720 -200 {}
N 4720 -300 4720 -200 {}
N 4720 -200 4720 0 {}
N 4760 -560 4760 -330 {}
N 4760 30 4760 150 {}
N 4760 -270 4760 -150 {}
N 4760 -150 4760 -30 {}
N 4760 -150 4860 -150 {}
C {devices/iopin.sym} -200 -560 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 150 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -120 -150 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} 580 80 0 0 {name=p4 lab=comp_en}
C {devices/ipin.sym} 1860 -340 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} 2420 -340 0 1 {name=p6 lab=inn}
C {devices/opin.sym} 4860 -150 0 0 {name=p7 lab=out}
C {devices/iopin.sym} 2800 -240 0 0 {name=p8 lab=lat_p}
C {devices/iopin.sym} 1480 -240 0 1 {name=p9 lab=lat_n}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MCKP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCKN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MGP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 620 -300 0 1 {name=MGP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 300 -120 0 0 {name=MGN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 340 0 0 1 {name=MGN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 860 -300 0 0 {name=MBP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -300 0 0 {name=MBP2 L=0.15 W=1.68 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MBN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -480 0 0 {name=MTAIL L=2 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -340 0 0 {name=MINP L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 -340 0 1 {name=MINN L=2 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2020 -150 0 1 {name=MLPN L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2260 -150 0 0 {name=MLPP L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2020 0 0 1 {name=MLNN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2260 0 0 0 {name=MLNP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1520 0 0 0 {name=MRIN L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2760 0 0 1 {name=MRIP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1720 0 0 0 {name=MRON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2560 0 0 1 {name=MROP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3360 -300 0 0 {name=MSP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3360 0 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3020 -300 0 0 {name=MRP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3020 0 0 0 {name=MRN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3620 -300 0 0 {name=MQP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 3940 -300 0 1 {name=MQP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3620 -120 0 0 {name=MQN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3660 0 0 1 {name=MQN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4460 -300 0 1 {name=MPP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4140 -300 0 0 {name=MPP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4460 -120 0 1 {name=MPN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4420 0 0 0 {name=MPN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4740 -300 0 0 {name=MOP L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4740 0 0 0 {name=MON L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -300 0 1 {name=lb1 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=lb2 lab=vss}
C {devices/lab_pin.sym} 320 -300 0 1 {name=lb3 lab=vdd}
C {devices/lab_pin.sym} 600 -300 0 0 {name=lb4 lab=vdd}
C {devices/lab_pin.sym} 320 -120 0 1 {name=lb5 lab=vss}
C {devices/lab_pin.sym} 320 0 0 0 {name=lb6 lab=vss}
C {devices/lab_pin.sym} 880 -300 0 1 {name=lb7 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 1 {name=lb8 lab=vss}
C {devices/lab_pin.sym} 1120 -300 0 1 {name=lb9 lab=vdd}
C {devices/lab_pin.sym} 1120 0 0 1 {name=lb10 lab=vss}
C {devices/lab_pin.sym} 2140 -480 0 1 {name=lb11 lab=vdd}
C {devices/lab_pin.sym} 2000 -340 0 1 {name=lb12 lab=vdd}
C {devices/lab_pin.sym} 2280 -340 0 0 {name=lb13 lab=vdd}
C {devices/lab_pin.sym} 2000 -150 0 0 {name=lb14 lab=vdd}
C {devices/lab_pin.sym} 2280 -150 0 1 {name=lb15 lab=vdd}
C {devices/lab_pin.sym} 2000 0 0 0 {name=lb16 lab=vss}
C {devices/lab_pin.sym} 2280 0 0 1 {name=lb17 lab=vss}
C {devices/lab_pin.sym} 1540 0 0 1 {name=lb18 lab=vss}
C {devices/lab_pin.sym} 1740 0 0 1 {name=lb19 lab=vss}
C {devices/lab_pin.sym} 2540 0 0 0 {name=lb20 lab=vss}
C {devices/lab_pin.sym} 2740 0 0 0 {name=lb21 lab=vss}
C {devices/lab_pin.sym} 3040 -300 0 1 {name=lb22 lab=vdd}
C {devices/lab_pin.sym} 3040 0 0 1 {name=lb23 lab=vss}
C {devices/lab_pin.sym} 3380 -300 0 1 {name=lb24 lab=vdd}
C {devices/lab_pin.sym} 3380 0 0 1 {name=lb25 lab=vss}
C {devices/lab_pin.sym} 3640 -300 0 1 {name=lb26 lab=vdd}
C {devices/lab_pin.sym} 3920 -300 0 0 {name=lb27 lab=vdd}
C {devices/lab_pin.sym} 3640 -120 0 1 {name=lb28 lab=vss}
C {devices/lab_pin.sym} 3640 0 0 0 {name=lb29 lab=vss}
C {devices/lab_pin.sym} 4160 -300 0 1 {name=lb30 lab=vdd}
C {devices/lab_pin.sym} 4440 -300 0 0 {name=lb31 lab=vdd}
C {devices/lab_pin.sym} 4440 -120 0 0 {name=lb32 lab=vss}
C {devices/lab_pin.sym} 4440 0 0 1 {name=lb33 lab=vss}
C {devices/lab_pin.sym} 4760 -300 0 1 {name=lb34 lab=vdd}
C {devices/lab_pin.sym} 4760 0 0 1 {name=lb35 lab=vss}
C {devices/lab_wire.sym} 150 -150 0 0 {name=lw1 lab=clk_b}
C {devices/lab_wire.sym} 320 -60 0 1 {name=lw2 lab=gate_mid}
C {devices/lab_wire.sym} 780 -230 0 0 {name=lw3 lab=eval_n}
C {devices/lab_wire.sym} 1000 -150 0 0 {name=lw4 lab=eval}
C {devices/lab_wire.sym} 1640 -480 0 0 {name=lw5 lab=rst}
C {devices/lab_wire.sym} 1880 -60 0 0 {name=lw6 lab=out_n}
C {devices/lab_wire.sym} 2220 -400 0 0 {name=lw7 lab=tail}
C {devices/lab_wire.sym} 2420 -90 0 0 {name=lw8 lab=out_p}
C {devices/lab_pin.sym} 2840 80 0 1 {name=ll1 lab=rst}
C {devices/lab_pin.sym} 2940 -150 0 0 {name=ll2 lab=out_n}
C {devices/lab_pin.sym} 3100 -150 0 1 {name=ll3 lab=clr_n}
C {devices/lab_pin.sym} 3280 -150 0 0 {name=ll4 lab=out_p}
C {devices/lab_wire.sym} 3520 -150 0 0 {name=lw9 lab=set_n}
C {devices/lab_wire.sym} 3640 -60 0 1 {name=lw10 lab=q_mid}
C {devices/lab_wire.sym} 3960 -230 0 0 {name=lw11 lab=hold}
C {devices/lab_wire.sym} 4300 -200 0 0 {name=lw12 lab=hold_b}
C {devices/lab_wire.sym} 4440 -60 0 1 {name=lw13 lab=qb_mid}
C {devices/lab_pin.sym} 4540 -260 0 1 {name=ll5 lab=clr_n}
