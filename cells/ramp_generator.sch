v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -1000 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 300 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=IREF}
C {devices/ipin.sym} 2640 -405 0 1 {name=p4 lab=VSTART1}
C {devices/ipin.sym} 2640 -375 0 1 {name=p5 lab=VSTART2}
C {devices/ipin.sym} 2640 -345 0 1 {name=p6 lab=VSTART3}
C {devices/ipin.sym} 2640 -315 0 1 {name=p7 lab=VSTART4}
C {devices/ipin.sym} -400 115 0 0 {name=p8 lab=RST1}
C {devices/ipin.sym} -400 145 0 0 {name=p9 lab=RST2}
C {devices/ipin.sym} -400 175 0 0 {name=p10 lab=RST3}
C {devices/ipin.sym} -400 205 0 0 {name=p11 lab=RST4}
C {devices/ipin.sym} -400 -865 0 0 {name=p12 lab=RUN1}
C {devices/ipin.sym} -400 -835 0 0 {name=p13 lab=RUN2}
C {devices/ipin.sym} -400 -805 0 0 {name=p14 lab=RUN3}
C {devices/ipin.sym} -400 -775 0 0 {name=p15 lab=RUN4}
C {devices/opin.sym} 2640 -805 0 0 {name=p16 lab=RAMP1}
C {devices/opin.sym} 2640 -775 0 0 {name=p17 lab=RAMP2}
C {devices/opin.sym} 2640 -745 0 0 {name=p18 lab=RAMP3}
C {devices/opin.sym} 2640 -715 0 0 {name=p19 lab=RAMP4}
N -400 -1000 -20 -1000 {lab=VDD}
N -20 -1000 400 -1000 {lab=VDD}
N 400 -1000 2300 -1000 {lab=VDD}
N -400 300 -20 300 {lab=VSS}
N -20 300 400 300 {lab=VSS}
N 400 300 700 300 {lab=VSS}
N 700 300 1100 300 {lab=VSS}
N 1100 300 2250 300 {lab=VSS}
N 2250 300 2300 300 {lab=VSS}
T {INPUT MIRROR} 560 -710 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 700 -520 0 0 {name=R1 L=70 model=res_high_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 680 -520 0 0 {name=l1 sig_type=std_logic lab=VSS}
T {L=70  about 70 k, lifts the cascode gates 0.2 V
so each sink sits at Vds 0.4 V} 250 -545 0 0 0.2 0.2 {}
N -400 -620 580 -620 {lab=IREF}
N 580 -620 700 -620 {lab=IREF}
N 700 -620 700 -550 {lab=IREF}
N 700 -620 980 -620 {lab=IREF}
N 980 -620 980 -400 {lab=IREF}
N 980 -400 1060 -400 {lab=IREF}
N 580 -620 580 -400 {lab=IREF}
N 580 -400 660 -400 {lab=IREF}
N 700 -490 700 -460 {lab=gate}
N 700 -460 700 -430 {lab=gate}
N 700 -460 820 -460 {lab=gate}
N 820 -460 820 -250 {lab=gate}
N 820 -250 820 -100 {lab=gate}
N 740 -250 820 -250 {lab=gate}
N 740 -100 820 -100 {lab=gate}
N 820 -250 900 -250 {lab=gate}
N 900 -250 1060 -250 {lab=gate}
C {devices/lab_pin.sym} 900 -250 1 0 {name=l2 sig_type=std_logic lab=gate}
N 820 -100 1060 -100 {lab=gate}
C {sky130_fd_pr/nfet_01v8.sym} 680 -400 0 0 {name=M1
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
C {devices/lab_pin.sym} 700 -400 2 0 {name=l3 sig_type=std_logic lab=VSS}
T {W=6 L=1  cascode near weak inversion,
0.15 V of headroom} 300 -430 0 0 0.2 0.2 {}
N 700 -370 700 -325 {lab=sink_in}
N 700 -325 700 -280 {lab=sink_in}
C {devices/lab_pin.sym} 700 -325 0 0 {name=l4 sig_type=std_logic lab=sink_in}
C {sky130_fd_pr/nfet_01v8.sym} 720 -250 0 1 {name=M2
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
C {devices/lab_pin.sym} 700 -250 0 0 {name=l5 sig_type=std_logic lab=VSS}
N 700 -220 700 -175 {lab=mid_in}
N 700 -175 700 -130 {lab=mid_in}
C {devices/lab_pin.sym} 700 -175 0 0 {name=l6 sig_type=std_logic lab=mid_in}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 1 {name=M3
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
C {devices/lab_pin.sym} 700 -100 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {W=7 L=18, two in series  the same unit
as each output sink, 1:1} 300 -200 0 0 0.2 0.2 {}
N 700 -70 700 300 {lab=VSS}
T {RAMP SLICE, ONE PER RAMP (instances [4:1] are ramps 4 to 1)} 1000 -930 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -400 0 0 {name=MC[4:1]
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
C {devices/lab_pin.sym} 1100 -400 2 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=6 L=1  cascode, as the input's} 1230 -420 0 0 0.2 0.2 {}
N 1100 -370 1100 -325 {lab=cascode[4:1]}
N 1100 -325 1100 -280 {lab=cascode[4:1]}
C {devices/lab_pin.sym} 1100 -325 2 0 {name=l9 sig_type=std_logic lab=cascode[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -250 0 0 {name=MU[4:1]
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
C {devices/lab_pin.sym} 1100 -250 2 0 {name=l10 sig_type=std_logic lab=VSS}
N 1100 -220 1100 -175 {lab=mid[4:1]}
N 1100 -175 1100 -130 {lab=mid[4:1]}
C {devices/lab_pin.sym} 1100 -175 2 0 {name=l11 sig_type=std_logic lab=mid[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -100 0 0 {name=ML[4:1]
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
C {devices/lab_pin.sym} 1100 -100 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {W=7 L=18, two in series  252 um^2 at gm/Id 5.4
for 0.16% pair sigma (models end at L=20)} 1230 -190 0 0 0.2 0.2 {}
N 1100 -70 1100 300 {lab=VSS}
N 1100 -430 1100 -495 {lab=drain[4:1]}
N 1100 -495 1100 -560 {lab=drain[4:1]}
N 1100 -560 1300 -560 {lab=drain[4:1]}
N 1300 -560 1500 -560 {lab=drain[4:1]}
C {devices/lab_pin.sym} 1100 -495 2 0 {name=l13 sig_type=std_logic lab=drain[4:1]}
N 1300 -560 1300 -610 {lab=drain[4:1]}
N 1500 -560 1500 -510 {lab=drain[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 1280 -640 0 0 {name=MR[4:1]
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
C {devices/lab_pin.sym} 1260 -640 0 0 {name=l14 sig_type=std_logic lab=run_d[4:1]}
C {devices/lab_pin.sym} 1300 -640 2 0 {name=l15 sig_type=std_logic lab=VSS}
T {W=1 L=0.15  steering switch,
small overlap charge} 1330 -735 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -480 2 1 {name=MV[4:1]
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
C {devices/lab_pin.sym} 1460 -480 0 0 {name=l16 sig_type=std_logic lab=run_n[4:1]}
C {devices/lab_pin.sym} 1500 -480 2 0 {name=l17 sig_type=std_logic lab=VSS}
T {W=1 L=0.15  dump into VSTART,
the level of a ramp at release} 1620 -500 0 0 0.2 0.2 {}
N 1300 -670 1300 -760 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1300 -760 1820 -760 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1820 -760 2100 -760 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 2100 -760 2250 -760 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
C {devices/lab_pin.sym} 2250 -760 2 0 {name=l18 sig_type=std_logic lab=RAMP4,RAMP3,RAMP2,RAMP1}
T {RAMP  about 1 pF of bus and 8 pF of
column inputs outside the core} 2150 -860 0 0 0.2 0.2 {}
N 1500 -450 1500 -360 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1500 -360 1820 -360 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 1820 -360 2100 -360 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
N 2100 -360 2250 -360 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
C {devices/lab_pin.sym} 2250 -360 2 0 {name=l19 sig_type=std_logic lab=VSTART4,VSTART3,VSTART2,VSTART1}
T {VSTART  own strap to the pad, at most
150 ohm with the reset gate} 2150 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -560 0 0 {name=MN[4:1]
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
N 1820 -590 1820 -760 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 1820 -530 1820 -360 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
C {devices/lab_pin.sym} 1780 -560 0 0 {name=l20 sig_type=std_logic lab=rst_d[4:1]}
C {devices/lab_pin.sym} 1820 -560 2 0 {name=l21 sig_type=std_logic lab=VSS}
T {W=10 L=0.15  helps the pfet
at the low end of the ramp} 1840 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2080 -560 0 0 {name=MP[4:1]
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
N 2100 -590 2100 -760 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 2100 -530 2100 -360 {lab=VSTART4,VSTART3,VSTART2,VSTART1}
C {devices/lab_pin.sym} 2060 -560 0 0 {name=l22 sig_type=std_logic lab=rst_n[4:1]}
C {devices/lab_pin.sym} 2100 -560 2 0 {name=l23 sig_type=std_logic lab=VDD}
T {W=150 L=0.35 lvt  near 100 ohm at 1.0 V at slow,
where a standard pfet is 2.6 k} 2120 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2250 -150 0 0 {name=C[79:0] model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
N 2250 -180 2250 -220 {lab=RAMP4*20,RAMP3*20,RAMP2*20,RAMP1*20}
C {devices/lab_pin.sym} 2250 -220 2 0 {name=l24 sig_type=std_logic lab=RAMP4*20,RAMP3*20,RAMP2*20,RAMP1*20}
N 2250 -120 2250 300 {lab=VSS}
T {W=22 L=22, 20 units per ramp  19.6 pF in 1 pF
units for a common-centroid array} 2380 -150 0 0 0.2 0.2 {}
T {The 80 units reach the ramps by their label, since
an 80-wide pin cannot share the 4-wide RAMP wire.} 2380 -95 0 0 0.2 0.2 {}
T {RUN DRIVER} -300 -975 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 -880 0 0 {name=MPA[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} -40 -760 0 0 {name=MNA[4:1]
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
C {devices/lab_pin.sym} -20 -880 2 0 {name=l25 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 -760 2 0 {name=l26 sig_type=std_logic lab=VSS}
N -20 -910 -20 -1000 {lab=VDD}
N -20 -730 -20 -680 {lab=VSS}
N -60 -880 -60 -820 {lab=RUN4,RUN3,RUN2,RUN1}
N -60 -820 -60 -760 {lab=RUN4,RUN3,RUN2,RUN1}
N -20 -850 -20 -820 {lab=run_n[4:1]}
N -20 -820 -20 -790 {lab=run_n[4:1]}
T {W=0.42/0.84  minimum inverter,
2 fF load} 110 -795 0 0 0.2 0.2 {}
N -100 -820 -60 -820 {lab=RUN4,RUN3,RUN2,RUN1}
C {devices/lab_pin.sym} -100 -820 0 0 {name=l27 sig_type=std_logic lab=RUN4,RUN3,RUN2,RUN1}
N -20 -820 140 -820 {lab=run_n[4:1]}
N 140 -820 360 -820 {lab=run_n[4:1]}
C {devices/lab_pin.sym} 140 -820 1 0 {name=l28 sig_type=std_logic lab=run_n[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 380 -880 0 0 {name=MPB[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 380 -760 0 0 {name=MNB[4:1]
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
C {devices/lab_pin.sym} 400 -880 2 0 {name=l29 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 -760 2 0 {name=l30 sig_type=std_logic lab=VSS}
N 400 -910 400 -1000 {lab=VDD}
N 400 -730 400 -680 {lab=VSS}
N 360 -880 360 -820 {lab=run_n[4:1]}
N 360 -820 360 -760 {lab=run_n[4:1]}
N 400 -850 400 -820 {lab=run_d[4:1]}
N 400 -820 400 -790 {lab=run_d[4:1]}
T {W=0.42/0.84  minimum inverter,
2 fF load} 530 -795 0 0 0.2 0.2 {}
N 400 -820 520 -820 {lab=run_d[4:1]}
C {devices/lab_pin.sym} 520 -820 2 0 {name=l31 sig_type=std_logic lab=run_d[4:1]}
N -160 -680 -20 -680 {lab=VSS}
N -20 -680 400 -680 {lab=VSS}
C {devices/lab_pin.sym} -160 -680 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {RST DRIVER} -300 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -40 100 0 0 {name=MPC[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} -40 220 0 0 {name=MNC[4:1]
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
C {devices/lab_pin.sym} -20 100 2 0 {name=l33 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} -20 220 2 0 {name=l34 sig_type=std_logic lab=VSS}
N -20 70 -20 0 {lab=VDD}
N -20 250 -20 300 {lab=VSS}
N -60 100 -60 160 {lab=RST4,RST3,RST2,RST1}
N -60 160 -60 220 {lab=RST4,RST3,RST2,RST1}
N -20 130 -20 160 {lab=rst_n[4:1]}
N -20 160 -20 190 {lab=rst_n[4:1]}
T {W=1/2  drives 0.5 pF of
pfet gate in about 2 ns} 110 185 0 0 0.2 0.2 {}
N -100 160 -60 160 {lab=RST4,RST3,RST2,RST1}
C {devices/lab_pin.sym} -100 160 0 0 {name=l35 sig_type=std_logic lab=RST4,RST3,RST2,RST1}
N -20 160 140 160 {lab=rst_n[4:1]}
N 140 160 360 160 {lab=rst_n[4:1]}
C {devices/lab_pin.sym} 140 160 1 0 {name=l36 sig_type=std_logic lab=rst_n[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 380 100 0 0 {name=MPD[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 380 220 0 0 {name=MND[4:1]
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
C {devices/lab_pin.sym} 400 100 2 0 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 400 220 2 0 {name=l38 sig_type=std_logic lab=VSS}
N 400 70 400 0 {lab=VDD}
N 400 250 400 300 {lab=VSS}
N 360 100 360 160 {lab=rst_n[4:1]}
N 360 160 360 220 {lab=rst_n[4:1]}
N 400 130 400 160 {lab=rst_d[4:1]}
N 400 160 400 190 {lab=rst_d[4:1]}
T {W=0.42/0.84  drives the
10 um nfet gate} 530 185 0 0 0.2 0.2 {}
N 400 160 520 160 {lab=rst_d[4:1]}
C {devices/lab_pin.sym} 520 160 2 0 {name=l39 sig_type=std_logic lab=rst_d[4:1]}
N -160 0 -20 0 {lab=VDD}
N -20 0 400 0 {lab=VDD}
C {devices/lab_pin.sym} -160 0 0 0 {name=l40 sig_type=std_logic lab=VDD}
