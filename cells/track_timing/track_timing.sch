v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==============================================================
track_timing.sch   shared hold lines and DAC order delay
==============================================================} -240 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -240 0 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -240 440 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 1020 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -200 220 0 0 {name=p4 lab=track}
C {devices/opin.sym} 1240 1020 0 0 {name=p5 lab=clk_late}
C {devices/opin.sym} 1240 400 0 0 {name=p6 lab=hold}
C {devices/opin.sym} 1240 220 0 0 {name=p7 lab=hold_n}
T {==============================================================
Hold lines
==============================================================} -240 -220 0 0 0.3 0.3 {}
N -240 0 1160 0 {}
N -240 440 1160 440 {}
N -200 220 -40 220 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=Mtrack_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 100 30 100 {}
N 30 100 30 70 {}
N 30 70 20 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=Mtrack_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 300 30 300 {}
N 30 300 30 330 {}
N 30 330 20 330 {}
N 20 70 20 0 {}
N 20 130 20 220 {}
N 20 220 20 270 {}
N 20 330 20 440 {}
N -20 100 -40 100 {}
N -40 100 -40 220 {}
N -40 220 -40 300 {}
N -40 300 -20 300 {}
N 20 220 160 220 {}
C {devices/lab_wire.sym} 120 220 0 0 {name=l1 sig_type=std_logic lab=track_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 100 0 0 {name=Mhold_up L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 100 230 100 {}
N 230 100 230 70 {}
N 230 70 220 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 250 0 0 {name=Mhold_limit L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 250 240 250 {}
C {devices/lab_pin.sym} 240 250 0 1 {name=l2 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 350 0 0 {name=Mhold_down L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 350 230 350 {}
N 230 350 230 380 {}
N 230 380 220 380 {}
N 220 70 220 0 {}
N 220 130 220 220 {}
N 220 280 220 320 {}
C {devices/lab_wire.sym} 220 300 0 0 {name=l3 sig_type=std_logic lab=hold_stack}
N 220 380 220 440 {}
C {devices/lab_pin.sym} 180 250 0 0 {name=l4 sig_type=std_logic lab=vdd}
N 180 100 160 100 {}
N 160 100 160 350 {}
N 160 350 180 350 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 280 0 0 {name=Chold model=cap_mim_m3_1 W=9 L=9 MF=1 spiceprefix=X}
N 220 220 300 220 {}
N 300 220 300 250 {}
N 300 310 300 440 {}
N 300 220 360 220 {}
C {devices/lab_wire.sym} 320 220 0 0 {name=l5 sig_type=std_logic lab=hold_ramp}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=Msense_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 420 100 430 100 {}
N 430 100 430 70 {}
N 430 70 420 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=Msense_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 300 430 300 {}
N 430 300 430 330 {}
N 430 330 420 330 {}
N 420 70 420 0 {}
N 420 130 420 220 {}
N 420 220 420 270 {}
N 420 330 420 440 {}
N 380 100 360 100 {}
N 360 100 360 220 {}
N 360 220 360 300 {}
N 360 300 380 300 {}
N 420 220 560 220 {}
C {devices/lab_wire.sym} 520 220 0 0 {name=l6 sig_type=std_logic lab=hold_sense}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=Mbuffer_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 100 630 100 {}
N 630 100 630 70 {}
N 630 70 620 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=Mbuffer_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 620 300 630 300 {}
N 630 300 630 330 {}
N 630 330 620 330 {}
N 620 70 620 0 {}
N 620 130 620 220 {}
N 620 220 620 270 {}
N 620 330 620 440 {}
N 580 100 560 100 {}
N 560 100 560 220 {}
N 560 220 560 300 {}
N 560 300 580 300 {}
N 620 220 760 220 {}
C {devices/lab_wire.sym} 720 220 0 0 {name=l7 sig_type=std_logic lab=hold_buffer}
C {sky130_fd_pr/pfet_01v8.sym} 800 100 0 0 {name=Mhold_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 100 830 100 {}
N 830 100 830 70 {}
N 830 70 820 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=Mhold_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 820 300 830 300 {}
N 830 300 830 330 {}
N 830 330 820 330 {}
N 820 70 820 0 {}
N 820 130 820 220 {}
N 820 220 820 270 {}
N 820 330 820 440 {}
N 780 100 760 100 {}
N 760 100 760 220 {}
N 760 220 760 300 {}
N 760 300 780 300 {}
N 820 220 960 220 {}
C {devices/lab_wire.sym} 920 220 0 0 {name=l8 sig_type=std_logic lab=hold}
C {sky130_fd_pr/pfet_01v8.sym} 1000 100 0 0 {name=Mhold_n_p L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1020 100 1030 100 {}
N 1030 100 1030 70 {}
N 1030 70 1020 70 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=Mhold_n_n L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1020 300 1030 300 {}
N 1030 300 1030 330 {}
N 1030 330 1020 330 {}
N 1020 70 1020 0 {}
N 1020 130 1020 220 {}
N 1020 220 1020 270 {}
N 1020 330 1020 440 {}
N 980 100 960 100 {}
N 960 100 960 220 {}
N 960 220 960 300 {}
N 960 300 980 300 {}
N 1020 220 1160 220 {}
C {devices/lab_wire.sym} 1120 220 0 0 {name=l9 sig_type=std_logic lab=hold_n}
N 1160 220 1240 220 {}
N 940 220 940 400 {}
N 940 400 1240 400 {}
T {track_n discharges hold_ramp through
the L = 8 limiter: Chold (9 x 9 um,
about 0.17 pF) reaches the sense
threshold 22 to 35 ns after track falls,
long after vg is down. Track rising
recharges it through Mhold_up at once.
Only the short switch sits beside the
rail, so no inner node is kicked
past the rails by the limiter's gate.} 140 470 0 0 0.2 0.2 {}
T {Both slow edges run through NMOS
limiters, whose current varies far
less over the corners than a PMOS's.} 140 650 0 0 0.2 0.2 {}
T {W = 2 / 1: eleven NAND inputs
and 60 fF of wire with edges
of about 1 ns} 760 470 0 0 0.2 0.2 {}
T {hold_n follows hold by one stage, so every
reference switch makes about 0.5 ns before
the ground switches. A reference switch
that makes late leaves the MSB plate floating
while the small plates are pulled down.} 960 560 0 0 0.2 0.2 {}
T {==============================================================
Order delay
==============================================================} -240 580 0 0 0.3 0.3 {}
N -240 800 1400 800 {}
N -240 1240 1400 1240 {}
C {devices/lab_pin.sym} -240 800 0 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -240 1240 0 0 {name=l11 sig_type=std_logic lab=vss}
N -200 1020 -40 1020 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=Mclk_p L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 20 900 30 900 {}
N 30 900 30 870 {}
N 30 870 20 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=Mclk_n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 20 1100 30 1100 {}
N 30 1100 30 1130 {}
N 30 1130 20 1130 {}
N 20 870 20 800 {}
N 20 930 20 1020 {}
N 20 1020 20 1070 {}
N 20 1130 20 1240 {}
N -20 900 -40 900 {}
N -40 900 -40 1020 {}
N -40 1020 -40 1100 {}
N -40 1100 -20 1100 {}
N 20 1020 120 1020 {}
C {devices/lab_wire.sym} 80 1020 0 0 {name=l12 sig_type=std_logic lab=clk_n}
C {sky130_fd_pr/pfet_01v8.sym} 200 900 0 0 {name=Mrise_up L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 220 900 230 900 {}
N 230 900 230 870 {}
N 230 870 220 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1050 0 0 {name=Mrise_limit L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 1050 240 1050 {}
C {devices/lab_pin.sym} 240 1050 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=Mrise_down L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 220 1150 230 1150 {}
N 230 1150 230 1180 {}
N 230 1180 220 1180 {}
N 220 870 220 800 {}
N 220 930 220 1020 {}
N 220 1080 220 1120 {}
C {devices/lab_wire.sym} 220 1100 0 0 {name=l14 sig_type=std_logic lab=rise_stack}
N 220 1180 220 1240 {}
C {devices/lab_pin.sym} 180 1050 0 0 {name=l15 sig_type=std_logic lab=vdd}
N 180 900 160 900 {}
N 160 900 160 1150 {}
N 160 1150 180 1150 {}
C {devices/lab_pin.sym} 160 960 0 0 {name=l16 sig_type=std_logic lab=clk}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1080 0 0 {name=Crise model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
N 220 1020 300 1020 {}
N 300 1020 300 1050 {}
N 300 1110 300 1240 {}
N 300 1020 360 1020 {}
C {devices/lab_wire.sym} 320 1020 0 0 {name=l17 sig_type=std_logic lab=rise_ramp}
C {sky130_fd_pr/pfet_01v8.sym} 420 900 0 0 {name=Mfall_up L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 900 450 900 {}
N 450 900 450 870 {}
N 450 870 440 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 420 1050 0 0 {name=Mfall_limit L=8 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 1050 460 1050 {}
C {devices/lab_pin.sym} 460 1050 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 420 1150 0 0 {name=Mfall_down L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 440 1150 450 1150 {}
N 450 1150 450 1180 {}
N 450 1180 440 1180 {}
N 440 870 440 800 {}
N 440 930 440 1020 {}
N 440 1080 440 1120 {}
C {devices/lab_wire.sym} 440 1100 0 0 {name=l19 sig_type=std_logic lab=fall_stack}
N 440 1180 440 1240 {}
C {devices/lab_pin.sym} 400 1050 0 0 {name=l20 sig_type=std_logic lab=vdd}
N 400 900 380 900 {}
N 380 900 380 1150 {}
N 380 1150 400 1150 {}
C {devices/lab_pin.sym} 380 960 0 0 {name=l21 sig_type=std_logic lab=clk_n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1080 0 0 {name=Cfall model=cap_mim_m3_1 W=9.7 L=9.7 MF=1 spiceprefix=X}
N 440 1020 520 1020 {}
N 520 1020 520 1050 {}
N 520 1110 520 1240 {}
N 520 1020 600 1020 {}
C {devices/lab_wire.sym} 560 1020 0 0 {name=l22 sig_type=std_logic lab=fall_ramp}
C {sky130_fd_pr/pfet_01v8.sym} 680 900 0 0 {name=Mreset_ramp_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 700 900 710 900 {}
N 710 900 710 870 {}
N 710 870 700 870 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=Mreset_loop_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 820 900 830 900 {}
N 830 900 830 870 {}
N 830 870 820 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1090 0 0 {name=Mreset_loop_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 1090 720 1090 {}
C {devices/lab_pin.sym} 720 1090 0 1 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 1190 0 0 {name=Mreset_ramp_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 700 1190 710 1190 {}
N 710 1190 710 1220 {}
N 710 1220 700 1220 {}
N 700 870 700 800 {}
N 820 870 820 800 {}
N 700 930 700 1020 {}
N 700 1020 700 1060 {}
N 820 930 820 1020 {}
N 820 1020 700 1020 {}
N 700 1120 700 1160 {}
C {devices/lab_wire.sym} 700 1140 0 0 {name=l24 sig_type=std_logic lab=reset_stack}
N 700 1220 700 1240 {}
C {devices/lab_pin.sym} 660 900 0 0 {name=l25 sig_type=std_logic lab=fall_ramp}
C {devices/lab_pin.sym} 660 1190 0 0 {name=l26 sig_type=std_logic lab=fall_ramp}
C {devices/lab_pin.sym} 780 900 0 0 {name=l27 sig_type=std_logic lab=clk_late}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l28 sig_type=std_logic lab=clk_late}
N 820 1020 900 1020 {}
C {devices/lab_wire.sym} 860 1020 0 0 {name=l29 sig_type=std_logic lab=late_n}
C {sky130_fd_pr/pfet_01v8.sym} 960 900 0 0 {name=Mset_ramp_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 980 900 990 900 {}
N 990 900 990 870 {}
N 990 870 980 870 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 900 0 0 {name=Mset_loop_p L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 1100 900 1110 900 {}
N 1110 900 1110 870 {}
N 1110 870 1100 870 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 1090 0 0 {name=Mset_loop_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 1090 1000 1090 {}
C {devices/lab_pin.sym} 1000 1090 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 1190 0 0 {name=Mset_ramp_n L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 980 1190 990 1190 {}
N 990 1190 990 1220 {}
N 990 1220 980 1220 {}
N 980 870 980 800 {}
N 1100 870 1100 800 {}
N 980 930 980 1020 {}
N 980 1020 980 1060 {}
N 1100 930 1100 1020 {}
N 1100 1020 980 1020 {}
N 980 1120 980 1160 {}
C {devices/lab_wire.sym} 980 1140 0 0 {name=l31 sig_type=std_logic lab=set_stack}
N 980 1220 980 1240 {}
C {devices/lab_pin.sym} 940 900 0 0 {name=l32 sig_type=std_logic lab=rise_ramp}
C {devices/lab_pin.sym} 940 1190 0 0 {name=l33 sig_type=std_logic lab=rise_ramp}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l34 sig_type=std_logic lab=late_n}
C {devices/lab_pin.sym} 940 1090 0 0 {name=l35 sig_type=std_logic lab=late_n}
N 1100 1020 1240 1020 {}
C {devices/lab_wire.sym} 1200 1020 0 0 {name=l36 sig_type=std_logic lab=clk_late}
T {Each clk edge discharges one ramp through an
L = 8 limiter: rise_ramp after clk rises,
fall_ramp after it falls, each Crise and Cfall
(9.7 x 9.7 um, about 0.2 pF) giving 27 to 50 ns
over the corners. The other ramp is recharged
at once.} 160 1330 0 0 0.2 0.2 {}
T {NAND latch: rise_ramp low sets clk_late,
fall_ramp low clears it. The feedback input
ends the crowbar current of the slow ramp
input as soon as the latch flips, and the
ramp input sits next to vss so the stack
node is never left floating.} 680 1400 0 0 0.2 0.2 {}
