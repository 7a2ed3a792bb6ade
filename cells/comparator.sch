v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PREAMP} 220 -700 0 0 0.4 0.4 {}
T {SECOND STAGE} 1200 -700 0 0 0.4 0.4 {}
T {OUTPUT} 2120 -700 0 0 0.4 0.4 {}
T {AZ AND EQ PHASES} -400 0 0 0 0.4 0.4 {}
N -520 -600 100 -600 {lab=VDD}
N 100 -600 500 -600 {lab=VDD}
N 500 -600 1300 -600 {lab=VDD}
N 1300 -600 1500 -600 {lab=VDD}
N 1500 -600 2180 -600 {lab=VDD}
N 2180 -600 2360 -600 {lab=VDD}
N 2360 -600 2500 -600 {lab=VDD}
N -520 400 -360 400 {lab=VSS}
N -360 400 -220 400 {lab=VSS}
N -220 400 -60 400 {lab=VSS}
N -60 400 80 400 {lab=VSS}
N 80 400 300 400 {lab=VSS}
N 300 400 740 400 {lab=VSS}
N 740 400 880 400 {lab=VSS}
N 880 400 1400 400 {lab=VSS}
N 1400 400 2010 400 {lab=VSS}
N 2010 400 2060 400 {lab=VSS}
N 2060 400 2180 400 {lab=VSS}
N 2180 400 2500 400 {lab=VSS}
N 100 -600 100 -530 {lab=VDD}
N 500 -600 500 -530 {lab=VDD}
N 100 -470 100 -450 {lab=x1}
N 100 -450 100 -400 {lab=x1}
N 100 -400 100 -330 {lab=x1}
N 500 -470 500 -460 {lab=x2}
N 500 -460 500 -450 {lab=x2}
N 500 -450 500 -340 {lab=x2}
N 500 -340 500 -330 {lab=x2}
N 300 -340 500 -340 {lab=x2}
N 100 -270 100 -200 {lab=tail}
N 100 -200 300 -200 {lab=tail}
N 300 -200 500 -200 {lab=tail}
N 500 -200 500 -270 {lab=tail}
N 300 -200 300 -130 {lab=tail}
N 300 -70 300 400 {lab=VSS}
N 260 -100 -520 -100 {lab=VBN}
N -520 -300 -130 -300 {lab=RIN}
N -70 -300 0 -300 {lab=gr}
N 0 -300 40 -300 {lab=gr}
N 40 -300 60 -300 {lab=gr}
N -180 -450 0 -450 {lab=x1}
N 0 -450 100 -450 {lab=x1}
N -180 -390 0 -390 {lab=gr}
N 0 -390 40 -390 {lab=gr}
N 40 -390 40 -300 {lab=gr}
N 500 -450 600 -450 {lab=x2}
N 600 -450 780 -450 {lab=x2}
N 560 -390 600 -390 {lab=gc}
N 600 -390 780 -390 {lab=gc}
N 560 -390 560 -300 {lab=gc}
N 540 -300 560 -300 {lab=gc}
N 560 -300 580 -300 {lab=gc}
N 580 -300 610 -300 {lab=gc}
N 670 -300 720 -300 {lab=COL}
N 720 -300 720 -160 {lab=COL}
N 720 -160 -520 -160 {lab=COL}
N 500 -460 420 -460 {lab=x2}
N 420 -460 200 -460 {lab=x2}
N 100 -400 200 -400 {lab=x1}
N 200 -400 300 -400 {lab=x1}
N 300 -400 420 -400 {lab=x1}
N 1100 -300 1130 -300 {lab=x1}
N 1190 -300 1200 -300 {lab=g1}
N 1200 -300 1220 -300 {lab=g1}
N 1220 -300 1260 -300 {lab=g1}
N 1300 -270 1300 -200 {lab=tail2}
N 1300 -200 1400 -200 {lab=tail2}
N 1400 -200 1500 -200 {lab=tail2}
N 1500 -200 1500 -270 {lab=tail2}
N 1400 -200 1400 -130 {lab=tail2}
N 1400 -70 1400 400 {lab=VSS}
N 1300 -600 1300 -530 {lab=VDD}
N 1500 -600 1500 -530 {lab=VDD}
N 1300 -470 1300 -400 {lab=y1}
N 1300 -400 1300 -330 {lab=y1}
N 1260 -500 1240 -500 {lab=y1}
N 1240 -500 1240 -560 {lab=y1}
N 1240 -560 1560 -560 {lab=y1}
N 1560 -560 1560 -500 {lab=y1}
N 1560 -500 1540 -500 {lab=y1}
N 1240 -500 1240 -450 {lab=y1}
N 1240 -450 1240 -400 {lab=y1}
N 1240 -400 1300 -400 {lab=y1}
N 960 -450 1140 -450 {lab=y1}
N 1140 -450 1200 -450 {lab=y1}
N 1200 -450 1240 -450 {lab=y1}
N 960 -390 1140 -390 {lab=g1}
N 1140 -390 1200 -390 {lab=g1}
N 1200 -390 1200 -300 {lab=g1}
N 1500 -470 1500 -400 {lab=out2}
N 1500 -400 1500 -330 {lab=out2}
N 1500 -400 1600 -400 {lab=out2}
N 1600 -400 1820 -400 {lab=out2}
N 1820 -400 2010 -400 {lab=out2}
N 2010 -400 2060 -400 {lab=out2}
N 2060 -400 2120 -400 {lab=out2}
N 1600 -400 1600 -380 {lab=out2}
N 1820 -400 1820 -380 {lab=out2}
N 1600 -320 1600 -300 {lab=g2}
N 1820 -320 1820 -300 {lab=g2}
N 1540 -300 1580 -300 {lab=g2}
N 1580 -300 1600 -300 {lab=g2}
N 1600 -300 1820 -300 {lab=g2}
N 1820 -300 1890 -300 {lab=g2}
N 2010 -400 2010 -360 {lab=out2}
N 2010 -300 2010 400 {lab=VSS}
N 2120 -480 2120 -400 {lab=out2}
N 2120 -400 2120 -320 {lab=out2}
N 2120 -480 2140 -480 {lab=out2}
N 2120 -320 2140 -320 {lab=out2}
N 2180 -600 2180 -510 {lab=VDD}
N 2180 -450 2180 -400 {lab=out3}
N 2180 -400 2180 -350 {lab=out3}
N 2180 -290 2180 -270 {lab=mid3}
N 2180 -270 2180 -250 {lab=mid3}
N 2180 -190 2180 400 {lab=VSS}
N 2360 -600 2360 -510 {lab=VDD}
N 2360 -450 2360 -400 {lab=out3}
N 2180 -400 2360 -400 {lab=out3}
N 2360 -400 2440 -400 {lab=out3}
N 2440 -480 2440 -400 {lab=out3}
N 2440 -400 2440 -320 {lab=out3}
N 2440 -480 2460 -480 {lab=out3}
N 2440 -320 2460 -320 {lab=out3}
N 2500 -600 2500 -510 {lab=VDD}
N 2500 -450 2500 -400 {lab=CMP}
N 2500 -400 2500 -350 {lab=CMP}
N 2500 -400 2600 -400 {lab=CMP}
N 2500 -290 2500 400 {lab=VSS}
N -520 160 -420 160 {lab=AZ2}
N -420 100 -420 160 {lab=AZ2}
N -420 160 -420 220 {lab=AZ2}
N -420 100 -400 100 {lab=AZ2}
N -420 220 -400 220 {lab=AZ2}
N -360 130 -360 160 {lab=azn}
N -360 160 -360 190 {lab=azn}
N -360 160 -320 160 {lab=azn}
N -320 160 -280 160 {lab=azn}
N -280 100 -280 160 {lab=azn}
N -280 160 -280 220 {lab=azn}
N -280 100 -260 100 {lab=azn}
N -280 220 -260 220 {lab=azn}
N -220 130 -220 160 {lab=azp}
N -220 160 -220 190 {lab=azp}
N -220 160 -180 160 {lab=azp}
N -520 300 -140 300 {lab=EQ}
N -140 300 -140 160 {lab=EQ}
N -140 160 -120 160 {lab=EQ}
N -120 100 -120 160 {lab=EQ}
N -120 160 -120 220 {lab=EQ}
N -120 100 -100 100 {lab=EQ}
N -120 220 -100 220 {lab=EQ}
N -60 130 -60 160 {lab=eqn}
N -60 160 -60 190 {lab=eqn}
N -60 160 -20 160 {lab=eqn}
N -20 160 20 160 {lab=eqn}
N 20 100 20 160 {lab=eqn}
N 20 160 20 220 {lab=eqn}
N 20 100 40 100 {lab=eqn}
N 20 220 40 220 {lab=eqn}
N 80 130 80 160 {lab=eqp}
N 80 160 80 190 {lab=eqp}
N 80 160 220 160 {lab=eqp}
N -360 250 -360 400 {lab=VSS}
N -220 250 -220 400 {lab=VSS}
N -60 250 -60 400 {lab=VSS}
N 80 250 80 400 {lab=VSS}
C {devices/iopin.sym} -520 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -160 0 0 {name=p3 lab=COL}
C {devices/ipin.sym} -520 -300 0 0 {name=p4 lab=RIN}
C {devices/ipin.sym} -520 350 0 0 {name=p10 lab=AZ1}
C {devices/ipin.sym} -520 160 0 0 {name=p5 lab=AZ2}
C {devices/ipin.sym} -520 -50 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -520 -100 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} 2600 -400 0 0 {name=p8 lab=CMP}
C {devices/ipin.sym} -520 300 0 0 {name=p9 lab=EQ}
T {VBP is not used. Every bias-gated device has its drain on a quiet node.} -500 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -300 3 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {C1 10x10  ramp coupling, about 0.8
of the ramp reaches gr} -420 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 -300 1 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {C2 10x10  matches C1} 730 -290 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l2 lab=gr}
C {devices/lab_pin.sym} 580 -300 0 1 {name=l3 lab=gc}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -500 0 0 {name=R1
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -500 0 0 {name=R2
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 480 -500 0 0 {name=l5 lab=VSS}
T {R1 R2 L=240  about 240 kohm loads. They hold gr and gc 0.55 V under VDD at slow, so the tail stays saturated with both gates 240 mV lower} -120 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -370 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {C3 2x2  sets 10 MHz at typical with C4, C5} 190 -240 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} 500 -400 0 1 {name=l7 lab=x2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 80 -300 0 0 {name=M1
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 100 -300 0 1 {name=l8 lab=VSS}
T {M1 W=1 L=0.5  ramp input, lvt for headroom.
Its channel charge follows the preamp's state
and loads the ramp, so the gate is kept small} 190 -300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -300 0 1 {name=M2
L=0.5
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 500 -300 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 280 -100 0 0 {name=M3
L=8
W=7
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 300 -200 0 1 {name=l12 lab=tail}
T {M3 W=7 L=8  tail, 4.1 uA from VBN. Its drain only
follows the input common mode} 310 -50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -20 -420 0 0 {name=M4
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 0 -420 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} -40 -420 0 0 {name=l14 lab=az1p}
C {sky130_fd_pr/pfet_01v8.sym} -160 -420 0 1 {name=M5
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -180 -420 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -140 -420 0 1 {name=l16 lab=az1n}
T {M4 M5 W=0.42 L=0.5  AZ1 shorts gr to x1. At 85 C a shorter
pfet leaks while x1 or x2 sits at VDD} -300 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 -420 0 1 {name=M6
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 600 -420 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 640 -420 0 1 {name=l18 lab=az1p}
C {sky130_fd_pr/pfet_01v8.sym} 760 -420 0 0 {name=M7
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 780 -420 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 740 -420 0 0 {name=l20 lab=az1n}
T {M6 M7 W=0.42 L=0.5  AZ1 shorts gc to x2,
match M4 M5} 620 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 -430 0 0 {name=M8
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -430 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 160 -430 0 0 {name=l22 lab=eqp}
C {sky130_fd_pr/pfet_01v8.sym} 440 -430 0 1 {name=M9
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 460 -430 0 1 {name=l24 lab=eqn}
T {M8 M9 minimum  EQ shorts x1 to x2
before each release} 200 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 -300 3 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -300 0 0 {name=l25 lab=x1}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l26 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -300 1 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1950 -300 0 1 {name=l27 lab=x2}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l28 lab=g2}
T {C4 C5 5x5  coupling, several times the gate
of M10 and part of the preamp load} 960 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1280 -300 0 0 {name=M10
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -300 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1520 -300 0 1 {name=M11
L=0.5
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l30 lab=VSS}
T {M10 M11 W=2 L=0.5  second pair,
lvt for tail2 headroom at slow} 1310 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 1400 -100 0 0 {name=R3
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1380 -100 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 1400 -200 0 1 {name=l32 lab=tail2}
T {R3 L=400  tail, about 1.7 uA at typical and 0.9 uA at slow.
A resistor, so no shared bias sees the trip} 1520 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1280 -500 0 0 {name=M12
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -500 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1520 -500 0 1 {name=M13
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -500 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1300 -400 0 1 {name=l35 lab=y1}
C {devices/lab_pin.sym} 1500 -400 0 0 {name=l36 lab=out2}
T {M12 M13 W=2 L=1  mirror load, out2 is the single-ended output} 1320 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -420 0 0 {name=M14
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1140 -420 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1100 -420 0 0 {name=l38 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} 980 -420 0 1 {name=M15
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 960 -420 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1000 -420 0 1 {name=l40 lab=azn}
T {M14 M15 W=0.42 L=0.5  AZ2 shorts g1 to y1, long
to cut the off leakage at fast and 85 C} 900 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -350 0 1 {name=M16
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1600 -350 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1640 -350 0 1 {name=l42 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -350 0 0 {name=M17
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -350 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1780 -350 0 0 {name=l44 lab=azn}
T {M16 M17 W=0.42 L=0.5  AZ2 shorts g2 to out2, long because
out2 swings rail to rail past the off switch} 1560 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1990 -330 0 0 {name=M18
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2010 -330 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1970 -330 0 0 {name=l46 lab=eqp}
T {M18 minimum  EQ holds out2 low,
so every sample starts from one state} 1560 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -480 0 0 {name=M19
L=0.15
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -480 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -320 0 0 {name=M20
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -320 0 1 {name=l48 lab=VSS}
T {M19 W=2, M20 L=1  strong pfet, weak nfet, so the threshold sits near the out2 AZ2 level} 2060 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -220 0 0 {name=M21
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2180 -220 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 2140 -220 0 0 {name=l50 lab=azn}
C {devices/lab_pin.sym} 2180 -270 0 1 {name=l51 lab=mid3}
T {M21 minimum  cuts the crowbar current while
AZ2 holds out2 at the threshold} 2190 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2340 -480 0 0 {name=M22
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -480 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 2320 -480 0 0 {name=l53 lab=azn}
C {devices/lab_pin.sym} 2180 -400 0 1 {name=l54 lab=out3}
T {M22 minimum  holds CMP low during AZ2} 2300 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2480 -480 0 0 {name=M23
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -480 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2480 -320 0 0 {name=M24
L=0.15
W=0.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2500 -320 0 1 {name=l56 lab=VSS}
T {M23 M24  drive the buffer input of the column logic} 2460 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -380 100 0 0 {name=M25
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -360 100 0 1 {name=l57 lab=VDD}
C {devices/lab_pin.sym} -360 70 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -380 220 0 0 {name=M26
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -360 220 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} -320 160 3 0 {name=l60 lab=azn}
C {sky130_fd_pr/pfet_01v8.sym} -240 100 0 0 {name=M27
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -220 100 0 1 {name=l61 lab=VDD}
C {devices/lab_pin.sym} -220 70 0 1 {name=l62 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -240 220 0 0 {name=M28
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -220 220 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} -180 160 0 1 {name=l64 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} -80 100 0 0 {name=M29
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 100 0 1 {name=l65 lab=VDD}
C {devices/lab_pin.sym} -60 70 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -80 220 0 0 {name=M30
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -60 220 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} -20 160 3 0 {name=l68 lab=eqn}
C {sky130_fd_pr/pfet_01v8.sym} 60 100 0 0 {name=M31
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 100 0 1 {name=l69 lab=VDD}
C {devices/lab_pin.sym} 80 70 0 1 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 60 220 0 0 {name=M32
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 80 220 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 220 160 0 1 {name=l72 lab=eqp}
T {M25 to M36 minimum  local complements of AZ2, EQ and AZ1, aligned at each switch} -400 300 0 0 0.2 0.2 {}
T {AZ1 opens while RST holds the ramp at VSTART, and AZ2 opens after the ramps have fallen
the pedestal. The stored trip level is then set by that fall, whatever the columns' gates do.} 660 280 0 0 0.2 0.2 {}
N 660 160 680 160 {lab=AZ1}
N 680 100 680 160 {lab=AZ1}
N 680 160 680 220 {lab=AZ1}
N 680 100 700 100 {lab=AZ1}
N 680 220 700 220 {lab=AZ1}
N 740 130 740 160 {lab=az1n}
N 740 160 740 190 {lab=az1n}
N 740 160 780 160 {lab=az1n}
N 780 160 820 160 {lab=az1n}
N 820 100 820 160 {lab=az1n}
N 820 160 820 220 {lab=az1n}
N 820 100 840 100 {lab=az1n}
N 820 220 840 220 {lab=az1n}
N 880 130 880 160 {lab=az1p}
N 880 160 880 190 {lab=az1p}
N 880 160 1020 160 {lab=az1p}
N -520 350 -460 350 {lab=AZ1}
N 740 250 740 400 {lab=VSS}
N 880 250 880 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 720 100 0 0 {name=M33
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 720 220 0 0 {name=M34
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 860 100 0 0 {name=M35
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 860 220 0 0 {name=M36
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 740 100 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 740 70 0 1 {name=l101 lab=VDD}
C {devices/lab_pin.sym} 740 220 0 1 {name=l102 lab=VSS}
C {devices/lab_pin.sym} 780 160 3 0 {name=l103 lab=az1n}
C {devices/lab_pin.sym} 880 100 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 880 70 0 1 {name=l105 lab=VDD}
C {devices/lab_pin.sym} 880 220 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 1 {name=l107 lab=az1p}
C {devices/lab_pin.sym} -460 350 0 1 {name=l108 lab=AZ1}
C {devices/lab_pin.sym} 660 160 0 0 {name=l109 lab=AZ1}
