Image on the bias lines, one dark column beside 310 overexposed columns over two lines

.include $ROOT/spice/bias.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/column.spice
.include $ROOT/build/lumped/column_x310.spice

* Floating FD and auto-zeroed gates would leak through the default gmin.
.option gmin=1e-15
.option reltol=1e-5

* LINE TIMING
* Sequencer clocks of a 484-clock line, each edge 100 ps long and centred on its clock.
.param clk=10n
.param line='484*clk'
.param e=50p
.param spill='0.35 + 0.85'       $ overexposed FD level below VDD
.param spill_on=1

* SUPPLIES AND BIASES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddp vddp 0 {vdd}
vboost vboost 0 {vdd + 0.8}      $ pixel reset gate, so FD reaches VRST at slow
xbias vdda 0 vbl vcl vbn vbp bias_bank

* PIXELS
* The lumped pixels spill through a kit switch from the first line's transfer to the next pixel
* reset, as an overexposed photodiode would. The switch stays closed so that its charge injection
* does not set the depth, and its level sits 0.85 V under VRST, 0.8 V under FD's reset level
* after the reset switch's own injection. Both lines are dark for the test pixel.
xpixel vddp 0 fd pixrst_in tx_in vboost pixel qsig=0 ttx=100n
xpixel_bank vddp 0 fd_bank pixrst_in tx_in vboost pixel_x310 qsig=0 ttx=100n
vspill vddp spill_level {spill}
rspill spill_level spill_pin {100/310}
vspill_gate spill_drive 0 pwl(0 0 {180*clk-e} 0 {180*clk+e} {spill_on*(vdd + 0.8)} {line-e} {spill_on*(vdd + 0.8)}
+ {line+e} 0)
rspill_gate spill_drive spill_gate {2k/310}
xspill spill_pin spill_gate fd_bank 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218
+ pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 mult=310 m=310

* RAMPS
* Every ramp runs the six-clock pedestal between the two AZ openings, returns to VSTART at clock
* 46 and holds, so no comparator trips and COL moves only with the image and the biases.
vramp ramp_src 0 pwl(0 1 {28*clk} 1 {34*clk} 0.994 {46*clk-e} 0.994 {46*clk+e} 1
+ {line+28*clk} 1 {line+34*clk} 0.994 {line+46*clk-e} 0.994 {line+46*clk+e} 1)
rramp1 ramp_src ramp1 100
rramp2 ramp_src ramp2 100
rramp3 ramp_src ramp3 100
rramp4 ramp_src ramp4 100
xcramp1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1    $ generator MIM and bus
xcramp2 ramp2 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcramp3 ramp3 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcramp4 ramp4 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1

* CONTROLS
* PIXRST over clocks 0 to 15, AZ1 to 26 and AZ2 to 40, TX over 180 to 189, preset over 2 to 16, in both lines.
vpixrst pixrst_in 0 pwl(0 {vdd} {16*clk-e} {vdd} {16*clk+e} 0
+ {line-e} 0 {line+e} {vdd} {line+16*clk-e} {vdd} {line+16*clk+e} 0)
vaz1 az1_in 0 pwl(0 {vdd} {26*clk-e} {vdd} {26*clk+e} 0
+ {line-e} 0 {line+e} {vdd} {line+26*clk-e} {vdd} {line+26*clk+e} 0)
vaz2 az2_in 0 pwl(0 {vdd} {40*clk-e} {vdd} {40*clk+e} 0
+ {line-e} 0 {line+e} {vdd} {line+40*clk-e} {vdd} {line+40*clk+e} 0)
vtx tx_in 0 pwl(0 0 {180*clk-e} 0 {180*clk+e} {vdd} {190*clk-e} {vdd} {190*clk+e} 0
+ {line+180*clk-e} 0 {line+180*clk+e} {vdd} {line+190*clk-e} {vdd} {line+190*clk+e} 0)
vpreset sel_preset 0 pwl(0 0 {2*clk-e} 0 {2*clk+e} {vdd} {17*clk-e} {vdd} {17*clk+e} 0
+ {line+2*clk-e} 0 {line+2*clk+e} {vdd} {line+17*clk-e} {vdd} {line+17*clk+e} 0)
vrs rs_in 0 {vdd}
veq eq_in 0 0
vsel4 sel4_in 0 {vdd}
vdum_on dum_on 0 {vdd}
vdum4 dum4_in 0 0

* COLUMNS
xtest vdda vddd 0 fd rs_in az1_in az2_in sel_preset sel_preset sel_preset sel4_in dum_on dum_on dum_on dum4_in
+ ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp_test eq_in column
ccmp cmp_test 0 5f               $ wire estimate to the synchroniser
xbank vdda vddd 0 fd_bank rs_in az1_in az2_in sel_preset sel_preset sel_preset sel4_in dum_on dum_on dum_on dum4_in
+ ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp_bank eq_in column_x310
xcmp_bank cmp_bank 0 sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1    $ 310 synchroniser wires

.control
save xtest.col xbank.col xbank.xfollower.x fd_bank vbl vcl vbn vbp
tran 0.5n 9680n 0 2n

* READS
* Reset read just before clock 50 and signal read just before clock 228 of each line.
meas tran col_reset_1 find v(xtest.col) at=499.5n
meas tran col_signal_1 find v(xtest.col) at=2279.5n
meas tran col_reset_2 find v(xtest.col) at=5339.5n
meas tran col_signal_2 find v(xtest.col) at=7119.5n
meas tran vbl_reset_1 find v(vbl) at=499.5n
meas tran vbl_signal_1 find v(vbl) at=2279.5n
meas tran vbl_reset_2 find v(vbl) at=5339.5n
meas tran vbl_signal_2 find v(vbl) at=7119.5n
meas tran vcl_reset_1 find v(vcl) at=499.5n
meas tran vcl_signal_1 find v(vcl) at=2279.5n
meas tran vcl_reset_2 find v(vcl) at=5339.5n
meas tran vcl_signal_2 find v(vcl) at=7119.5n
meas tran vbn_reset_1 find v(vbn) at=499.5n
meas tran vbn_signal_1 find v(vbn) at=2279.5n
meas tran vbn_reset_2 find v(vbn) at=5339.5n
meas tran vbn_signal_2 find v(vbn) at=7119.5n
meas tran bank_col find v(xbank.col) at=2279.5n
meas tran bank_sink_drain find v(xbank.xfollower.x) at=2279.5n
meas tran bank_fd_reset find v(fd_bank) at=499.5n
meas tran bank_fd_signal find v(fd_bank) at=2279.5n

* RESULTS
let shift_1 = abs(col_signal_1 - col_reset_1) * 1000
let shift_2 = abs(col_signal_2 - col_reset_2) * 1000
let overexposed_col_shift_mv = shift_1
if shift_2 > shift_1
  let overexposed_col_shift_mv = shift_2
end
let vbl_1 = abs(vbl_signal_1 - vbl_reset_1) * 1000
let vbl_2 = abs(vbl_signal_2 - vbl_reset_2) * 1000
let vbl_shift_mv = vbl_1
if vbl_2 > vbl_1
  let vbl_shift_mv = vbl_2
end
let vcl_1 = abs(vcl_signal_1 - vcl_reset_1) * 1000
let vcl_2 = abs(vcl_signal_2 - vcl_reset_2) * 1000
let vcl_shift_mv = vcl_1
if vcl_2 > vcl_1
  let vcl_shift_mv = vcl_2
end
let vbn_1 = abs(vbn_signal_1 - vbn_reset_1) * 1000
let vbn_2 = abs(vbn_signal_2 - vbn_reset_2) * 1000
let vbn_shift_mv = vbn_1
if vbn_2 > vbn_1
  let vbn_shift_mv = vbn_2
end
let bank_fd_pull_v = bank_fd_reset - bank_fd_signal
echo "col_shift_line1_mv = $&shift_1"
echo "col_shift_line2_mv = $&shift_2"
echo "vbl_shift_line1_mv = $&vbl_1"
echo "vbl_shift_line2_mv = $&vbl_2"
echo "vbn_shift_line1_mv = $&vbn_1"
echo "vbn_shift_line2_mv = $&vbn_2"
echo "bank_col_v = $&bank_col"
echo "bank_sink_drain_v = $&bank_sink_drain"
echo "bank_fd_pull_v = $&bank_fd_pull_v"
echo "vbl_shift_mv = $&vbl_shift_mv"
echo "vcl_shift_mv = $&vcl_shift_mv"
echo "vbn_shift_mv = $&vbn_shift_mv"
echo "overexposed_col_shift_mv = $&overexposed_col_shift_mv"
let signed_1 = (col_signal_1 - col_reset_1) * 1000
let signed_2 = (col_signal_2 - col_reset_2) * 1000
set bright_1 = "$&signed_1"
set bright_2 = "$&signed_2"

* DARK NEIGHBOURS
* The same two lines with the spill switch open give the column's own movement (FD leakage,
* pixel reset), so the image's share is printed apart.
alterparam spill_on=0
reset
tran 0.5n 9680n 0 2n
meas tran dark_reset_1 find v(xtest.col) at=499.5n
meas tran dark_signal_1 find v(xtest.col) at=2279.5n
meas tran dark_reset_2 find v(xtest.col) at=5339.5n
meas tran dark_signal_2 find v(xtest.col) at=7119.5n
let own_1 = (dark_signal_1 - dark_reset_1) * 1000
let own_2 = (dark_signal_2 - dark_reset_2) * 1000
let image_1 = abs($bright_1 - own_1)
let image_2 = abs($bright_2 - own_2)
let own_col_shift_mv = abs(own_1)
if abs(own_2) > own_col_shift_mv
  let own_col_shift_mv = abs(own_2)
end
let image_col_shift_mv = image_1
if image_2 > image_1
  let image_col_shift_mv = image_2
end
echo "own_col_shift_mv = $&own_col_shift_mv"
echo "image_col_shift_mv = $&image_col_shift_mv"
.endc
.end
