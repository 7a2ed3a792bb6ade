v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -920 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} -400 -880 0 0 {name=p4 lab=VSTART1}
C {devices/ipin.sym} -400 -840 0 0 {name=p5 lab=VSTART2}
C {devices/ipin.sym} -400 -800 0 0 {name=p6 lab=VSTART3}
C {devices/ipin.sym} -400 -760 0 0 {name=p7 lab=VSTART4}
C {devices/ipin.sym} -400 -720 0 0 {name=p8 lab=RST1}
C {devices/ipin.sym} -400 -680 0 0 {name=p9 lab=RST2}
C {devices/ipin.sym} -400 -640 0 0 {name=p10 lab=RST3}
C {devices/ipin.sym} -400 -600 0 0 {name=p11 lab=RST4}
C {devices/ipin.sym} -400 -560 0 0 {name=p12 lab=RUN1}
C {devices/ipin.sym} -400 -520 0 0 {name=p13 lab=RUN2}
C {devices/ipin.sym} -400 -480 0 0 {name=p14 lab=RUN3}
C {devices/ipin.sym} -400 -440 0 0 {name=p15 lab=RUN4}
C {devices/opin.sym} -400 -400 0 0 {name=p16 lab=RAMP1}
C {devices/opin.sym} -400 -360 0 0 {name=p17 lab=RAMP2}
C {devices/opin.sym} -400 -320 0 0 {name=p18 lab=RAMP3}
C {devices/opin.sym} -400 -280 0 0 {name=p19 lab=RAMP4}
T {SUPPLIES} -20 -760 0 0 0.3 0.3 {}
N -20 -700 1900 -700 {lab=VDD}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 560 1900 560 {lab=VSS}
C {devices/lab_pin.sym} -20 560 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {INPUT MIRROR} 0 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -480 0 0 {name=R1 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
T {L=70  about 70 k, lifts the cascode gates 0.2 V
so each sink sits at Vds 0.4 V} 130 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -480 0 0 {name=l3 sig_type=std_logic lab=VSS}
N 100 -580 100 -510 {lab=IREF}
C {devices/lab_pin.sym} 100 -580 0 0 {name=l4 sig_type=std_logic lab=IREF}
N 100 -450 100 -380 {lab=gate}
N 100 -380 220 -380 {lab=gate}
N 220 -380 220 -330 {lab=gate}
N 100 -380 100 -150 {lab=gate}
N 100 -150 180 -150 {lab=gate}
N 100 -150 100 0 {lab=gate}
N 100 0 180 0 {lab=gate}
N 100 0 100 100 {lab=gate}
C {devices/lab_pin.sym} 100 100 0 0 {name=l5 sig_type=std_logic lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=M1
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l6 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 220 -300 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {W=6 L=1  cascode near weak inversion,
0.15 V of headroom} 260 -320 0 0 0.2 0.2 {}
N 220 -270 220 -180 {lab=sink_in}
C {devices/lab_pin.sym} 220 -225 2 0 {name=l8 sig_type=std_logic lab=sink_in}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=M2
W=7
L=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 -150 2 0 {name=l9 sig_type=std_logic lab=VSS}
N 220 -120 220 -30 {lab=mid_in}
C {devices/lab_pin.sym} 220 -75 2 0 {name=l10 sig_type=std_logic lab=mid_in}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M3
W=7
L=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 220 0 2 0 {name=l11 sig_type=std_logic lab=VSS}
T {W=7 L=18, two in series  the same unit
as each output sink, 1:1} 260 -100 0 0 0.2 0.2 {}
N 220 30 220 560 {lab=VSS}
T {RAMP SLICE, ONE PER RAMP (instances [4:1] are ramps 4 to 1)} 600 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=MC[4:1]
W=6
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l12 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 720 -300 2 0 {name=l13 sig_type=std_logic lab=VSS}
T {W=6 L=1  cascode, as the input's} 480 -350 0 0 0.2 0.2 {}
N 720 -270 720 -180 {lab=cascode[4:1]}
C {devices/lab_pin.sym} 720 -225 2 0 {name=l14 sig_type=std_logic lab=cascode[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 700 -150 0 0 {name=MU[4:1]
W=7
L=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l15 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 -150 2 0 {name=l16 sig_type=std_logic lab=VSS}
N 720 -120 720 -30 {lab=mid[4:1]}
C {devices/lab_pin.sym} 720 -75 2 0 {name=l17 sig_type=std_logic lab=mid[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=ML[4:1]
W=7
L=18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l18 sig_type=std_logic lab=gate}
C {devices/lab_pin.sym} 720 0 2 0 {name=l19 sig_type=std_logic lab=VSS}
T {W=7 L=18, two in series  252 um^2 at gm/Id 5.4
for 0.16% pair sigma (models end at L=20)} 760 -110 0 0 0.2 0.2 {}
N 720 30 720 560 {lab=VSS}
N 720 -330 720 -380 {lab=drain[4:1]}
N 720 -380 920 -380 {lab=drain[4:1]}
N 920 -380 920 -420 {lab=drain[4:1]}
N 920 -380 1120 -380 {lab=drain[4:1]}
N 1120 -380 1120 -420 {lab=drain[4:1]}
C {devices/lab_pin.sym} 720 -380 0 0 {name=l20 sig_type=std_logic lab=drain[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 900 -450 0 0 {name=MR[4:1]
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 880 -450 0 0 {name=l21 sig_type=std_logic lab=run_d[4:1]}
C {devices/lab_pin.sym} 920 -450 2 0 {name=l22 sig_type=std_logic lab=VSS}
T {W=1 L=0.15  steering switch,
small overlap charge} 780 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -450 0 0 {name=MV[4:1]
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1080 -450 0 0 {name=l23 sig_type=std_logic lab=run_n[4:1]}
C {devices/lab_pin.sym} 1120 -450 2 0 {name=l24 sig_type=std_logic lab=VSS}
T {W=1 L=0.15  dump into VSTART,
the level of a ramp at release} 1140 -480 0 0 0.2 0.2 {}
N 920 -480 920 -560 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 920 -560 1370 -560 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1370 -560 1570 -560 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1570 -560 1700 -560 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
C {devices/lab_pin.sym} 1700 -560 2 0 {name=l25 sig_type=std_logic lab=RAMP4,RAMP3,RAMP2,RAMP1}
T {RAMP  about 1 pF of bus and 8 pF of
column inputs outside the core} 1720 -620 0 0 0.2 0.2 {}
N 1120 -480 1120 -520 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1120 -520 1250 -520 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1250 -520 1250 -220 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1250 -220 1370 -220 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1370 -220 1570 -220 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1570 -220 1700 -220 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
C {devices/lab_pin.sym} 1700 -220 2 0 {name=l26 sig_type=std_logic lab=VSTART4,VSTART3,VSTART2,VSTART1}
T {VSTART  own strap to the pad, at most
150 ohm with the reset gate} 1720 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -300 0 0 {name=MN[4:1]
W=10
L=0.15
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
N 1370 -330 1370 -560 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1370 -270 1370 -220 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
C {devices/lab_pin.sym} 1330 -300 0 0 {name=l27 sig_type=std_logic lab=rst_d[4:1]}
C {devices/lab_pin.sym} 1370 -300 2 0 {name=l28 sig_type=std_logic lab=VSS}
T {W=10 L=0.15  helps the pfet
at the low end of the ramp} 1280 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1550 -300 0 0 {name=MP[4:1]
W=150
L=0.35
nf=10
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X}
N 1570 -330 1570 -560 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1570 -270 1570 -220 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
C {devices/lab_pin.sym} 1530 -300 0 0 {name=l29 sig_type=std_logic lab=rst_n[4:1]}
C {devices/lab_pin.sym} 1570 -300 2 0 {name=l30 sig_type=std_logic lab=VDD}
T {W=150 L=0.35 lvt  near 100 ohm at 1.0 V at slow,
where a standard pfet is 2.6 k} 1600 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -400 0 0 {name=C[79:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 1800 -430 1800 -480 {lab=RAMP4*20,RAMP3*20,RAMP2*20,RAMP1*20}
C {devices/lab_pin.sym} 1800 -480 2 0 {name=l31 sig_type=std_logic lab=RAMP4*20,RAMP3*20,RAMP2*20,RAMP1*20}
N 1800 -370 1800 560 {lab=VSS}
T {W=22 L=22, 20 units per ramp  19.6 pF in 1 pF
units for a common-centroid array} 1830 -410 0 0 0.2 0.2 {}
T {LOCAL DRIVERS} 780 160 0 0 0.3 0.3 {}
N 800 300 880 300 {lab=RUN4,RUN3,RUN2,RUN1}
C {devices/lab_pin.sym} 800 300 0 0 {name=l32 sig_type=std_logic lab=RUN4,RUN3,RUN2,RUN1}
C {sky130_fd_pr/pfet_01v8.sym} 900 250 0 0 {name=MPA[4:1]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 350 0 0 {name=MNA[4:1]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 920 220 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 250 2 0 {name=l34 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 350 2 0 {name=l35 sig_type=std_logic lab=VSS}
N 880 250 880 300 {lab=RUN4,RUN3,RUN2,RUN1}
N 880 300 880 350 {lab=RUN4,RUN3,RUN2,RUN1}
N 920 280 920 300 {lab=run_n[4:1]}
N 920 300 920 320 {lab=run_n[4:1]}
N 920 300 1000 300 {lab=run_n[4:1]}
N 1000 300 1080 300 {lab=run_n[4:1]}
C {devices/lab_pin.sym} 1000 300 3 0 {name=l36 sig_type=std_logic lab=run_n[4:1]}
N 920 380 920 560 {lab=VSS}
T {W=0.42/0.84  minimum inverter,
2 fF load} 830 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 250 0 0 {name=MPB[4:1]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1100 350 0 0 {name=MNB[4:1]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 220 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 250 2 0 {name=l38 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 350 2 0 {name=l39 sig_type=std_logic lab=VSS}
N 1080 250 1080 300 {lab=run_n[4:1]}
N 1080 300 1080 350 {lab=run_n[4:1]}
N 1120 280 1120 300 {lab=run_d[4:1]}
N 1120 300 1120 320 {lab=run_d[4:1]}
N 1120 300 1200 300 {lab=run_d[4:1]}
C {devices/lab_pin.sym} 1200 300 2 0 {name=l40 sig_type=std_logic lab=run_d[4:1]}
N 1120 380 1120 560 {lab=VSS}
T {W=0.42/0.84  minimum inverter,
2 fF load} 1030 420 0 0 0.2 0.2 {}
N 1300 300 1380 300 {lab=RST4,RST3,RST2,RST1}
C {devices/lab_pin.sym} 1300 300 0 0 {name=l41 sig_type=std_logic lab=RST4,RST3,RST2,RST1}
C {sky130_fd_pr/pfet_01v8.sym} 1400 250 0 0 {name=MPC[4:1]
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1400 350 0 0 {name=MNC[4:1]
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 220 2 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 250 2 0 {name=l43 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1420 350 2 0 {name=l44 sig_type=std_logic lab=VSS}
N 1380 250 1380 300 {lab=RST4,RST3,RST2,RST1}
N 1380 300 1380 350 {lab=RST4,RST3,RST2,RST1}
N 1420 280 1420 300 {lab=rst_n[4:1]}
N 1420 300 1420 320 {lab=rst_n[4:1]}
N 1420 300 1500 300 {lab=rst_n[4:1]}
N 1500 300 1580 300 {lab=rst_n[4:1]}
C {devices/lab_pin.sym} 1500 300 3 0 {name=l45 sig_type=std_logic lab=rst_n[4:1]}
N 1420 380 1420 560 {lab=VSS}
T {W=1/2  drives 0.5 pF of
pfet gate in about 2 ns} 1330 420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 250 0 0 {name=MPD[4:1]
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 350 0 0 {name=MND[4:1]
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 2 0 {name=l46 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 250 2 0 {name=l47 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1620 350 2 0 {name=l48 sig_type=std_logic lab=VSS}
N 1580 250 1580 300 {lab=rst_n[4:1]}
N 1580 300 1580 350 {lab=rst_n[4:1]}
N 1620 280 1620 300 {lab=rst_d[4:1]}
N 1620 300 1620 320 {lab=rst_d[4:1]}
N 1620 300 1700 300 {lab=rst_d[4:1]}
C {devices/lab_pin.sym} 1700 300 2 0 {name=l49 sig_type=std_logic lab=rst_d[4:1]}
N 1620 380 1620 560 {lab=VSS}
T {W=0.42/0.84  drives the
10 um nfet gate} 1530 420 0 0 0.2 0.2 {}
