v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -1000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -700 -960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -700 -920 0 0 {name=p3 lab=RAMP1}
C {devices/ipin.sym} -700 -880 0 0 {name=p4 lab=RAMP2}
C {devices/ipin.sym} -700 -840 0 0 {name=p5 lab=RAMP3}
C {devices/ipin.sym} -700 -800 0 0 {name=p6 lab=RAMP4}
C {devices/ipin.sym} -700 -760 0 0 {name=p7 lab=SEL1}
C {devices/ipin.sym} -700 -720 0 0 {name=p8 lab=SEL2}
C {devices/ipin.sym} -700 -680 0 0 {name=p9 lab=SEL3}
C {devices/ipin.sym} -700 -640 0 0 {name=p10 lab=SEL4}
C {devices/ipin.sym} -700 -600 0 0 {name=p11 lab=DUM1}
C {devices/ipin.sym} -700 -560 0 0 {name=p12 lab=DUM2}
C {devices/ipin.sym} -700 -520 0 0 {name=p13 lab=DUM3}
C {devices/ipin.sym} -700 -480 0 0 {name=p14 lab=DUM4}
C {devices/opin.sym} -700 -440 0 0 {name=p15 lab=RIN}
T {RAMP SLICE, ONE PER RAMP (instances [4:1] are ramps 4 to 1)
All wires inside the cell are under 30 um, so no wire load is drawn.} -100 -800 0 0 0.3 0.3 {}
T {SUPPLIES} -100 -700 0 0 0.3 0.3 {}
N -100 -680 1950 -680 {lab=VDD}
C {devices/lab_pin.sym} -100 -680 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -100 380 1950 380 {lab=VSS}
C {devices/lab_pin.sym} -100 380 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {SEL DRIVER
The path turns off within a gate delay and on about 0.3 ns later
(the L=4 pull-down), so the old path is open before the new one closes
and RIN never joins two ramps.} -100 -640 0 0 0.2 0.2 {}
N -100 -500 60 -500 {lab=SEL4,SEL3,SEL2,SEL1}
C {devices/lab_pin.sym} -100 -500 0 0 {name=l3 sig_type=std_logic lab=SEL4,SEL3,SEL2,SEL1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -560 0 0 {name=MSAP[4:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -590 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -560 2 0 {name=l5 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -440 0 0 {name=MSAN[4:1]
W=0.42
L=4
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
C {devices/lab_pin.sym} 120 -410 2 0 {name=l6 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -440 2 0 {name=l7 sig_type=std_logic lab=VSS}
T {MSAP W=0.42 L=0.15  fast rise, so the path opens at once
MSAN W=0.42 L=4  weak pull-down, the turn-on delay} 20 -380 0 0 0.15 0.15 {}
N 80 -560 60 -560 {lab=SEL4,SEL3,SEL2,SEL1}
N 60 -560 60 -500 {lab=SEL4,SEL3,SEL2,SEL1}
N 60 -500 60 -440 {lab=SEL4,SEL3,SEL2,SEL1}
N 60 -440 80 -440 {lab=SEL4,SEL3,SEL2,SEL1}
N 120 -530 120 -500 {lab=sel_a[4:1]}
N 120 -500 120 -470 {lab=sel_a[4:1]}
N 120 -500 200 -500 {lab=sel_a[4:1]}
N 200 -500 260 -500 {lab=sel_a[4:1]}
C {devices/lab_pin.sym} 200 -500 3 0 {name=l8 sig_type=std_logic lab=sel_a[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -560 0 0 {name=MSNP[4:1]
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
C {devices/lab_pin.sym} 320 -590 2 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -560 2 0 {name=l10 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -440 0 0 {name=MSNN[4:1]
W=1.5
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
C {devices/lab_pin.sym} 320 -410 2 0 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -440 2 0 {name=l12 sig_type=std_logic lab=VSS}
T {MSNN W=1.5  fast fall, so path and dummy split
their channel charge alike} 220 -380 0 0 0.15 0.15 {}
N 280 -560 260 -560 {lab=sel_a[4:1]}
N 260 -560 260 -500 {lab=sel_a[4:1]}
N 260 -500 260 -440 {lab=sel_a[4:1]}
N 260 -440 280 -440 {lab=sel_a[4:1]}
N 320 -530 320 -500 {lab=sel_n[4:1]}
N 320 -500 320 -470 {lab=sel_n[4:1]}
N 320 -500 400 -500 {lab=sel_n[4:1]}
N 400 -500 460 -500 {lab=sel_n[4:1]}
C {devices/lab_pin.sym} 400 -500 3 0 {name=l13 sig_type=std_logic lab=sel_n[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 500 -560 0 0 {name=MSBP[4:1]
W=3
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
C {devices/lab_pin.sym} 520 -590 2 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -560 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -440 0 0 {name=MSBN[4:1]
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
C {devices/lab_pin.sym} 520 -410 2 0 {name=l16 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -440 2 0 {name=l17 sig_type=std_logic lab=VSS}
T {MSBP W=3  the pfet gate rises as fast} 420 -380 0 0 0.15 0.15 {}
N 480 -560 460 -560 {lab=sel_n[4:1]}
N 460 -560 460 -500 {lab=sel_n[4:1]}
N 460 -500 460 -440 {lab=sel_n[4:1]}
N 460 -440 480 -440 {lab=sel_n[4:1]}
N 520 -530 520 -500 {lab=sel_b[4:1]}
N 520 -500 520 -470 {lab=sel_b[4:1]}
N 520 -500 570 -500 {lab=sel_b[4:1]}
C {devices/lab_pin.sym} 570 -500 2 0 {name=l18 sig_type=std_logic lab=sel_b[4:1]}
T {PATH TO RIN} 640 -660 0 0 0.3 0.3 {}
N 620 -620 720 -620 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 720 -620 780 -620 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
C {devices/lab_pin.sym} 620 -620 0 0 {name=l19 sig_type=std_logic lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 620 -620 620 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -500 0 0 {name=MPN[4:1]
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -500 0 1 {name=MPP[4:1]
W=1.5
L=0.35
nf=1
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
N 720 -530 720 -620 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 780 -530 780 -620 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 660 -500 680 -500 {lab=sel_n[4:1]}
C {devices/lab_pin.sym} 660 -500 0 0 {name=l20 sig_type=std_logic lab=sel_n[4:1]}
N 820 -500 860 -500 {lab=sel_b[4:1]}
C {devices/lab_pin.sym} 860 -500 2 0 {name=l21 sig_type=std_logic lab=sel_b[4:1]}
C {devices/lab_pin.sym} 720 -500 2 0 {name=l22 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -500 0 0 {name=l23 sig_type=std_logic lab=VDD}
N 720 -470 720 -440 {lab=rin_sw}
N 780 -470 780 -440 {lab=rin_sw}
N 720 -440 780 -440 {lab=rin_sw}
N 780 -440 900 -440 {lab=rin_sw}
N 900 -440 1020 -440 {lab=rin_sw}
C {devices/lab_pin.sym} 900 -440 1 0 {name=l92 sig_type=std_logic lab=rin_sw}
T {MPN W=1.5 L=0.5, MPP W=1.5 L=0.35  lvt, at most 13 kohm over 0.74 to 1.0 V at slow,
half of the 30 kohm path; equal widths balance the gate overlaps, and L=0.5 balances
the channel charges near 0.95 V} 640 -720 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -400 0 0 {name=MRN
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -400 0 1 {name=MRP
W=1.5
L=0.35
nf=1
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
N 1020 -440 1020 -430 {lab=rin_sw}
N 1080 -430 1080 -440 {lab=rin_sw}
N 1020 -440 1080 -440 {lab=rin_sw}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -400 2 0 {name=l25 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -400 2 0 {name=l26 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l27 sig_type=std_logic lab=VDD}
N 1020 -370 1020 -340 {lab=RIN}
N 1080 -370 1080 -340 {lab=RIN}
N 1020 -340 1080 -340 {lab=RIN}
N 1080 -340 1300 -340 {lab=RIN}
C {devices/lab_pin.sym} 1300 -340 2 0 {name=l28 sig_type=std_logic lab=RIN}
T {MRN W=1.5 L=0.5, MRP W=1.5 L=0.35, always on  the other half of the path.
Its resistance keeps the fast charge split of a switching path on the switch side,
which the dummy copies; without it the swap step doubles. Drawn again in every dummy} 940 -300 0 0 0.15 0.15 {}
T {DUM DRIVER, AS THE SEL DRIVER
The dummy opens with the same edge as the path it mirrors.} -100 -340 0 0 0.2 0.2 {}
N -100 -200 60 -200 {lab=DUM4,DUM3,DUM2,DUM1}
C {devices/lab_pin.sym} -100 -200 0 0 {name=l29 sig_type=std_logic lab=DUM4,DUM3,DUM2,DUM1}
C {sky130_fd_pr/pfet_01v8.sym} 100 -260 0 0 {name=MDAP[4:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 120 -290 2 0 {name=l30 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -260 2 0 {name=l31 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 -140 0 0 {name=MDAN[4:1]
W=0.42
L=4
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
C {devices/lab_pin.sym} 120 -110 2 0 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -140 2 0 {name=l33 sig_type=std_logic lab=VSS}
T {as MSAP, MSAN} 20 -80 0 0 0.15 0.15 {}
N 80 -260 60 -260 {lab=DUM4,DUM3,DUM2,DUM1}
N 60 -260 60 -200 {lab=DUM4,DUM3,DUM2,DUM1}
N 60 -200 60 -140 {lab=DUM4,DUM3,DUM2,DUM1}
N 60 -140 80 -140 {lab=DUM4,DUM3,DUM2,DUM1}
N 120 -230 120 -200 {lab=dum_a[4:1]}
N 120 -200 120 -170 {lab=dum_a[4:1]}
N 120 -200 200 -200 {lab=dum_a[4:1]}
N 200 -200 260 -200 {lab=dum_a[4:1]}
C {devices/lab_pin.sym} 200 -200 3 0 {name=l34 sig_type=std_logic lab=dum_a[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 300 -260 0 0 {name=MDNP[4:1]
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
C {devices/lab_pin.sym} 320 -290 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -260 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -140 0 0 {name=MDNN[4:1]
W=1.5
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
C {devices/lab_pin.sym} 320 -110 2 0 {name=l37 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -140 2 0 {name=l38 sig_type=std_logic lab=VSS}
T {as MSNP, MSNN} 220 -80 0 0 0.15 0.15 {}
N 280 -260 260 -260 {lab=dum_a[4:1]}
N 260 -260 260 -200 {lab=dum_a[4:1]}
N 260 -200 260 -140 {lab=dum_a[4:1]}
N 260 -140 280 -140 {lab=dum_a[4:1]}
N 320 -230 320 -200 {lab=dum_n[4:1]}
N 320 -200 320 -170 {lab=dum_n[4:1]}
N 320 -200 400 -200 {lab=dum_n[4:1]}
N 400 -200 460 -200 {lab=dum_n[4:1]}
C {devices/lab_pin.sym} 400 -200 3 0 {name=l39 sig_type=std_logic lab=dum_n[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 500 -260 0 0 {name=MDBP[4:1]
W=3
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
C {devices/lab_pin.sym} 520 -290 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -260 2 0 {name=l41 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 0 {name=MDBN[4:1]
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
C {devices/lab_pin.sym} 520 -110 2 0 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -140 2 0 {name=l43 sig_type=std_logic lab=VSS}
T {as MSBP, MSBN} 420 -80 0 0 0.15 0.15 {}
N 480 -260 460 -260 {lab=dum_n[4:1]}
N 460 -260 460 -200 {lab=dum_n[4:1]}
N 460 -200 460 -140 {lab=dum_n[4:1]}
N 460 -140 480 -140 {lab=dum_n[4:1]}
N 520 -230 520 -200 {lab=dum_b[4:1]}
N 520 -200 520 -170 {lab=dum_b[4:1]}
N 520 -200 570 -200 {lab=dum_b[4:1]}
C {devices/lab_pin.sym} 570 -200 2 0 {name=l44 sig_type=std_logic lab=dum_b[4:1]}
T {DUMMY} 640 -300 0 0 0.3 0.3 {}
N 620 -260 720 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 720 -260 780 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -200 0 0 {name=MDSN[4:1]
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -200 0 1 {name=MDSP[4:1]
W=1.5
L=0.35
nf=1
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
T {MDSN, MDSP  as MPN, MPP} 640 -50 0 0 0.15 0.15 {}
N 720 -230 720 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 780 -230 780 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 660 -200 680 -200 {lab=dum_n[4:1]}
C {devices/lab_pin.sym} 660 -200 0 0 {name=l45 sig_type=std_logic lab=dum_n[4:1]}
N 820 -200 860 -200 {lab=dum_b[4:1]}
C {devices/lab_pin.sym} 860 -200 2 0 {name=l46 sig_type=std_logic lab=dum_b[4:1]}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l48 sig_type=std_logic lab=VDD}
N 720 -170 720 -140 {lab=dummy[4:1]}
N 780 -170 780 -140 {lab=dummy[4:1]}
N 720 -140 780 -140 {lab=dummy[4:1]}
N 780 -140 900 -140 {lab=dummy[4:1]}
N 900 -140 1020 -140 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 900 -140 1 0 {name=l93 sig_type=std_logic lab=dummy[4:1]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MDRN[4:1]
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -100 0 1 {name=MDRP[4:1]
W=1.5
L=0.35
nf=1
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
T {MDRN, MDRP  as MRN, MRP} 940 -20 0 0 0.15 0.15 {}
N 1020 -140 1020 -130 {lab=dummy[4:1]}
N 1080 -130 1080 -140 {lab=dummy[4:1]}
N 1020 -140 1080 -140 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l49 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -100 2 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1020 -100 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l52 sig_type=std_logic lab=VDD}
N 1020 -70 1020 -40 {lab=dummy_top[4:1]}
N 1080 -70 1080 -40 {lab=dummy_top[4:1]}
N 1020 -40 1080 -40 {lab=dummy_top[4:1]}
N 1080 -40 1140 -40 {lab=dummy_top[4:1]}
N 1140 -40 1200 -40 {lab=dummy_top[4:1]}
C {devices/lab_pin.sym} 1140 -40 3 0 {name=l94 sig_type=std_logic lab=dummy_top[4:1]}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -10 0 0 {name=C[4:1] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {C W=10 L=10  the comparator's ramp coupling capacitor} 1230 -30 0 0 0.15 0.15 {}
N 1200 20 1200 80 {lab=dummy_gate[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 1220 80 0 0 {name=MDIN[4:1]
W=0.42
L=0.35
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
C {devices/lab_pin.sym} 1240 50 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 110 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1240 80 2 0 {name=l55 sig_type=std_logic lab=VDD}
T {MDIN W=0.42 L=0.35  pfet inverted to the rail, flat over the span. L=0.35 matches an
uncrossed column's input within 0.6% near the top of the span at tt and fast,
so the ramps do not drift apart before a swap} 1270 70 0 0 0.15 0.15 {}
N 1200 80 1200 130 {lab=dummy_gate[4:1]}
N 1200 130 1140 130 {lab=dummy_gate[4:1]}
C {devices/lab_pin.sym} 1200 130 2 0 {name=l95 sig_type=std_logic lab=dummy_gate[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 1120 160 0 0 {name=MRS[4:1]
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
C {devices/lab_pin.sym} 1140 160 2 0 {name=l56 sig_type=std_logic lab=VSS}
N 1140 190 1140 220 {lab=VREF}
C {devices/lab_pin.sym} 1140 220 0 0 {name=l57 sig_type=std_logic lab=VREF}
T {MRS W=0.42 L=0.15  one device, so no floating node shares charge with
the dummy gate during a swap} 1040 240 0 0 0.15 0.15 {}
T {DUMMY-GATE RESET
SEL and DUM both high (line preset, ramps held at VSTART).
Decoded from the first driver stage, where SEL rises slowly and
DUM falls at once, so a swap never opens it.} 700 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 860 20 0 0 {name=MNP1[4:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 880 -10 2 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 20 2 0 {name=l59 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 20 0 0 {name=l60 sig_type=std_logic lab=sel_a[4:1]}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=MNP2[4:1]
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
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 880 100 2 0 {name=l61 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 840 100 0 0 {name=l62 sig_type=std_logic lab=dum_a[4:1]}
N 880 50 880 60 {lab=nor_mid[4:1]}
N 880 60 880 70 {lab=nor_mid[4:1]}
C {devices/lab_pin.sym} 880 60 2 0 {name=l97 sig_type=std_logic lab=nor_mid[4:1]}
N 880 130 880 160 {lab=reset[4:1]}
N 880 160 1000 160 {lab=reset[4:1]}
N 1000 160 1100 160 {lab=reset[4:1]}
C {devices/lab_pin.sym} 1000 160 3 0 {name=l96 sig_type=std_logic lab=reset[4:1]}
N 880 160 880 190 {lab=reset[4:1]}
N 880 190 980 190 {lab=reset[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 860 220 0 0 {name=MNN1[4:1]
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
C {devices/lab_pin.sym} 880 250 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 220 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 840 220 0 0 {name=l65 sig_type=std_logic lab=sel_a[4:1]}
C {sky130_fd_pr/nfet_01v8.sym} 960 220 0 0 {name=MNN2[4:1]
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
C {devices/lab_pin.sym} 980 250 2 0 {name=l66 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 980 220 2 0 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 940 220 0 0 {name=l68 sig_type=std_logic lab=dum_a[4:1]}
T {NOR of the inverted phases, minimum devices} 700 280 0 0 0.15 0.15 {}
T {OFF COPIES
Each dummy carries an off copy of the path switch on each other ramp,
as RIN does, so its node sees the same junctions and the same leakage.} 1380 -380 0 0 0.2 0.2 {}
N 1080 -140 1420 -140 {lab=dummy[4:1]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -200 0 0 {name=MCAN[4:1]
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 -200 0 1 {name=MCAP[4:1]
W=1.5
L=0.35
nf=1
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
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -200 2 0 {name=l70 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -200 2 0 {name=l71 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l72 sig_type=std_logic lab=VDD}
N 1420 -230 1420 -260 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1480 -230 1480 -260 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1420 -260 1450 -260 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1450 -260 1480 -260 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
C {devices/lab_pin.sym} 1450 -260 3 0 {name=l73 sig_type=std_logic lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1420 -170 1420 -140 {lab=dummy[4:1]}
N 1480 -170 1480 -140 {lab=dummy[4:1]}
N 1420 -140 1480 -140 {lab=dummy[4:1]}
N 1480 -140 1620 -140 {lab=dummy[4:1]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -200 0 0 {name=MCBN[4:1]
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -200 0 1 {name=MCBP[4:1]
W=1.5
L=0.35
nf=1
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
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1620 -200 2 0 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -200 2 0 {name=l76 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1680 -200 0 0 {name=l77 sig_type=std_logic lab=VDD}
N 1620 -230 1620 -260 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 1680 -230 1680 -260 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 1620 -260 1650 -260 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 1650 -260 1680 -260 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
C {devices/lab_pin.sym} 1650 -260 3 0 {name=l78 sig_type=std_logic lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 1620 -170 1620 -140 {lab=dummy[4:1]}
N 1680 -170 1680 -140 {lab=dummy[4:1]}
N 1620 -140 1680 -140 {lab=dummy[4:1]}
N 1680 -140 1820 -140 {lab=dummy[4:1]}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -200 0 0 {name=MCCN[4:1]
W=1.5
L=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'"
nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 -200 0 1 {name=MCCP[4:1]
W=1.5
L=0.35
nf=1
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
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1820 -200 2 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -200 2 0 {name=l81 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 -200 0 0 {name=l82 sig_type=std_logic lab=VDD}
N 1820 -230 1820 -260 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 1880 -230 1880 -260 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 1820 -260 1850 -260 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 1850 -260 1880 -260 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
C {devices/lab_pin.sym} 1850 -260 3 0 {name=l83 sig_type=std_logic lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 1820 -170 1820 -140 {lab=dummy[4:1]}
N 1880 -170 1880 -140 {lab=dummy[4:1]}
N 1820 -140 1880 -140 {lab=dummy[4:1]}
T {MC*N, MC*P  as MPN, MPP, gates held off} 1400 -100 0 0 0.15 0.15 {}
T {DUMMY-GATE REFERENCE, ONE PER COLUMN} 1400 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1420 60 0 0 {name=MV1
W=1
L=20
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
C {devices/lab_pin.sym} 1440 30 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1440 60 2 0 {name=l85 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 60 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1420 150 0 0 {name=MV2
W=1
L=20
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
C {devices/lab_pin.sym} 1440 150 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1400 150 0 0 {name=l88 sig_type=std_logic lab=VSS}
N 1440 90 1440 105 {lab=reference_mid}
N 1440 105 1440 120 {lab=reference_mid}
C {devices/lab_pin.sym} 1440 105 0 0 {name=l98 sig_type=std_logic lab=reference_mid}
T {MV1, MV2 W=1 L=20  weak source, two in series give 0.5 uA;
W=0.42 stops with a model error at ss and -20 C} 1480 80 0 0 0.15 0.15 {}
N 1440 180 1440 200 {lab=VREF}
N 1440 200 1440 220 {lab=VREF}
N 1440 200 1500 200 {lab=VREF}
C {devices/lab_pin.sym} 1500 200 2 0 {name=l89 sig_type=std_logic lab=VREF}
C {sky130_fd_pr/nfet_01v8.sym} 1420 250 0 0 {name=MV3
W=2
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
C {devices/lab_pin.sym} 1440 280 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1440 250 2 0 {name=l91 sig_type=std_logic lab=VSS}
N 1400 250 1380 250 {lab=VREF}
N 1380 250 1380 200 {lab=VREF}
N 1380 200 1440 200 {lab=VREF}
T {MV3 W=2 L=1  diode, VREF near 0.6 V, the dummy gate's level at VSTART} 1480 240 0 0 0.15 0.15 {}
