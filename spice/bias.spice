* shared column biases from bench currents
.subckt bias_gen vdd vss vbn vbp ibias=1u

* VBN
ivbn vdd vbn {ibias}
rvbn vdd vbn 100meg         $ output resistance of the bench source
xvbn vbn vbn vss vss sky130_fd_pr__nfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145

* VBP
ivbp vbp vss {ibias}
rvbp vbp vss 100meg         $ output resistance of the bench sink
xvbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends
