v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PREAMP} 60 -700 0 0 0.4 0.4 {}
T {SECOND STAGE} 700 -700 0 0 0.4 0.4 {}
T {OUTPUT} 1500 -700 0 0 0.4 0.4 {}
T {AZ AND EQ PHASES} -400 0 0 0 0.4 0.4 {}
N -520 -600 100 -600 {lab=VDD}
N 100 -600 300 -600 {lab=VDD}
N 300 -600 800 -600 {lab=VDD}
N 800 -600 1000 -600 {lab=VDD}
N 1000 -600 1560 -600 {lab=VDD}
N 1560 -600 1660 -600 {lab=VDD}
N 1660 -600 1800 -600 {lab=VDD}
N -520 400 -360 400 {lab=VSS}
N -360 400 -220 400 {lab=VSS}
N -220 400 -60 400 {lab=VSS}
N -60 400 80 400 {lab=VSS}
N 80 400 200 400 {lab=VSS}
N 200 400 900 400 {lab=VSS}
N 900 400 1440 400 {lab=VSS}
N 1440 400 1560 400 {lab=VSS}
N 1560 400 1800 400 {lab=VSS}
N 100 -600 100 -530 {lab=VDD}
N 300 -600 300 -530 {lab=VDD}
N 100 -470 100 -450 {lab=x1}
N 100 -450 100 -400 {lab=x1}
N 100 -400 100 -330 {lab=x1}
N 300 -470 300 -450 {lab=x2}
N 300 -450 300 -400 {lab=x2}
N 300 -400 300 -330 {lab=x2}
N 100 -400 170 -400 {lab=x1}
N 230 -400 300 -400 {lab=x2}
N 100 -270 100 -200 {lab=tail}
N 100 -200 200 -200 {lab=tail}
N 200 -200 300 -200 {lab=tail}
N 300 -200 300 -270 {lab=tail}
N 200 -200 200 -130 {lab=tail}
N 200 -70 200 400 {lab=VSS}
N 160 -100 100 -100 {lab=VBN}
N -520 -300 -130 -300 {lab=RIN}
N -70 -300 0 -300 {lab=gr}
N 0 -300 40 -300 {lab=gr}
N 40 -300 60 -300 {lab=gr}
N -80 -450 40 -450 {lab=x1}
N 40 -450 100 -450 {lab=x1}
N -80 -390 40 -390 {lab=gr}
N 40 -390 40 -300 {lab=gr}
N 300 -450 360 -450 {lab=x2}
N 360 -450 480 -450 {lab=x2}
N 360 -390 480 -390 {lab=gc}
N 360 -390 360 -300 {lab=gc}
N 340 -300 360 -300 {lab=gc}
N 360 -300 380 -300 {lab=gc}
N 380 -300 410 -300 {lab=gc}
N 470 -300 520 -300 {lab=COL}
N 100 -450 170 -450 {lab=x1}
N 230 -450 300 -450 {lab=x2}
N 170 -510 170 -450 {lab=x1}
N 230 -510 230 -450 {lab=x2}
N 600 -300 630 -300 {lab=x1}
N 690 -300 700 -300 {lab=g1}
N 700 -300 720 -300 {lab=g1}
N 720 -300 760 -300 {lab=g1}
N 800 -270 800 -200 {lab=tail2}
N 800 -200 900 -200 {lab=tail2}
N 900 -200 1000 -200 {lab=tail2}
N 1000 -200 1000 -270 {lab=tail2}
N 900 -200 900 -130 {lab=tail2}
N 900 -70 900 400 {lab=VSS}
N 800 -600 800 -530 {lab=VDD}
N 1000 -600 1000 -530 {lab=VDD}
N 800 -470 800 -400 {lab=y1}
N 800 -400 800 -330 {lab=y1}
N 760 -500 740 -500 {lab=y1}
N 740 -500 740 -560 {lab=y1}
N 740 -560 1060 -560 {lab=y1}
N 1060 -560 1060 -500 {lab=y1}
N 1060 -500 1040 -500 {lab=y1}
N 740 -500 740 -450 {lab=y1}
N 740 -450 740 -400 {lab=y1}
N 740 -400 800 -400 {lab=y1}
N 580 -450 700 -450 {lab=y1}
N 700 -450 740 -450 {lab=y1}
N 580 -390 700 -390 {lab=g1}
N 700 -390 700 -300 {lab=g1}
N 1000 -470 1000 -400 {lab=out2}
N 1000 -400 1000 -330 {lab=out2}
N 1000 -400 1100 -400 {lab=out2}
N 1100 -400 1220 -400 {lab=out2}
N 1220 -400 1440 -400 {lab=out2}
N 1440 -400 1500 -400 {lab=out2}
N 1100 -400 1100 -380 {lab=out2}
N 1220 -400 1220 -380 {lab=out2}
N 1100 -320 1100 -300 {lab=g2}
N 1220 -320 1220 -300 {lab=g2}
N 1040 -300 1080 -300 {lab=g2}
N 1080 -300 1100 -300 {lab=g2}
N 1100 -300 1220 -300 {lab=g2}
N 1220 -300 1270 -300 {lab=g2}
N 1330 -300 1360 -300 {lab=x2}
N 1440 -400 1440 -360 {lab=out2}
N 1440 -300 1440 400 {lab=VSS}
N 1500 -480 1500 -400 {lab=out2}
N 1500 -400 1500 -320 {lab=out2}
N 1500 -480 1520 -480 {lab=out2}
N 1500 -320 1520 -320 {lab=out2}
N 1560 -600 1560 -510 {lab=VDD}
N 1560 -450 1560 -400 {lab=out3}
N 1560 -400 1560 -350 {lab=out3}
N 1560 -290 1560 -270 {lab=mid3}
N 1560 -270 1560 -250 {lab=mid3}
N 1560 -190 1560 400 {lab=VSS}
N 1660 -600 1660 -510 {lab=VDD}
N 1660 -450 1660 -400 {lab=out3}
N 1560 -400 1660 -400 {lab=out3}
N 1660 -400 1740 -400 {lab=out3}
N 1740 -480 1740 -400 {lab=out3}
N 1740 -400 1740 -320 {lab=out3}
N 1740 -480 1760 -480 {lab=out3}
N 1740 -320 1760 -320 {lab=out3}
N 1800 -600 1800 -510 {lab=VDD}
N 1800 -450 1800 -400 {lab=CMP}
N 1800 -400 1800 -350 {lab=CMP}
N 1800 -400 1900 -400 {lab=CMP}
N 1800 -290 1800 400 {lab=VSS}
N -520 160 -420 160 {lab=AZ}
N -420 100 -420 160 {lab=AZ}
N -420 160 -420 220 {lab=AZ}
N -420 100 -400 100 {lab=AZ}
N -420 220 -400 220 {lab=AZ}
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
N -60 160 20 160 {lab=eqn}
N 20 100 20 160 {lab=eqn}
N 20 160 20 220 {lab=eqn}
N 20 100 40 100 {lab=eqn}
N 20 220 40 220 {lab=eqn}
N 80 130 80 160 {lab=eqp}
N 80 160 80 190 {lab=eqp}
N 80 160 120 160 {lab=eqp}
N -360 250 -360 400 {lab=VSS}
N -220 250 -220 400 {lab=VSS}
N -60 250 -60 400 {lab=VSS}
N 80 250 80 400 {lab=VSS}
C {devices/iopin.sym} -520 -600 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 400 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -520 -200 0 0 {name=p3 lab=COL}
C {devices/ipin.sym} -520 -300 0 0 {name=p4 lab=RIN}
C {devices/ipin.sym} -520 160 0 0 {name=p5 lab=AZ}
C {devices/ipin.sym} -520 -50 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -520 -100 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} 1900 -400 0 0 {name=p8 lab=CMP}
C {devices/ipin.sym} -520 300 0 0 {name=p9 lab=EQ}
T {VBP is not used. Every bias-gated device has its drain on a quiet node.} -500 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -300 3 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {C1 10x10  ramp coupling, about 0.8 of the ramp reaches gr} -200 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 -300 1 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {C2 10x10  matches C1} 410 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -300 0 1 {name=l1 lab=COL}
C {devices/lab_pin.sym} 0 -300 0 0 {name=l2 lab=gr}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l3 lab=gc}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 -500 0 0 {name=R1
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 80 -500 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 -500 0 0 {name=R2
L=240
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 280 -500 0 0 {name=l5 lab=VSS}
T {R1 R2 L=240  about 240 kohm loads. They hold gr and gc 0.55 V under VDD at slow, so the tail stays saturated with both gates 240 mV lower} -120 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -400 3 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {C3 2x2  sets 10 MHz at typical with C4, C5} 150 -380 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 100 -400 0 0 {name=l6 lab=x1}
C {devices/lab_pin.sym} 300 -400 0 1 {name=l7 lab=x2}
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
T {M1 W=1 L=0.5  ramp input, lvt for headroom. Its channel charge follows the preamp's state
and loads the ramp, so the gate is kept small} 120 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 -300 0 1 {name=M2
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
C {devices/lab_pin.sym} 300 -300 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 180 -100 0 0 {name=M3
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
C {devices/lab_pin.sym} 200 -100 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l11 lab=VBN}
C {devices/lab_pin.sym} 200 -200 0 1 {name=l12 lab=tail}
T {M3 W=7 L=8  tail, 4.1 uA from VBN. Its drain only follows the input common mode} 220 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 20 -420 0 0 {name=M4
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
C {devices/lab_pin.sym} 40 -420 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 0 -420 0 0 {name=l14 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} -60 -420 0 1 {name=M5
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
C {devices/lab_pin.sym} -80 -420 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} -40 -420 0 1 {name=l16 lab=azn}
T {M4 M5 W=0.42 L=0.5  AZ shorts gr to x1. At 85 C a shorter pfet leaks while x1 or x2 sits at VDD} -200 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -420 0 1 {name=M6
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
C {devices/lab_pin.sym} 360 -420 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 400 -420 0 1 {name=l18 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} 460 -420 0 0 {name=M7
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
C {devices/lab_pin.sym} 480 -420 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 440 -420 0 0 {name=l20 lab=azn}
T {M6 M7 W=0.42 L=0.5  AZ shorts gc to x2, match M4 M5} 380 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -470 1 0 {name=M8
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
C {devices/lab_pin.sym} 200 -450 0 1 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 200 -490 0 1 {name=l22 lab=eqp}
C {sky130_fd_pr/pfet_01v8.sym} 200 -530 1 0 {name=M9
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
C {devices/lab_pin.sym} 200 -510 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 200 -550 0 1 {name=l24 lab=eqn}
T {M8 M9 minimum  EQ shorts x1 to x2 before each release} 120 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -300 3 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -300 0 0 {name=l25 lab=x1}
C {devices/lab_pin.sym} 720 -300 0 0 {name=l26 lab=g1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -300 1 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 -300 0 1 {name=l27 lab=x2}
C {devices/lab_pin.sym} 1080 -300 0 1 {name=l28 lab=g2}
T {C4 C5 5x5  coupling, several times the gate of M10 and part of the preamp load} 600 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 780 -300 0 0 {name=M10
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
C {devices/lab_pin.sym} 800 -300 0 1 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 -300 0 1 {name=M11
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
C {devices/lab_pin.sym} 1000 -300 0 0 {name=l30 lab=VSS}
T {M10 M11 W=2 L=0.5  second pair, lvt for tail2 headroom at slow} 820 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 900 -100 0 0 {name=R3
L=400
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 900 -200 0 1 {name=l32 lab=tail2}
T {R3 L=400  tail, about 1.7 uA at typical and 0.9 uA at slow. A resistor, so no shared bias sees the trip} 920 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 780 -500 0 0 {name=M12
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
C {devices/lab_pin.sym} 800 -500 0 1 {name=l33 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 -500 0 1 {name=M13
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
C {devices/lab_pin.sym} 1000 -500 0 0 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 800 -400 0 1 {name=l35 lab=y1}
C {devices/lab_pin.sym} 1000 -400 0 0 {name=l36 lab=out2}
T {M12 M13 W=2 L=1  mirror load, out2 is the single-ended output} 820 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 -420 0 0 {name=M14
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
C {devices/lab_pin.sym} 700 -420 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 660 -420 0 0 {name=l38 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} 600 -420 0 1 {name=M15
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
C {devices/lab_pin.sym} 580 -420 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l40 lab=azn}
T {M14 M15 W=0.42 L=0.5  AZ shorts g1 to y1, long to cut the off leakage at fast and 85 C} 520 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1120 -350 0 1 {name=M16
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
C {devices/lab_pin.sym} 1100 -350 0 0 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1140 -350 0 1 {name=l42 lab=azp}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=M17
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
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l44 lab=azn}
T {M16 M17 W=0.42 L=0.5  AZ shorts g2 to out2, long because out2 swings rail to rail past the off switch} 1100 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -330 0 0 {name=M18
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
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l45 lab=VSS}
C {devices/lab_pin.sym} 1400 -330 0 0 {name=l46 lab=eqp}
T {M18 minimum  EQ holds out2 low, so every sample starts from one state} 1300 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1540 -480 0 0 {name=M19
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
C {devices/lab_pin.sym} 1560 -480 0 1 {name=l47 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -320 0 0 {name=M20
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
C {devices/lab_pin.sym} 1560 -320 0 1 {name=l48 lab=VSS}
T {M19 W=2, M20 L=1  strong pfet, weak nfet, so the threshold sits near the out2 AZ level} 1480 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1540 -220 0 0 {name=M21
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
C {devices/lab_pin.sym} 1560 -220 0 1 {name=l49 lab=VSS}
C {devices/lab_pin.sym} 1520 -220 0 0 {name=l50 lab=azn}
C {devices/lab_pin.sym} 1560 -270 0 1 {name=l51 lab=mid3}
T {M21 minimum  cuts the crowbar current while AZ holds out2 at the threshold} 1580 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1640 -480 0 0 {name=M22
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
C {devices/lab_pin.sym} 1660 -480 0 1 {name=l52 lab=VDD}
C {devices/lab_pin.sym} 1620 -480 0 0 {name=l53 lab=azn}
C {devices/lab_pin.sym} 1560 -400 0 1 {name=l54 lab=out3}
T {M22 minimum  holds CMP low during AZ} 1640 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 -480 0 0 {name=M23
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
C {devices/lab_pin.sym} 1800 -480 0 1 {name=l55 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1780 -320 0 0 {name=M24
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
C {devices/lab_pin.sym} 1800 -320 0 1 {name=l56 lab=VSS}
T {M23 M24  drive the buffer input of the column logic} 1760 -260 0 0 0.2 0.2 {}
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
C {devices/lab_pin.sym} -320 160 0 1 {name=l60 lab=azn}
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
C {devices/lab_pin.sym} -60 160 0 1 {name=l68 lab=eqn}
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
C {devices/lab_pin.sym} 120 160 0 1 {name=l72 lab=eqp}
T {M25 to M32 minimum  local complements of AZ and EQ, aligned at each switch} -400 300 0 0 0.2 0.2 {}
