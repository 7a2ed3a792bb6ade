Auto-zero loop gain of the comparator

.include $ROOT/spice/bias.spice

* The auto-zeroed gates float and would leak through the default gmin.
.option gmin=1e-15

* SUPPLIES AND BIASES
vdd vdd 0 {vdd}
xbias vdd 0 vbl vcl vbn vbp bias_gen
xvbn_load 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=7 mult=319 m=319       $ tail gates of the other 319 columns
xvbl_load 0 vbl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 mult=319 m=319       $ their sink gates
xvcl_load 0 vcl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 mult=319 m=319       $ their cascode gates

* COLUMN INPUT
vfd fd 0 {vdd - 0.35}
vrs rs_in 0 {vdd}
xbuf_rs rs_in 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
xfollower vdd 0 fd rs vbl col vcl pixel_follower
ccol col 0 1.5p                  $ wire estimate, column line

* RAMP AT VSTART
vramp ramp_src 0 1.0
rramp ramp_src rin 100
xcramp rin 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1

* COMPARATOR IN AUTO-ZERO
* The second stage's loop also runs alone, after AZ1 has opened. A 1 TH inductor from each preamp
* gate to its drain then holds the stored level at DC and leaves the gate open above 10 Hz.
vaz1 az1_in 0 {vdd}
xbuf_az1 az1_in 0 0 vdd vdd az1 sky130_fd_sc_hd__buf_2
vaz2 az2_in 0 {vdd}
xbuf_az2 az2_in 0 0 vdd vdd az2 sky130_fd_sc_hd__buf_2
veq eq_in 0 0
xbuf_eq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
xdut vdd 0 col rin az1 az2 vbp vbn cmp eq comparator
lhold_col xdut.gc xdut.x2 1t
lhold_ramp xdut.gr xdut.x1 1t
xload cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_2

* INJECTION
* Each loop runs through a gate node and a drain node that the closed switch joins. Two AC
* runs inject a unit current into each node in turn and give the 2x2 impedance matrix. Its
* inverse splits into a reciprocal part and the gate-to-drain transconductance that makes it
* unsymmetric; the return ratio of that transconductance is the loop gain,
* T = (y21 - y12) * z0_21, with z0 the impedance matrix of the reciprocal part.
igc 0 xdut.gc dc 0 ac 0
ix2 0 xdut.x2 dc 0 ac 0
ig2 0 xdut.g2 dc 0 ac 0
iout2 0 xdut.out2 dc 0 ac 0

.control
save xdut.gc xdut.x2 xdut.g2 xdut.out2

* PREAMP LOOP
alter @igc[acmag] = 1
ac dec 50 10k 10g
alter @igc[acmag] = 0
alter @ix2[acmag] = 1
ac dec 50 10k 10g
alter @ix2[acmag] = 0
let z11 = ac1.v(xdut.gc)
let z21 = ac1.v(xdut.x2)
let z12 = v(xdut.gc)
let z22 = v(xdut.x2)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let loop_gain = (y21 - y12) * (-y12 / (y11 * y22 - y12 * y12))
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac preamp_loop_gain find loop_mag at=10k

* The resistor-loaded preamp's loop can stay under unity gain at every frequency. It then has
* no crossover and is stable at any phase, so its margin is written as 180 degrees.
let preamp_peak = vecmax(loop_mag)
if preamp_peak < 1
  set preamp_margin = "180"
else
  meas ac preamp_unity_hz when loop_mag=1 fall=1
  meas ac preamp_phase_deg find loop_phase at=preamp_unity_hz
  let margin = 180 + preamp_phase_deg
  set preamp_margin = "$&margin"
end
echo "preamp_loop_peak = $&preamp_peak"

* SECOND STAGE LOOP
alter @ig2[acmag] = 1
ac dec 50 10k 10g
alter @ig2[acmag] = 0
alter @iout2[acmag] = 1
ac dec 50 10k 10g
let z11 = ac3.v(xdut.g2)
let z21 = ac3.v(xdut.out2)
let z12 = v(xdut.g2)
let z22 = v(xdut.out2)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let loop_gain = (y21 - y12) * (-y12 / (y11 * y22 - y12 * y12))
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac second_loop_gain find loop_mag at=10k
meas ac second_unity_hz when loop_mag=1 fall=1
meas ac second_phase_deg find loop_phase at=second_unity_hz
let margin = 180 + second_phase_deg
set second_margin = "$&margin"

* SECOND STAGE LOOP, PREAMP OPEN
alter vaz1 dc = 0
alter @iout2[acmag] = 0
alter @ig2[acmag] = 1
ac dec 50 10k 10g
alter @ig2[acmag] = 0
alter @iout2[acmag] = 1
ac dec 50 10k 10g
let z11 = ac5.v(xdut.g2)
let z21 = ac5.v(xdut.out2)
let z12 = v(xdut.g2)
let z22 = v(xdut.out2)
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let loop_gain = (y21 - y12) * (-y12 / (y11 * y22 - y12 * y12))
let loop_mag = mag(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac alone_unity_hz when loop_mag=1 fall=1
meas ac alone_phase_deg find loop_phase at=alone_unity_hz
let alone_margin = 180 + alone_phase_deg

* RESULTS
let worst = $preamp_margin
if $second_margin < worst
  let worst = $second_margin
end
if alone_margin < worst
  let worst = alone_margin
end
echo "preamp_phase_margin_deg = $preamp_margin"
echo "second_phase_margin_deg = $second_margin"
echo "second_alone_phase_margin_deg = $&alone_margin"
echo "phase_margin_deg = $&worst"
.endc
.end
