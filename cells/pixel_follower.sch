v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -280 20 -280 {lab=VDD}
N 20 -280 20 -230 {lab=VDD}
N 20 -170 20 -150 {lab=SOURCE}
N 20 -150 20 -130 {lab=SOURCE}
N 20 -70 20 -30 {lab=COL}
N 20 -50 200 -50 {lab=COL}
N 20 30 20 80 {lab=VSS}
N -200 80 20 80 {lab=VSS}
N -200 -200 -20 -200 {lab=FD}
N -200 -100 -20 -100 {lab=RS}
N -200 0 -20 0 {lab=VBN}
C {devices/iopin.sym} -200 -280 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 80 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=FD}
C {devices/ipin.sym} -200 -100 0 0 {name=p4 lab=RS}
C {devices/ipin.sym} -200 0 0 0 {name=p5 lab=VBN}
C {devices/opin.sym} 200 -50 0 0 {name=p6 lab=COL}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 sig_type=std_logic lab=SOURCE}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M1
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
C {devices/lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=VSS}
T {lvt follower, Vgs 0.66 V at slow
for a 0.37 V line at full signal} 60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -100 0 0 {name=M2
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
C {devices/lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=VSS}
T {row select, 8 mV drop at 4 uA} 60 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
L=8
W=7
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
C {devices/lab_pin.sym} 20 0 0 1 {name=l3 sig_type=std_logic lab=VSS}
T {4.0 uA column sink from VBN. W=8 gives 4.6 uA
through the narrow-width shift of the W=2 reference} 60 10 0 0 0.2 0.2 {}
