Column offset and power, one-sample dark conversion

.include $ROOT/spice/bias.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/column.spice

* A tight reltol and the 0.2 ns step limit in the run keep each interpolated CMP crossing
* within 0.005 mV of a run at half the step.
.option reltol=1e-5

* Floating FD and auto-zeroed gates would leak through the default gmin.
.option gmin=1e-15

* SUPPLIES AND BIASES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddp vddp 0 {vdd}
vboost vboost 0 {vdd + 0.8}    $ pixel reset gate, so FD reaches VRST at slow
xbias vddp 0 vbl vcl vbn vbp bias_gen

* BIAS SHARE
* The row's own bias bank on its own supply. Its current over 320 columns is the column's share.
vddb vddb 0 {vdd}
xbias_row vddb 0 row_vbl row_vcl row_vbn row_vbp bias_bank

* PIXEL
xpixel vddp 0 fd pixrst_in tx_in vboost pixel qsig=0 ttx=200n

* RAMPS
* Ramp 1 runs the reset-phase waveform from clock 50 and the signal ramp from clock 228.
vramp1 ramp1_src 0 pwl(0n 1 280n 1 340n 0.994 460n 0.994 462n 1 500n 1 780n 0.972 782n 1 820n 1
+ 1100n 0.972 1102n 1 1140n 1 1420n 0.972 1422n 1 1460n 1 1740n 0.972 1742n 1 1780n 1
+ 2280n 1 4800n 0.748 4802n 1 4840n 1)
vramp2 ramp2_src 0 1.0
vramp3 ramp3_src 0 1.0
vramp4 ramp4_src 0 1.0
rramp1 ramp1_src ramp1 100
rramp2 ramp2_src ramp2 100
rramp3 ramp3_src ramp3 100
rramp4 ramp4_src ramp4 100
xcramp1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1    $ generator MIM, bus and other columns
xcramp2 ramp2 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcramp3 ramp3 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcramp4 ramp4 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1

* CONTROLS
vpixrst pixrst_in 0 pwl(0 {vdd} 159.95n {vdd} 160.05n 0)
vtx tx_in 0 pwl(0 0 1799.95n 0 1800.05n {vdd} 1999.95n {vdd} 2000.05n 0)
vrs rs_in 0 {vdd}
vaz1 az1_in 0 pwl(0 {vdd} 259.95n {vdd} 260.05n 0)
vaz2 az2_in 0 pwl(0 {vdd} 399.95n {vdd} 400.05n 0)
* EQ is high for two clocks from four clocks before each release of ramp 1.
veq eq_in 0 pwl(0 0
+ 459.95n 0 460.05n {vdd} 479.95n {vdd} 480.05n 0
+ 779.95n 0 780.05n {vdd} 799.95n {vdd} 800.05n 0
+ 1099.95n 0 1100.05n {vdd} 1119.95n {vdd} 1120.05n 0
+ 1419.95n 0 1420.05n {vdd} 1439.95n {vdd} 1440.05n 0
+ 2239.95n 0 2240.05n {vdd} 2259.95n {vdd} 2260.05n 0)
vsel1 sel1_in 0 {vdd}
* SEL2 to SEL4 join their DUM enables until clock 20, while every ramp rests at VSTART, to set the
* dummy gates.
vsel2 sel2_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
vsel3 sel3_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
vsel4 sel4_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
vdum1 dum1_in 0 0
vdum2 dum2_in 0 {vdd}
vdum3 dum3_in 0 {vdd}
vdum4 dum4_in 0 {vdd}

* COLUMN
xcolumn vdda vddd 0 fd rs_in az1_in az2_in sel1_in sel2_in sel3_in sel4_in dum1_in dum2_in dum3_in dum4_in
+ ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp_out eq_in column
ccmp cmp_out 0 5f                $ wire estimate to the synchroniser

.control
save cmp_out vdda vdda#branch vddb#branch

tran 0.1n 4840n 0 0.2n

* CROSSINGS
* Each crossing is timed from its ramp's release (clock 50 and clock 228).
let supply = v(vdda)[0]
let half = supply / 2
meas tran t_reset when v(cmp_out)=$&half rise=1 from=500n to=780n
meas tran t_signal when v(cmp_out)=$&half rise=1 from=2280n to=4800n
let c0_clk = (t_reset - 500n) / 10n
let offset_mv = ((t_signal - 2280n) - (t_reset - 500n)) * 0.1e6 * 1000

* POWER
meas tran idd_avg avg i(vdda) from=0 to=4840n
meas tran ibias_avg avg i(vddb) from=0 to=4840n
let bias_share_uw = -ibias_avg * supply / 320 * 1e6
let power_uw = -idd_avg * supply * 1e6 + bias_share_uw

echo "offset_mv = $&offset_mv"
echo "bias_share_uw = $&bias_share_uw"
echo "power_uw = $&power_uw"
echo "c0_clk = $&c0_clk"
.endc
.end
