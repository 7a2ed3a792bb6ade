v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -2000 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -1960 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -1920 0 0 {name=p3 lab=COL}
C {devices/ipin.sym} -400 -1880 0 0 {name=p4 lab=RIN}
C {devices/ipin.sym} -400 -1840 0 0 {name=p5 lab=AZ}
C {devices/ipin.sym} -400 -1800 0 0 {name=p6 lab=VBP}
C {devices/ipin.sym} -400 -1760 0 0 {name=p7 lab=VBN}
C {devices/opin.sym} -400 -1720 0 0 {name=p8 lab=CMP}
C {devices/ipin.sym} -400 -1680 0 0 {name=p9 lab=EQ}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l1 lab=RIN}
C {devices/lab_pin.sym} 0 30 0 1 {name=l2 lab=gr}
T {W=10 L=10  ramp-side coupling, about 25 fF seen from RIN in series with the gate} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 1 {name=l3 lab=COL}
C {devices/lab_pin.sym} 400 30 0 1 {name=l4 lab=gc}
T {W=10 L=10  column-side coupling, matches C1} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 0 0 0 {name=M1
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l5 lab=x1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=gr}
C {devices/lab_pin.sym} 820 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=VSS}
T {W=4 L=1  ramp input on the quiet diode side, lvt for tail headroom at slow} 840 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M2
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=x2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=gc}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSS}
T {W=4 L=1  column input, so the output swing kicks COL and not RIN} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M3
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
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=VBN}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VSS}
T {W=7 L=8  tail, 4.1 uA from VBN, W=7 because the narrow W=2 reference runs weak} 1640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 0 0 0 {name=M4
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=x1}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l19 lab=x1}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDD}
T {W=6 L=2  mirror diode, lvt keeps x1 near 0.83 V at slow} 2040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=M5
L=2
W=6
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 270 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=x1}
C {devices/lab_pin.sym} 20 330 0 1 {name=l23 lab=x2}
C {devices/lab_pin.sym} 20 300 0 1 {name=l24 lab=VDD}
T {W=6 L=2  mirror output, matches M4} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 400 300 0 0 {name=R1
L=720
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 400 270 0 1 {name=l25 lab=x2}
C {devices/lab_pin.sym} 400 330 0 1 {name=l26 lab=x1}
C {devices/lab_pin.sym} 380 300 0 0 {name=l27 lab=VSS}
T {L=720  800 kohm to x1 sets a gain near 12, so the rails clamp near 25 mV at the input} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=C3 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 270 0 1 {name=l28 lab=x2}
C {devices/lab_pin.sym} 800 330 0 1 {name=l29 lab=VSS}
T {W=3 L=3  bandwidth capacitor, 10 MHz at typical with the parasitics of R1 and C4} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M6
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
C {devices/lab_pin.sym} 1220 270 0 1 {name=l30 lab=x1}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l31 lab=azp}
C {devices/lab_pin.sym} 1220 330 0 1 {name=l32 lab=gr}
C {devices/lab_pin.sym} 1220 300 0 1 {name=l33 lab=VSS}
T {W=0.42 L=0.15  minimum switch for low injection} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M7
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
C {devices/lab_pin.sym} 1620 270 0 1 {name=l34 lab=gr}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l35 lab=azn}
C {devices/lab_pin.sym} 1620 330 0 1 {name=l36 lab=x1}
C {devices/lab_pin.sym} 1620 300 0 1 {name=l37 lab=VDD}
T {W=0.42 L=0.15  pfet half passes the 0.8 V level at slow} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 300 0 0 {name=M8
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
C {devices/lab_pin.sym} 2020 270 0 1 {name=l38 lab=x2}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l39 lab=azp}
C {devices/lab_pin.sym} 2020 330 0 1 {name=l40 lab=gc}
C {devices/lab_pin.sym} 2020 300 0 1 {name=l41 lab=VSS}
T {W=0.42 L=0.15  matches M6} 2040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M9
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
C {devices/lab_pin.sym} 20 570 0 1 {name=l42 lab=gc}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 lab=azn}
C {devices/lab_pin.sym} 20 630 0 1 {name=l44 lab=x2}
C {devices/lab_pin.sym} 20 600 0 1 {name=l45 lab=VDD}
T {W=0.42 L=0.15  matches M7} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M24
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
C {devices/lab_pin.sym} 420 570 0 1 {name=l46 lab=x1}
C {devices/lab_pin.sym} 380 600 0 0 {name=l47 lab=eqp}
C {devices/lab_pin.sym} 420 630 0 1 {name=l48 lab=x2}
C {devices/lab_pin.sym} 420 600 0 1 {name=l49 lab=VSS}
T {W=0.42 L=0.15  EQ clears the trip history in each ramp reset} 440 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=M25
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
C {devices/lab_pin.sym} 820 570 0 1 {name=l50 lab=x2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l51 lab=eqn}
C {devices/lab_pin.sym} 820 630 0 1 {name=l52 lab=x1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l53 lab=VDD}
T {W=0.42 L=0.15  EQ, pfet half} 840 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M38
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
C {devices/lab_pin.sym} 1220 570 0 1 {name=l54 lab=out2}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l55 lab=eqp}
C {devices/lab_pin.sym} 1220 630 0 1 {name=l56 lab=VSS}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l57 lab=VSS}
T {W=0.42 L=0.15  EQ also pulls out2 low, so every sample starts from the same CS state} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 570 0 1 {name=l58 lab=x2}
C {devices/lab_pin.sym} 1600 630 0 1 {name=l59 lab=g2}
T {W=5 L=5  stage coupling, about three times the gate of M10} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M10
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 570 0 1 {name=l60 lab=cas2}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l61 lab=g2}
C {devices/lab_pin.sym} 2020 630 0 1 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 2020 600 0 1 {name=l63 lab=VSS}
T {W=4 L=0.5  CS input near weak inversion for gm at 1.5 uA} 2040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 900 0 0 {name=M30
L=0.15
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
C {devices/lab_pin.sym} 20 870 0 1 {name=l64 lab=out2}
C {devices/lab_pin.sym} -20 900 0 0 {name=l65 lab=VBN}
C {devices/lab_pin.sym} 20 930 0 1 {name=l66 lab=cas2}
C {devices/lab_pin.sym} 20 900 0 1 {name=l67 lab=VSS}
T {W=2 L=0.15  cascode keeps the Miller capacitance of M10 off g2, short for a fast source node} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M11
L=4
W=1.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 870 0 1 {name=l68 lab=VDD}
C {devices/lab_pin.sym} 380 900 0 0 {name=l69 lab=VBP}
C {devices/lab_pin.sym} 420 930 0 1 {name=l70 lab=out2}
C {devices/lab_pin.sym} 420 900 0 1 {name=l71 lab=VDD}
T {W=1.35 L=4  CS load, 1.5 uA from VBP, small area keeps its channel charge off the shared VBP} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=M12
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 870 0 1 {name=l72 lab=out2}
C {devices/lab_pin.sym} 780 900 0 0 {name=l73 lab=azp}
C {devices/lab_pin.sym} 820 930 0 1 {name=l74 lab=g2}
C {devices/lab_pin.sym} 820 900 0 1 {name=l75 lab=VSS}
T {W=1 L=0.15  CS auto-zero switch, wide for phase margin at slow} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M13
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
C {devices/lab_pin.sym} 1220 870 0 1 {name=l76 lab=g2}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l77 lab=azn}
C {devices/lab_pin.sym} 1220 930 0 1 {name=l78 lab=out2}
C {devices/lab_pin.sym} 1220 900 0 1 {name=l79 lab=VDD}
T {W=0.42 L=0.15  CS auto-zero switch, pfet half} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 900 0 0 {name=M31
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 870 0 1 {name=l80 lab=out2}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l81 lab=out2}
C {devices/lab_pin.sym} 1620 930 0 1 {name=l82 lab=clamp2}
C {devices/lab_pin.sym} 1620 900 0 1 {name=l83 lab=VSS}
T {W=0.42 L=0.5  two diodes cap the out2 swing so it recovers within the reset} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 900 0 0 {name=M32
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 870 0 1 {name=l84 lab=clamp2}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l85 lab=clamp2}
C {devices/lab_pin.sym} 2020 930 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 2020 900 0 1 {name=l87 lab=VSS}
T {W=0.42 L=0.5  second clamp diode} 2040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M14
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
C {devices/lab_pin.sym} 20 1170 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l89 lab=out2}
C {devices/lab_pin.sym} 20 1230 0 1 {name=l90 lab=out3}
C {devices/lab_pin.sym} 20 1200 0 1 {name=l91 lab=VDD}
T {W=0.42 L=0.15  minimum load on out2} 40 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=M15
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
C {devices/lab_pin.sym} 420 1170 0 1 {name=l92 lab=out3}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l93 lab=out2}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l94 lab=mid3}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l95 lab=VSS}
T {W=0.42 L=0.15  minimum load on out2} 440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=M22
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
C {devices/lab_pin.sym} 820 1170 0 1 {name=l96 lab=mid3}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l97 lab=azn}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l98 lab=VSS}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l99 lab=VSS}
T {W=0.42 L=0.15  cuts the crowbar current while AZ holds out2 mid-rail} 840 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M23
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
C {devices/lab_pin.sym} 1220 1170 0 1 {name=l100 lab=VDD}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l101 lab=azn}
C {devices/lab_pin.sym} 1220 1230 0 1 {name=l102 lab=out3}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l103 lab=VDD}
T {W=0.42 L=0.15  holds CMP low during AZ} 1240 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=M16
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
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l105 lab=out3}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l106 lab=CMP}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l107 lab=VDD}
T {W=1 L=0.15  drives the buffer input above} 1640 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M17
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
C {devices/lab_pin.sym} 2020 1170 0 1 {name=l108 lab=CMP}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l109 lab=out3}
C {devices/lab_pin.sym} 2020 1230 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 2020 1200 0 1 {name=l111 lab=VSS}
T {W=0.5 L=0.15  drives the buffer input above} 2040 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M18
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
C {devices/lab_pin.sym} 20 1470 0 1 {name=l112 lab=VDD}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l113 lab=AZ}
C {devices/lab_pin.sym} 20 1530 0 1 {name=l114 lab=azn}
C {devices/lab_pin.sym} 20 1500 0 1 {name=l115 lab=VDD}
T {W=0.42 L=0.15  AZ complement} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M19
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
C {devices/lab_pin.sym} 420 1470 0 1 {name=l116 lab=azn}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l117 lab=AZ}
C {devices/lab_pin.sym} 420 1530 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 420 1500 0 1 {name=l119 lab=VSS}
T {W=0.42 L=0.15  AZ complement} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1500 0 0 {name=M20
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
C {devices/lab_pin.sym} 820 1470 0 1 {name=l120 lab=VDD}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l121 lab=azn}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l122 lab=azp}
C {devices/lab_pin.sym} 820 1500 0 1 {name=l123 lab=VDD}
T {W=0.42 L=0.15  local AZ, aligned with azn} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M21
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
C {devices/lab_pin.sym} 1220 1470 0 1 {name=l124 lab=azp}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l125 lab=azn}
C {devices/lab_pin.sym} 1220 1530 0 1 {name=l126 lab=VSS}
C {devices/lab_pin.sym} 1220 1500 0 1 {name=l127 lab=VSS}
T {W=0.42 L=0.15  local AZ, aligned with azn} 1240 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1500 0 0 {name=M26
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
C {devices/lab_pin.sym} 1620 1470 0 1 {name=l128 lab=VDD}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l129 lab=EQ}
C {devices/lab_pin.sym} 1620 1530 0 1 {name=l130 lab=eqn}
C {devices/lab_pin.sym} 1620 1500 0 1 {name=l131 lab=VDD}
T {W=0.42 L=0.15  EQ complement} 1640 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M27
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
C {devices/lab_pin.sym} 2020 1470 0 1 {name=l132 lab=eqn}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l133 lab=EQ}
C {devices/lab_pin.sym} 2020 1530 0 1 {name=l134 lab=VSS}
C {devices/lab_pin.sym} 2020 1500 0 1 {name=l135 lab=VSS}
T {W=0.42 L=0.15  EQ complement} 2040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M28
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
C {devices/lab_pin.sym} 20 1770 0 1 {name=l136 lab=VDD}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l137 lab=eqn}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l138 lab=eqp}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l139 lab=VDD}
T {W=0.42 L=0.15  local EQ, aligned with eqn} 40 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1800 0 0 {name=M29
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
C {devices/lab_pin.sym} 420 1770 0 1 {name=l140 lab=eqp}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l141 lab=eqn}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l142 lab=VSS}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l143 lab=VSS}
T {W=0.42 L=0.15  local EQ, aligned with eqn} 440 1840 0 0 0.2 0.2 {}
