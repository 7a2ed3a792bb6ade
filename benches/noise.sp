Input-referred noise of follower and comparator at the trip point

.include $ROOT/spice/bias.spice

* The same gmin as the transient decks, so the operating point matches theirs.
.option gmin=1e-15

* SUPPLIES AND BIASES
vdd vdd 0 {vdd}
xbias vdd 0 vbl vcl vbn vbp bias_gen
xvbn_load 0 vbn 0 0 sky130_fd_pr__nfet_01v8 L=8 W=7 mult=319 m=319       $ tail gates of the other 319 columns
xvbl_load 0 vbl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 mult=319 m=319       $ their sink gates
xvcl_load 0 vcl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=8 mult=319 m=319       $ their cascode gates

* FD AT THE RESET LEVEL
* The source holds FD and is the noise input, so the pixel's own reset noise is left out.
vfd fd 0 dc {vdd - 0.35} ac 1
xcfd fd 0 sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1
vrs rs_in 0 {vdd}
xbuf_rs rs_in 0 0 vdd vdd rs sky130_fd_sc_hd__buf_2
xfollower vdd 0 fd rs vbl col vcl pixel_follower
ccol col 0 1.5p                  $ wire estimate, column line

* RAMP AT THE TRIP POINT
vramp ramp_src 0 1.0
rramp ramp_src rin 100
xcramp rin 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1

* COMPARATOR AFTER AUTO-ZERO
* Junction leakage would pull the floating gates off their stored level, so a 1 TH inductor
* from each gate to its drain stands in for the stored charge. It is a short at DC, is
* noiseless, and leaves the loops open above 10 Hz.
lhold_col xdut.gc xdut.x2 1t
lhold_ramp xdut.gr xdut.x1 1t
lhold_out xdut.g2 xdut.out2 1t
lhold_diode xdut.g1 xdut.y1 1t
vaz az_in 0 0
xbuf_az az_in 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
veq eq_in 0 0
xbuf_eq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2
xdut vdd 0 col rin az az vbp vbn cmp eq comparator
xload cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_2

.control
* SPECTRUM AND GAIN
* The second stage output is observed, so both stages count.
noise v(xdut.out2) vfd dec 40 100 1g
ac dec 40 100 1g
let output_noise = noise1.onoise_spectrum
let fd_gain = mag(v(xdut.out2))
let col_gain = mag(v(xdut.out2) / v(col))
wrdata noise_spectrum.txt output_noise fd_gain col_gain
.endc
.end
