Shared-bias kick, one test column beside 310 lumped columns

.include $ROOT/spice/bias.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/column.spice
.include $ROOT/build/lumped/column_x310.spice

* Floating FD and auto-zeroed gates would leak through the default gmin.
.option gmin=1e-15
.option reltol=1e-5

* The test pixel gives up about 2 mV of COL as AZ2 opens, so its reset crossings come two clocks
* after those of the lumped columns, and about 7 mV more at the transfer.
.param q_offset=25a

* SUPPLIES AND BIASES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vddp vddp 0 {vdd}
vboost vboost 0 {vdd + 0.8}    $ pixel reset gate, so FD reaches VRST at slow
xbias vdda 0 vbl vcl vbn vbp bias_bank

* PIXELS
xpixel vddp 0 fd pixrst_in tx_in vboost pixel qsig={q_offset} ttx=60n
xpixel_bank vddp 0 fd_bank pixrst_in tx_bank vboost pixel_x310 qsig=1.7f ttx=200n

* RAMPS
* Ramp 4 runs the pedestal, four reset samples from clock 50 and two signal samples from clock
* 228, each 28 clocks falling and 4 in reset. The others rest at VSTART.
vramp4 ramp4_src 0 pwl(0n 1 280n 1 340n 0.994 460n 0.994 462n 1
+ 500n 1 780n 0.972 782n 1 820n 1 1100n 0.972 1102n 1 1140n 1 1420n 0.972 1422n 1
+ 1460n 1 1740n 0.972 1742n 1
+ 2280n 1 2560n 0.972 2562n 1 2600n 1 2880n 0.972 2882n 1)
vramp_idle ramp_idle 0 pwl(0n 1 280n 1 340n 0.994 460n 0.994 462n 1)
rramp1 ramp_idle ramp1 100
rramp2 ramp_idle ramp2 100
rramp3 ramp_idle ramp3 100
rramp4 ramp4_src ramp4 100
xcramp1 ramp1 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1    $ generator MIM and bus
xcramp2 ramp2 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcramp3 ramp3 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1
xcramp4 ramp4 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1

* CONTROLS
vpixrst pixrst_in 0 pwl(0 {vdd} 159.95n {vdd} 160.05n 0)
vtx tx_in 0 pwl(0 0 399.95n 0 400.05n {vdd} 459.95n {vdd} 460.05n 0
+ 1799.95n 0 1800.05n {vdd} 1999.95n {vdd} 2000.05n 0)
vtx_bank tx_bank 0 pwl(0 0 1799.95n 0 1800.05n {vdd} 1999.95n {vdd} 2000.05n 0)
vrs rs_in 0 {vdd}
vaz1 az1_in 0 pwl(0 {vdd} 259.95n {vdd} 260.05n 0)
vaz2 az2_in 0 pwl(0 {vdd} 399.95n {vdd} 400.05n 0)
* EQ for two clocks, from four clocks before each release
veq eq_in 0 pwl(0 0
+ 459.95n 0 460.05n {vdd} 479.95n {vdd} 480.05n 0
+ 779.95n 0 780.05n {vdd} 799.95n {vdd} 800.05n 0
+ 1099.95n 0 1100.05n {vdd} 1119.95n {vdd} 1120.05n 0
+ 1419.95n 0 1420.05n {vdd} 1439.95n {vdd} 1440.05n 0
+ 2239.95n 0 2240.05n {vdd} 2259.95n {vdd} 2260.05n 0
+ 2559.95n 0 2560.05n {vdd} 2579.95n {vdd} 2580.05n 0)
vsel4 sel4_in 0 {vdd}
* SEL1 to SEL3 join their DUM enables until clock 20 to set the dummy gates.
vsel_preset sel_preset 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0)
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
save vdda vbn vbp cmp_test cmp_bank xtest.xcomparator.gr xtest.xcomparator.gc
tran 0.1n 2900n 0 0.2n

let supply = v(vdda)[0]
let half = supply / 2
let trip = (v(xtest.xcomparator.gr) - v(xtest.xcomparator.gc)) * 1000

* CROSSINGS
* Four reset samples from clock 50 and two signal samples from clock 228, each measured from
* its release to the next ramp reset.
meas tran test_r1 when v(cmp_test)=half rise=1 from=500n to=780n
meas tran test_r2 when v(cmp_test)=half rise=1 from=820n to=1100n
meas tran test_r3 when v(cmp_test)=half rise=1 from=1140n to=1420n
meas tran test_r4 when v(cmp_test)=half rise=1 from=1460n to=1740n
meas tran test_s1 when v(cmp_test)=half rise=1 from=2280n to=2560n
meas tran test_s2 when v(cmp_test)=half rise=1 from=2600n to=2880n
meas tran bank_r1 when v(cmp_bank)=half rise=1 from=500n to=780n
meas tran bank_r2 when v(cmp_bank)=half rise=1 from=820n to=1100n
meas tran bank_r3 when v(cmp_bank)=half rise=1 from=1140n to=1420n
meas tran bank_r4 when v(cmp_bank)=half rise=1 from=1460n to=1740n

* TRIP LEVELS
* The trip level is gr - gc in mV as CMP crosses half the supply.
meas tran trip_r1 find trip at=test_r1
meas tran trip_r2 find trip at=test_r2
meas tran trip_r3 find trip at=test_r3
meas tran trip_r4 find trip at=test_r4
meas tran trip_s1 find trip at=test_s1
meas tran trip_s2 find trip at=test_s2

* BIAS MOVEMENT
* The kick is taken from two clocks before the lumped columns cross to the test column's own
* crossing, against the level at the start of that window. The whole reset phase also moves
* with the ramp's common mode (ramp falls and resets), which is printed apart.
let start = bank_r1 - 20n
meas tran vbn_ref_1 find v(vbn) at=$&start
meas tran vbn_high_1 max v(vbn) from=$&start to=$&test_r1
meas tran vbn_low_1 min v(vbn) from=$&start to=$&test_r1
meas tran vbp_ref_1 find v(vbp) at=$&start
meas tran vbp_high_1 max v(vbp) from=$&start to=$&test_r1
meas tran vbp_low_1 min v(vbp) from=$&start to=$&test_r1
let start = bank_r2 - 20n
meas tran vbn_ref_2 find v(vbn) at=$&start
meas tran vbn_high_2 max v(vbn) from=$&start to=$&test_r2
meas tran vbn_low_2 min v(vbn) from=$&start to=$&test_r2
meas tran vbp_ref_2 find v(vbp) at=$&start
meas tran vbp_high_2 max v(vbp) from=$&start to=$&test_r2
meas tran vbp_low_2 min v(vbp) from=$&start to=$&test_r2
let start = bank_r3 - 20n
meas tran vbn_ref_3 find v(vbn) at=$&start
meas tran vbn_high_3 max v(vbn) from=$&start to=$&test_r3
meas tran vbn_low_3 min v(vbn) from=$&start to=$&test_r3
meas tran vbp_ref_3 find v(vbp) at=$&start
meas tran vbp_high_3 max v(vbp) from=$&start to=$&test_r3
meas tran vbp_low_3 min v(vbp) from=$&start to=$&test_r3
let start = bank_r4 - 20n
meas tran vbn_ref_4 find v(vbn) at=$&start
meas tran vbn_high_4 max v(vbn) from=$&start to=$&test_r4
meas tran vbn_low_4 min v(vbn) from=$&start to=$&test_r4
meas tran vbp_ref_4 find v(vbp) at=$&start
meas tran vbp_high_4 max v(vbp) from=$&start to=$&test_r4
meas tran vbp_low_4 min v(vbp) from=$&start to=$&test_r4
let vbn_moves = vector(8)
let vbp_moves = vector(8)
let vbn_moves[0] = abs(vbn_high_1 - vbn_ref_1)
let vbn_moves[1] = abs(vbn_low_1 - vbn_ref_1)
let vbp_moves[0] = abs(vbp_high_1 - vbp_ref_1)
let vbp_moves[1] = abs(vbp_low_1 - vbp_ref_1)
let vbn_moves[2] = abs(vbn_high_2 - vbn_ref_2)
let vbn_moves[3] = abs(vbn_low_2 - vbn_ref_2)
let vbp_moves[2] = abs(vbp_high_2 - vbp_ref_2)
let vbp_moves[3] = abs(vbp_low_2 - vbp_ref_2)
let vbn_moves[4] = abs(vbn_high_3 - vbn_ref_3)
let vbn_moves[5] = abs(vbn_low_3 - vbn_ref_3)
let vbp_moves[4] = abs(vbp_high_3 - vbp_ref_3)
let vbp_moves[5] = abs(vbp_low_3 - vbp_ref_3)
let vbn_moves[6] = abs(vbn_high_4 - vbn_ref_4)
let vbn_moves[7] = abs(vbn_low_4 - vbn_ref_4)
let vbp_moves[6] = abs(vbp_high_4 - vbp_ref_4)
let vbp_moves[7] = abs(vbp_low_4 - vbp_ref_4)
meas tran vbn_pp pp v(vbn) from=500n to=1780n
meas tran vbp_pp pp v(vbp) from=500n to=1780n

* RESULTS
let resets = vector(4)
let resets[0] = trip_r1
let resets[1] = trip_r2
let resets[2] = trip_r3
let resets[3] = trip_r4
let signals = vector(2)
let signals[0] = trip_s1
let signals[1] = trip_s2
let leads = vector(4)
let leads[0] = test_r1 - bank_r1
let leads[1] = test_r2 - bank_r2
let leads[2] = test_r3 - bank_r3
let leads[3] = test_r4 - bank_r4
let bank_lead_clocks = vecmin(leads) / 10n
let reset_trip_spread_mv = vecmax(resets) - vecmin(resets)
let trip_difference_mv = vecmax(signals) - vecmin(resets)
if vecmax(resets) - vecmin(signals) > trip_difference_mv
  let trip_difference_mv = vecmax(resets) - vecmin(signals)
end
let vbn_kick_mv = vecmax(vbn_moves) * 1000
let vbp_kick_mv = vecmax(vbp_moves) * 1000
let vbn_reset_pp_mv = vbn_pp * 1000
let vbp_reset_pp_mv = vbp_pp * 1000
echo "trip_reset_1_mv = $&trip_r1"
echo "trip_reset_2_mv = $&trip_r2"
echo "trip_reset_3_mv = $&trip_r3"
echo "trip_reset_4_mv = $&trip_r4"
echo "trip_signal_1_mv = $&trip_s1"
echo "trip_signal_2_mv = $&trip_s2"
echo "bank_lead_clocks = $&bank_lead_clocks"
echo "vbn_kick_mv = $&vbn_kick_mv"
echo "vbp_kick_mv = $&vbp_kick_mv"
echo "vbn_reset_pp_mv = $&vbn_reset_pp_mv"
echo "vbp_reset_pp_mv = $&vbp_reset_pp_mv"
echo "reset_trip_spread_mv = $&reset_trip_spread_mv"
echo "trip_difference_mv = $&trip_difference_mv"
.endc
.end
