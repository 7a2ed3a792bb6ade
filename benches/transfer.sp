Comparator delay against signal, five single-sample columns

.include $ROOT/spice/bias.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/column.spice

* Floating FD and auto-zeroed gates would leak through the default gmin.
.option gmin=1e-15
.option reltol=1e-5

* Charge per mV of COL step. The run below rescales it at each corner so that the top column
* steps by 240 mV, and the crossing error uses each measured step.
.param q_per_mv=8.4e-18

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddp vddp 0 {vdd}
vboost vboost 0 {vdd + 0.8}    $ pixel reset gate, so FD reaches VRST at slow

* RAMPS
* Ramp 1 runs the reset-phase waveform from clock 50 and the signal ramp from clock 228. Each
* column has its own source resistance and generator-sized MIM, so no column loads another.
vramp1 ramp1_src 0 pwl(0n 1 280n 1 340n 0.994 460n 0.994 462n 1 500n 1 780n 0.972 782n 1 820n 1
+ 1100n 0.972 1102n 1 1140n 1 1420n 0.972 1422n 1 1460n 1 1740n 0.972 1742n 1 1780n 1
+ 2280n 1 4800n 0.748 4802n 1 4840n 1)
vramp_idle ramp_idle 0 1.0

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
* SEL2 to SEL4 join their DUM enables until clock 20 to set the dummy gates.
vsel2 sel2_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
vdum1 dum1_in 0 0
vdum2 dum2_in 0 {vdd}

* COLUMNS AT 0, 60, 120, 180 AND 240 MV
.subckt transfer_column vdda vddd vddp vboost ramp_src ramp_idle pixrst_in tx_in rs_in az1_in az2_in eq_in
+ sel1_in sel2_in dum1_in dum2_in cmp_out ramp1 signal_mv=0
xbias vddp 0 vbl vcl vbn vbp bias_gen
xpixel vddp 0 fd pixrst_in tx_in vboost pixel qsig={signal_mv * q_per_mv} ttx=200n
rramp1 ramp_src ramp1 100
xcramp1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1    $ generator MIM, bus and other columns
rramp2 ramp_idle ramp2 100
xcramp2 ramp2 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcolumn vdda vddd 0 fd rs_in az1_in az2_in sel1_in sel2_in sel2_in sel2_in dum1_in dum2_in dum2_in dum2_in
+ ramp1 ramp2 ramp2 ramp2 vbl vcl vbn vbp cmp_out eq_in column
ccmp cmp_out 0 5f                $ wire estimate to the synchroniser
.ends

xc0 vdda vddd vddp vboost ramp1_src ramp_idle pixrst_in tx_in rs_in az1_in az2_in eq_in sel1_in sel2_in dum1_in dum2_in
+ cmp0 ramp0 transfer_column signal_mv=0
xc60 vdda vddd vddp vboost ramp1_src ramp_idle pixrst_in tx_in rs_in az1_in az2_in eq_in sel1_in sel2_in dum1_in dum2_in
+ cmp60 ramp60 transfer_column signal_mv=60
xc120 vdda vddd vddp vboost ramp1_src ramp_idle pixrst_in tx_in rs_in az1_in az2_in eq_in sel1_in sel2_in dum1_in dum2_in
+ cmp120 ramp120 transfer_column signal_mv=120
xc180 vdda vddd vddp vboost ramp1_src ramp_idle pixrst_in tx_in rs_in az1_in az2_in eq_in sel1_in sel2_in dum1_in dum2_in
+ cmp180 ramp180 transfer_column signal_mv=180
xc240 vdda vddd vddp vboost ramp1_src ramp_idle pixrst_in tx_in rs_in az1_in az2_in eq_in sel1_in sel2_in dum1_in dum2_in
+ cmp240 ramp240 transfer_column signal_mv=240

.control
save vdda ramp0 cmp0 cmp60 cmp120 cmp180 cmp240
+ xc0.xcolumn.col xc60.xcolumn.col xc120.xcolumn.col xc180.xcolumn.col xc240.xcolumn.col

* SIGNAL SCALE
* Two short runs up to the signal ramp place the top step at 240 mV, since FD capacitance and
* follower gain move with the corner. They only set the charge, so they run at a coarser step and
* tolerance than the measured run.
let charge = 8.4e-18
option reltol=1e-4
repeat 2
  tran 1n 2200n 0 2n
  meas tran scale_reset avg v(xc240.xcolumn.col) from=300n to=500n
  meas tran scale_signal avg v(xc240.xcolumn.col) from=2150n to=2200n
  let charge = charge * 0.24 / (scale_reset - scale_signal)
  alterparam q_per_mv = $&charge
  reset
end

option reltol=1e-5
tran 0.1n 4840n 0 0.2n

let supply = v(vdda)[0]
let half = supply / 2

* RAMP SLOPE
* Taken on the signal fall away from its ends, in mV per clock.
meas tran ramp_early find v(ramp0) at=2500n
meas tran ramp_late find v(ramp0) at=4600n
let slope_mv = (ramp_early - ramp_late) * 1000 / 210

* CROSSINGS
* Each crossing is timed from its ramp's release (clock 50 and clock 228).
meas tran reset_0 when v(cmp0)=half rise=1 from=500n to=780n
meas tran signal_0 when v(cmp0)=half rise=1 from=2280n to=4800n
meas tran reset_60 when v(cmp60)=half rise=1 from=500n to=780n
meas tran signal_60 when v(cmp60)=half rise=1 from=2280n to=4800n
meas tran reset_120 when v(cmp120)=half rise=1 from=500n to=780n
meas tran signal_120 when v(cmp120)=half rise=1 from=2280n to=4800n
meas tran reset_180 when v(cmp180)=half rise=1 from=500n to=780n
meas tran signal_180 when v(cmp180)=half rise=1 from=2280n to=4800n
meas tran reset_240 when v(cmp240)=half rise=1 from=500n to=780n
meas tran signal_240 when v(cmp240)=half rise=1 from=2280n to=4800n

* COL STEPS
* COL is averaged over the 10 clocks before each crossing, so follower settling and any
* kick on the column line stay out of the comparator's figure.
let start = reset_0 - 100n
meas tran col_reset_0 avg v(xc0.xcolumn.col) from=$&start to=$&reset_0
let start = signal_0 - 100n
meas tran col_signal_0 avg v(xc0.xcolumn.col) from=$&start to=$&signal_0
let start = reset_60 - 100n
meas tran col_reset_60 avg v(xc60.xcolumn.col) from=$&start to=$&reset_60
let start = signal_60 - 100n
meas tran col_signal_60 avg v(xc60.xcolumn.col) from=$&start to=$&signal_60
let start = reset_120 - 100n
meas tran col_reset_120 avg v(xc120.xcolumn.col) from=$&start to=$&reset_120
let start = signal_120 - 100n
meas tran col_signal_120 avg v(xc120.xcolumn.col) from=$&start to=$&signal_120
let start = reset_180 - 100n
meas tran col_reset_180 avg v(xc180.xcolumn.col) from=$&start to=$&reset_180
let start = signal_180 - 100n
meas tran col_signal_180 avg v(xc180.xcolumn.col) from=$&start to=$&signal_180
let start = reset_240 - 100n
meas tran col_reset_240 avg v(xc240.xcolumn.col) from=$&start to=$&reset_240
let start = signal_240 - 100n
meas tran col_signal_240 avg v(xc240.xcolumn.col) from=$&start to=$&signal_240

* CROSSING ERRORS
* Delay difference between the signal and reset crossings less the step over the slope, in clocks
let step_0 = (col_reset_0 - col_signal_0) * 1000
let error_0 = ((signal_0 - 2280n) - (reset_0 - 500n)) / 10n - step_0 / slope_mv
let step_60 = (col_reset_60 - col_signal_60) * 1000
let error_60 = ((signal_60 - 2280n) - (reset_60 - 500n)) / 10n - step_60 / slope_mv
let step_120 = (col_reset_120 - col_signal_120) * 1000
let error_120 = ((signal_120 - 2280n) - (reset_120 - 500n)) / 10n - step_120 / slope_mv
let step_180 = (col_reset_180 - col_signal_180) * 1000
let error_180 = ((signal_180 - 2280n) - (reset_180 - 500n)) / 10n - step_180 / slope_mv
let step_240 = (col_reset_240 - col_signal_240) * 1000
let error_240 = ((signal_240 - 2280n) - (reset_240 - 500n)) / 10n - step_240 / slope_mv

* RESULTS
let change = vector(4)
let change[0] = abs(error_60 - error_0)
let change[1] = abs(error_120 - error_0)
let change[2] = abs(error_180 - error_0)
let change[3] = abs(error_240 - error_0)
let delay_change_clocks = vecmax(change)
echo "slope_mv_per_clock = $&slope_mv"
echo "step_0_mv = $&step_0"
echo "step_60_mv = $&step_60"
echo "step_120_mv = $&step_120"
echo "step_180_mv = $&step_180"
echo "step_240_mv = $&step_240"
echo "error_0_clocks = $&error_0"
echo "error_60_clocks = $&error_60"
echo "error_120_clocks = $&error_120"
echo "error_180_clocks = $&error_180"
echo "error_240_clocks = $&error_240"
echo "delay_change_clocks = $&delay_change_clocks"
.endc
.end
