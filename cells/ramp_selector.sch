v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -520 -760 0 1 {name=p1 lab=VDD}
C {devices/iopin.sym} -520 520 0 1 {name=p2 lab=VSS}
C {devices/ipin.sym} -360 -680 0 0 {name=p3 lab=RAMP1}
C {devices/ipin.sym} -360 -650 0 0 {name=p4 lab=RAMP2}
C {devices/ipin.sym} -360 -620 0 0 {name=p5 lab=RAMP3}
C {devices/ipin.sym} -360 -590 0 0 {name=p6 lab=RAMP4}
C {devices/ipin.sym} -360 -545 0 0 {name=p7 lab=SEL1}
C {devices/ipin.sym} -360 -515 0 0 {name=p8 lab=SEL2}
C {devices/ipin.sym} -360 -485 0 0 {name=p9 lab=SEL3}
C {devices/ipin.sym} -360 -455 0 0 {name=p10 lab=SEL4}
C {devices/ipin.sym} -360 -185 0 0 {name=p11 lab=DUM1}
C {devices/ipin.sym} -360 -155 0 0 {name=p12 lab=DUM2}
C {devices/ipin.sym} -360 -125 0 0 {name=p13 lab=DUM3}
C {devices/ipin.sym} -360 -95 0 0 {name=p14 lab=DUM4}
C {devices/opin.sym} 1420 -410 0 0 {name=p15 lab=RIN}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -500 0 1 {name=MPN[4:1]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -500 0 0 {name=MPP[4:1]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -440 0 0 {name=MRN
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -440 0 1 {name=MRP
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=MDAP[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -80 0 0 {name=MDAN[4:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MDNP[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 300 -80 0 0 {name=MDNN[4:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MDBP[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -80 0 0 {name=MDBN[4:1]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 -140 0 1 {name=MDSN[4:1]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -140 0 0 {name=MDSP[4:1]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -80 0 0 {name=MDRN[4:1]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1340 -80 0 1 {name=MDRP[4:1]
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 -20 0 0 {name=C[4:1] model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1440 70 0 0 {name=MDIN[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=MRS[4:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 900 40 0 0 {name=MNP1[4:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 900 130 0 0 {name=MNP2[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MNN1[4:1]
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
C {sky130_fd_pr/nfet_01v8.sym} 1120 250 0 0 {name=MNN2[4:1]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -140 0 1 {name=MCAN[4:1]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -140 0 0 {name=MCAP[4:1]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1940 -140 0 1 {name=MCBN[4:1]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -140 0 0 {name=MCBP[4:1]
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2340 -140 0 1 {name=MCCN[4:1]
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -140 0 0 {name=MCCP[4:1]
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MV1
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
C {sky130_fd_pr/pfet_01v8.sym} 1900 190 0 0 {name=MV2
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 290 0 0 {name=MV3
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
T {RAMP SLICE, ONE PER RAMP (instances [4:1] are ramps 4 to 1)
All wires inside the cell are under 30 um, so no wire load is drawn.} -300 -920 0 0 0.3 0.3 {}
N -520 -760 2600 -760 {lab=VDD}
N -520 520 2600 520 {lab=VSS}
C {devices/lab_pin.sym} -100 -500 0 0 {name=l1 sig_type=std_logic lab=SEL4,SEL3,SEL2,SEL1}
N -100 -500 60 -500 {lab=SEL4,SEL3,SEL2,SEL1}
N 80 -560 60 -560 {lab=SEL4,SEL3,SEL2,SEL1}
N 60 -560 60 -500 {lab=SEL4,SEL3,SEL2,SEL1}
N 60 -500 60 -440 {lab=SEL4,SEL3,SEL2,SEL1}
N 60 -440 80 -440 {lab=SEL4,SEL3,SEL2,SEL1}
C {devices/lab_pin.sym} 120 -560 0 1 {name=l2 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -440 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 120 -410 0 1 {name=l4 sig_type=std_logic lab=VSS}
N 120 -590 120 -760 {lab=VDD}
N 120 -530 120 -500 {lab=sel_a[4:1]}
N 120 -500 120 -470 {lab=sel_a[4:1]}
C {devices/lab_pin.sym} 200 -500 3 0 {name=l5 sig_type=std_logic lab=sel_a[4:1]}
N 120 -500 200 -500 {lab=sel_a[4:1]}
N 280 -560 260 -560 {lab=sel_a[4:1]}
N 260 -560 260 -500 {lab=sel_a[4:1]}
N 260 -500 260 -440 {lab=sel_a[4:1]}
N 260 -440 280 -440 {lab=sel_a[4:1]}
N 200 -500 260 -500 {lab=sel_a[4:1]}
C {devices/lab_pin.sym} 320 -560 0 1 {name=l6 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -440 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -410 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 320 -590 320 -760 {lab=VDD}
N 320 -530 320 -500 {lab=sel_n[4:1]}
N 320 -500 320 -470 {lab=sel_n[4:1]}
C {devices/lab_pin.sym} 400 -500 3 0 {name=l9 sig_type=std_logic lab=sel_n[4:1]}
N 320 -500 400 -500 {lab=sel_n[4:1]}
N 480 -560 460 -560 {lab=sel_n[4:1]}
N 460 -560 460 -500 {lab=sel_n[4:1]}
N 460 -500 460 -440 {lab=sel_n[4:1]}
N 460 -440 480 -440 {lab=sel_n[4:1]}
N 400 -500 460 -500 {lab=sel_n[4:1]}
C {devices/lab_pin.sym} 520 -560 0 1 {name=l10 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -440 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 520 -410 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 520 -590 520 -760 {lab=VDD}
N 520 -530 520 -500 {lab=sel_b[4:1]}
N 520 -500 520 -470 {lab=sel_b[4:1]}
T {MSAP W=0.42 L=0.15  fast rise,
so the path opens at once
MSAN W=0.42 L=4  weak pull-down,
the turn-on delay} 20 -395 0 0 0.15 0.15 {}
T {MSNN W=1.5  fast fall, so path
and dummy split their
channel charge alike} 220 -395 0 0 0.15 0.15 {}
T {MSBP W=3  the pfet gate
rises as fast} 420 -395 0 0 0.15 0.15 {}
T {SEL DRIVER
The path turns off within a gate delay and on about 0.3 ns later
(the L=4 pull-down), so the old path is open before the new one closes
and RIN never joins two ramps.} -100 -730 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -100 -140 0 0 {name=l13 sig_type=std_logic lab=DUM4,DUM3,DUM2,DUM1}
N -100 -140 60 -140 {lab=DUM4,DUM3,DUM2,DUM1}
N 80 -200 60 -200 {lab=DUM4,DUM3,DUM2,DUM1}
N 60 -200 60 -140 {lab=DUM4,DUM3,DUM2,DUM1}
N 60 -140 60 -80 {lab=DUM4,DUM3,DUM2,DUM1}
N 60 -80 80 -80 {lab=DUM4,DUM3,DUM2,DUM1}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l15 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 120 -80 0 1 {name=l16 sig_type=std_logic lab=VSS}
N 120 -50 120 520 {lab=VSS}
N 120 -170 120 -140 {lab=dum_a[4:1]}
N 120 -140 120 -110 {lab=dum_a[4:1]}
C {devices/lab_pin.sym} 200 -140 3 0 {name=l17 sig_type=std_logic lab=dum_a[4:1]}
N 120 -140 200 -140 {lab=dum_a[4:1]}
N 280 -200 260 -200 {lab=dum_a[4:1]}
N 260 -200 260 -140 {lab=dum_a[4:1]}
N 260 -140 260 -80 {lab=dum_a[4:1]}
N 260 -80 280 -80 {lab=dum_a[4:1]}
N 200 -140 260 -140 {lab=dum_a[4:1]}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 320 -80 0 1 {name=l20 sig_type=std_logic lab=VSS}
N 320 -50 320 520 {lab=VSS}
N 320 -170 320 -140 {lab=dum_n[4:1]}
N 320 -140 320 -110 {lab=dum_n[4:1]}
C {devices/lab_pin.sym} 400 -140 3 0 {name=l21 sig_type=std_logic lab=dum_n[4:1]}
N 320 -140 400 -140 {lab=dum_n[4:1]}
N 480 -200 460 -200 {lab=dum_n[4:1]}
N 460 -200 460 -140 {lab=dum_n[4:1]}
N 460 -140 460 -80 {lab=dum_n[4:1]}
N 460 -80 480 -80 {lab=dum_n[4:1]}
N 400 -140 460 -140 {lab=dum_n[4:1]}
C {devices/lab_pin.sym} 520 -200 0 1 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -230 0 1 {name=l23 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 520 -80 0 1 {name=l24 sig_type=std_logic lab=VSS}
N 520 -50 520 520 {lab=VSS}
N 520 -170 520 -140 {lab=dum_b[4:1]}
N 520 -140 520 -110 {lab=dum_b[4:1]}
T {as MSAP, MSAN} 130 -20 0 0 0.15 0.15 {}
T {as MSNP, MSNN} 330 -20 0 0 0.15 0.15 {}
T {as MSBP, MSBN} 530 -20 0 0 0.15 0.15 {}
T {DUM DRIVER, AS THE SEL DRIVER
The dummy opens with the same edge as the path it mirrors.} -100 -300 0 0 0.2 0.2 {}
T {PATH TO RIN} 640 -700 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 600 -620 0 0 {name=l25 sig_type=std_logic lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 600 -620 720 -620 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 720 -620 940 -620 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 720 -620 720 -530 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 940 -620 940 -530 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 520 -500 600 -500 {lab=sel_b[4:1]}
C {devices/lab_pin.sym} 600 -500 3 0 {name=l26 sig_type=std_logic lab=sel_b[4:1]}
N 600 -500 680 -500 {lab=sel_b[4:1]}
C {devices/lab_pin.sym} 720 -500 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -500 0 1 {name=l28 sig_type=std_logic lab=sel_n[4:1]}
C {devices/lab_pin.sym} 940 -500 0 0 {name=l29 sig_type=std_logic lab=VSS}
T {MPN W=1.5 L=0.5, MPP W=1.5 L=0.35  lvt, at most 13 kohm over 0.74 to 1.0 V at slow,
half of the 30 kohm path; equal widths balance the gate overlaps, and L=0.5 balances
the channel charges near 0.95 V} 640 -675 0 0 0.15 0.15 {}
N 720 -470 830 -470 {lab=rin_sw}
N 830 -470 940 -470 {lab=rin_sw}
C {devices/lab_pin.sym} 830 -470 3 0 {name=l30 sig_type=std_logic lab=rin_sw}
N 940 -470 1120 -470 {lab=rin_sw}
C {devices/lab_pin.sym} 1080 -440 0 0 {name=l31 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -440 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -440 0 1 {name=l33 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -440 0 0 {name=l34 sig_type=std_logic lab=VDD}
N 1120 -470 1320 -470 {lab=rin_sw}
N 1120 -410 1320 -410 {lab=RIN}
N 1320 -410 1420 -410 {lab=RIN}
T {MRN W=1.5 L=0.5, MRP W=1.5 L=0.35, always on  the other half of the path.
Its resistance keeps the fast charge split of a switching path on the switch side,
which the dummy copies; without it the swap step doubles. Drawn again in every dummy} 1080 -370 0 0 0.15 0.15 {}
T {DUMMY} 640 -300 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} 600 -260 0 0 {name=l35 sig_type=std_logic lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 600 -260 720 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 720 -260 940 -260 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 720 -260 720 -170 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 940 -260 940 -170 {lab=RAMP4,RAMP3,RAMP2,RAMP1}
N 520 -140 600 -140 {lab=dum_b[4:1]}
C {devices/lab_pin.sym} 600 -140 3 0 {name=l36 sig_type=std_logic lab=dum_b[4:1]}
N 600 -140 680 -140 {lab=dum_b[4:1]}
C {devices/lab_pin.sym} 720 -140 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 980 -140 0 1 {name=l38 sig_type=std_logic lab=dum_n[4:1]}
C {devices/lab_pin.sym} 940 -140 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {MDSN, MDSP  as MPN, MPP} 640 -80 0 0 0.15 0.15 {}
N 720 -110 830 -110 {lab=dummy[4:1]}
N 830 -110 940 -110 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 830 -110 3 0 {name=l40 sig_type=std_logic lab=dummy[4:1]}
N 940 -110 1120 -110 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 1080 -80 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1120 -80 0 1 {name=l42 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1360 -80 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1320 -80 0 0 {name=l44 sig_type=std_logic lab=VDD}
N 1120 -110 1320 -110 {lab=dummy[4:1]}
T {MDRN, MDRP  as MRN, MRP} 1380 -40 0 0 0.15 0.15 {}
N 1120 -50 1220 -50 {lab=dummy_top[4:1]}
N 1220 -50 1320 -50 {lab=dummy_top[4:1]}
C {devices/lab_pin.sym} 1120 -50 0 0 {name=l45 sig_type=std_logic lab=dummy_top[4:1]}
T {OFF COPIES
Each dummy carries an off copy of the path switch on each other ramp,
as RIN does, so its node sees the same junctions and the same leakage.} 1500 -560 0 0 0.2 0.2 {}
N 1320 -110 1520 -110 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 1560 -140 0 1 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1520 -140 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1680 -140 0 0 {name=l48 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1720 -140 0 1 {name=l49 sig_type=std_logic lab=VDD}
N 1520 -170 1620 -170 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1620 -170 1720 -170 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1620 -170 1620 -230 {lab=RAMP3,RAMP2,RAMP1,RAMP4}
C {devices/lab_pin.sym} 1620 -230 1 0 {name=l50 sig_type=std_logic lab=RAMP3,RAMP2,RAMP1,RAMP4}
N 1520 -110 1720 -110 {lab=dummy[4:1]}
N 1720 -110 1920 -110 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 1960 -140 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 -140 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2080 -140 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2120 -140 0 1 {name=l54 sig_type=std_logic lab=VDD}
N 1920 -170 2020 -170 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 2020 -170 2120 -170 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 2020 -170 2020 -230 {lab=RAMP2,RAMP1,RAMP4,RAMP3}
C {devices/lab_pin.sym} 2020 -230 1 0 {name=l55 sig_type=std_logic lab=RAMP2,RAMP1,RAMP4,RAMP3}
N 1920 -110 2120 -110 {lab=dummy[4:1]}
N 2120 -110 2320 -110 {lab=dummy[4:1]}
C {devices/lab_pin.sym} 2360 -140 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2320 -140 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 2480 -140 0 0 {name=l58 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 2520 -140 0 1 {name=l59 sig_type=std_logic lab=VDD}
N 2320 -170 2420 -170 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 2420 -170 2520 -170 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 2420 -170 2420 -230 {lab=RAMP1,RAMP4,RAMP3,RAMP2}
C {devices/lab_pin.sym} 2420 -230 1 0 {name=l60 sig_type=std_logic lab=RAMP1,RAMP4,RAMP3,RAMP2}
N 2320 -110 2520 -110 {lab=dummy[4:1]}
T {MC*N, MC*P  as MPN, MPP, gates held off} 1620 -40 0 0 0.15 0.15 {}
T {C W=10 L=10  the comparator's ramp
coupling capacitor} 1250 20 0 0 0.15 0.15 {}
N 1220 10 1220 70 {lab=dummy_gate[4:1]}
N 1220 70 1220 130 {lab=dummy_gate[4:1]}
N 1220 70 1420 70 {lab=dummy_gate[4:1]}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l61 sig_type=std_logic lab=dummy_gate[4:1]}
C {devices/lab_pin.sym} 1460 70 0 1 {name=l62 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 40 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1460 100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {MDIN W=0.42 L=0.35  pfet inverted to the rail, flat over the span.
L=0.35 matches an uncrossed column's input within 0.6% near
the top of the span at tt and fast, so the ramps do not drift
apart before a swap} 1420 110 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l65 sig_type=std_logic lab=VSS}
T {MRS W=0.42 L=0.15  one device, so no floating node
shares charge with the dummy gate during a swap} 1240 280 0 0 0.15 0.15 {}
C {devices/lab_pin.sym} 880 40 0 0 {name=l66 sig_type=std_logic lab=sel_a[4:1]}
C {devices/lab_pin.sym} 920 40 0 1 {name=l67 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 920 10 0 1 {name=l68 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 880 130 0 0 {name=l69 sig_type=std_logic lab=dum_a[4:1]}
C {devices/lab_pin.sym} 920 130 0 1 {name=l70 sig_type=std_logic lab=VDD}
N 920 70 920 85 {lab=nor_mid[4:1]}
N 920 85 920 100 {lab=nor_mid[4:1]}
C {devices/lab_pin.sym} 920 85 0 0 {name=l71 sig_type=std_logic lab=nor_mid[4:1]}
N 920 160 920 190 {lab=reset[4:1]}
N 920 190 920 220 {lab=reset[4:1]}
C {devices/lab_pin.sym} 880 250 0 0 {name=l72 sig_type=std_logic lab=sel_a[4:1]}
C {devices/lab_pin.sym} 920 250 0 1 {name=l73 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1100 250 0 0 {name=l74 sig_type=std_logic lab=dum_a[4:1]}
C {devices/lab_pin.sym} 1140 250 0 1 {name=l75 sig_type=std_logic lab=VSS}
N 920 280 920 520 {lab=VSS}
N 1140 280 1140 520 {lab=VSS}
N 920 190 1140 190 {lab=reset[4:1]}
N 1140 190 1160 190 {lab=reset[4:1]}
N 1140 190 1140 220 {lab=reset[4:1]}
C {devices/lab_pin.sym} 1140 190 1 0 {name=l76 sig_type=std_logic lab=reset[4:1]}
N 1160 190 1160 160 {lab=reset[4:1]}
N 1160 160 1180 160 {lab=reset[4:1]}
T {NOR of the inverted phases, minimum devices} 700 320 0 0 0.15 0.15 {}
T {DUMMY-GATE RESET
SEL and DUM both high (line preset, ramps held at VSTART).
Decoded from the first driver stage, where SEL rises slowly and
DUM falls at once, so a swap never opens it.} 700 360 0 0 0.2 0.2 {}
T {DUMMY-GATE REFERENCE, ONE PER COLUMN} 1900 20 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1880 100 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 1 {name=l78 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1880 190 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1920 190 0 1 {name=l81 sig_type=std_logic lab=VDD}
N 1920 130 1920 145 {lab=reference_mid}
N 1920 145 1920 160 {lab=reference_mid}
C {devices/lab_pin.sym} 1920 145 0 0 {name=l82 sig_type=std_logic lab=reference_mid}
N 1920 220 1920 240 {lab=VREF}
N 1920 240 1920 260 {lab=VREF}
C {devices/lab_pin.sym} 1920 290 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 1920 320 1920 520 {lab=VSS}
N 1880 290 1850 290 {lab=VREF}
N 1850 290 1850 240 {lab=VREF}
N 1850 240 1920 240 {lab=VREF}
N 1220 190 1220 240 {lab=VREF}
N 1220 240 1450 240 {lab=VREF}
N 1450 240 1850 240 {lab=VREF}
C {devices/lab_pin.sym} 1450 240 1 0 {name=l84 sig_type=std_logic lab=VREF}
T {MV1, MV2 W=1 L=20  weak source, two in series give 0.5 uA;
W=0.42 stops with a model error at ss and -20 C} 2040 100 0 0 0.15 0.15 {}
T {MV3 W=2 L=1  diode, VREF near 0.6 V,
the dummy gate's level at VSTART} 2040 280 0 0 0.15 0.15 {}
