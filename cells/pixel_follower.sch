v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -380 20 -380 {lab=VDD}
N 20 -380 440 -380 {lab=VDD}
N 20 -380 20 -330 {lab=VDD}
N 440 -380 440 -280 {lab=VDD}
N -200 100 180 100 {lab=VSS}
N 180 50 180 100 {lab=VSS}
N 20 -270 20 -230 {lab=SOURCE}
N -200 -300 -20 -300 {lab=FD}
N -200 -200 -20 -200 {lab=RS}
N 20 -170 20 -150 {lab=COL}
N 20 -150 100 -150 {lab=COL}
N 100 -150 180 -150 {lab=COL}
N 180 -150 440 -150 {lab=COL}
N 440 -150 580 -150 {lab=COL}
N 180 -150 180 -110 {lab=COL}
N 440 -220 440 -150 {lab=COL}
N 180 -50 180 -10 {lab=X}
N -200 20 140 20 {lab=VBL}
N -200 -80 80 -80 {lab=VCL}
N 80 -80 140 -80 {lab=VCL}
N 80 -80 80 -250 {lab=VCL}
N 80 -250 400 -250 {lab=VCL}
C {devices/iopin.sym} -200 -380 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 100 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -300 0 0 {name=p3 lab=FD}
C {devices/ipin.sym} -200 -200 0 0 {name=p4 lab=RS}
C {devices/ipin.sym} -200 20 0 0 {name=p5 lab=VBL}
C {devices/opin.sym} 580 -150 0 0 {name=p6 lab=COL}
C {devices/ipin.sym} -200 -80 0 0 {name=p7 lab=VCL}
C {devices/lab_pin.sym} 20 -250 0 0 {name=l6 sig_type=std_logic lab=SOURCE}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l7 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {lvt follower, Vgs 0.66 V at slow
for a 0.37 V line at full signal} 130 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M2
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {row select, 8 mV drop at 4 uA} 130 -225 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 -80 0 0 {name=M4
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 -80 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {cascode, holds X within 7 mV while an
overexposed COL falls to the clamp, so
the sink puts no image on VBL} 290 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 160 20 0 0 {name=M3
L=1
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 20 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {4 uA sink in weak inversion, 0.5 uA/um as
the VBL reference. L=1 keeps its gate-drain
charge small at X near 0.1 V} 290 -5 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 -250 0 0 {name=M5
L=0.5
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 440 -250 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {lvt clamp: carries the sink current once COL
falls to the cascode's saturation edge, and
passes under 1.5% of it at the lowest normal COL} 560 -300 0 0 0.2 0.2 {}
T {VCL gates the cascode and the clamp. It is a line of its own because both
devices see COL, and an overexposed row must move neither VBL nor VBN} -200 -470 0 0 0.2 0.2 {}
