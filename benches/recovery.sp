Comparator recovery after a tripped sample, dark input

.include $ROOT/spice/bias.spice
.param offset_mv=-2

* The auto-zeroed gates float and would leak through the default gmin.
.option gmin=1e-15

* SUPPLIES AND BIASES
* The bias lines carry this column alone, so each trip kicks them by the full amount that
* a row of dark columns would, and they settle within a sample instead of over the line.
vdd vdd 0 {vdd}
xbias vdd 0 vbl vcl vbn vbp bias_gen

* DARK COLUMN INPUT
* The residual offset steps in just after AZ2 opens, since a constant one would be stored.
* An offset of -2 mV moves the trip point 2 mV up, toward VSTART.
vcol col_src 0 0.75
voffset col_ofs col_src pwl(0 0 410n 0 412n {-offset_mv / 1000})
rcol col_ofs col 10k             $ follower output resistance
ccol col 0 1.5p                  $ wire estimate, column line

* RAMP 4
* Pedestal at clocks 28 to 33, ramp reset at 46 to 49, four reset samples from clock 50, the
* transfer hold from clock 178 and four signal samples from clock 228, each 28 clocks falling
* and 4 in reset.
vramp ramp_src 0 pwl(0 1.0 280n 1.0 340n 0.994 460n 0.994 462n 1.0
+ 500n 1.0 780n 0.972 782n 1.0 820n 1.0 1100n 0.972 1102n 1.0 1140n 1.0 1420n 0.972 1422n 1.0
+ 1460n 1.0 1740n 0.972 1742n 1.0
+ 2280n 1.0 2560n 0.972 2562n 1.0 2600n 1.0 2880n 0.972 2882n 1.0 2920n 1.0 3200n 0.972 3202n 1.0
+ 3240n 1.0 3520n 0.972 3522n 1.0)
rramp ramp_src rin 100           $ reset switch and strap
xcramp rin 0 sky130_fd_pr__cap_mim_m3_1 W=120 L=120 MF=1 m=1

* CONTROLS
vaz1 az1_in 0 pwl(0 {vdd} 259.95n {vdd} 260.05n 0)
xbuf_az1 az1_in 0 0 vdd vdd az1 sky130_fd_sc_hd__buf_2
vaz2 az2_in 0 pwl(0 {vdd} 399.95n {vdd} 400.05n 0)
xbuf_az2 az2_in 0 0 vdd vdd az2 sky130_fd_sc_hd__buf_2

* EQ for two clocks, from four clocks before each release
veq eq_in 0 pwl(0 0
+ 459.95n 0 460.05n {vdd} 479.95n {vdd} 480.05n 0
+ 779.95n 0 780.05n {vdd} 799.95n {vdd} 800.05n 0
+ 1099.95n 0 1100.05n {vdd} 1119.95n {vdd} 1120.05n 0
+ 1419.95n 0 1420.05n {vdd} 1439.95n {vdd} 1440.05n 0
+ 2239.95n 0 2240.05n {vdd} 2259.95n {vdd} 2260.05n 0
+ 2559.95n 0 2560.05n {vdd} 2579.95n {vdd} 2580.05n 0
+ 2879.95n 0 2880.05n {vdd} 2899.95n {vdd} 2900.05n 0
+ 3199.95n 0 3200.05n {vdd} 3219.95n {vdd} 3220.05n 0)
xbuf_eq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2

* COMPARATOR
xdut vdd 0 col rin az1 az2 vbp vbn cmp eq comparator
xload cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_2

.control
save cmp vdd
tran 0.2n 3560n
let half = v(vdd)[1] / 2

* CROSSINGS FROM EACH RELEASE
meas tran cross_s1 when v(cmp)=half rise=1 from=2280n
meas tran cross_r2 when v(cmp)=half rise=1 from=820n
meas tran cross_r3 when v(cmp)=half rise=1 from=1140n
meas tran cross_r4 when v(cmp)=half rise=1 from=1460n
meas tran cross_s2 when v(cmp)=half rise=1 from=2600n
meas tran cross_s3 when v(cmp)=half rise=1 from=2920n
meas tran cross_s4 when v(cmp)=half rise=1 from=3240n

* LAST FALL OF CMP BEFORE EACH CROSSING THAT FOLLOWS A TRIP
* A fall before the release counts as zero in seen_low_ns.
meas tran low_r2 when v(cmp)=half fall=last from=780n to=$&cross_r2
meas tran low_r3 when v(cmp)=half fall=last from=1100n to=$&cross_r3
meas tran low_r4 when v(cmp)=half fall=last from=1420n to=$&cross_r4
meas tran low_s2 when v(cmp)=half fall=last from=2560n to=$&cross_s2
meas tran low_s3 when v(cmp)=half fall=last from=2880n to=$&cross_s3
meas tran low_s4 when v(cmp)=half fall=last from=3200n to=$&cross_s4

* RESULTS
let settled = cross_s1 - 2280n
let delays = vector(6)
let delays[0] = cross_r2 - 820n
let delays[1] = cross_r3 - 1140n
let delays[2] = cross_r4 - 1460n
let delays[3] = cross_s2 - 2600n
let delays[4] = cross_s3 - 2920n
let delays[5] = cross_s4 - 3240n
let recovery_error_lsb = vecmax(abs(delays - settled)) / 10n
let lows = vector(6)
let lows[0] = low_r2 - 820n
let lows[1] = low_r3 - 1140n
let lows[2] = low_r4 - 1460n
let lows[3] = low_s2 - 2600n
let lows[4] = low_s3 - 2920n
let lows[5] = low_s4 - 3240n
let seen_low_ns = abs(vecmax(lows * (lows gt 0))) * 1e9
let settled_crossing_clocks = settled / 10n
echo "settled_crossing_clocks = $&settled_crossing_clocks"
echo "recovery_error_lsb = $&recovery_error_lsb"
echo "seen_low_ns = $&seen_low_ns"
.endc
.end
