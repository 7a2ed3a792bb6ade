Ramp generator slopes, starts and restarts

.include $ROOT/spice/vstart.spice
.include $ROOT/spice/iref.spice
.include $ROOT/spice/ramp_bus.spice
.include $ROOT/spice/ramp_load.spice

.param iref=3.4u
.option reltol=1e-5

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref
xiref vdd iref 0 iref_src current={iref}

* GENERATOR, BUS AND COLUMN LOADS
xgen vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1 rst2 rst3 rst4 run1 run2 run3 run4 gen1 gen2 gen3 gen4 ramp_generator
xbus gen1 gen2 gen3 gen4 far1 far2 far3 far4 0 ramp_bus
xload far1 far2 far3 far4 0 ramp_load

* CONTROLS
* The signal-phase pattern runs from 200 ns (ramp k falls D - 4 clocks and resets for 4,
* D = 256, 128, 64, 32), then all four ramps hold for 28 clocks and fall together for
* 252 clocks from 3040 ns.
vrst1 rst1_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0 2719.95n 0 2720.05n {vdd} 3039.95n {vdd} 3040.05n 0 5559.95n 0 5560.05n {vdd})
vrun1 run1_in 0 pwl(0 0 199.95n 0 200.05n {vdd} 2719.95n {vdd} 2720.05n 0 3039.95n 0 3040.05n {vdd} 5559.95n {vdd} 5560.05n 0)
vrst2 rst2_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0 1439.95n 0 1440.05n {vdd} 1479.95n {vdd} 1480.05n 0 2719.95n 0 2720.05n {vdd} 3039.95n {vdd} 3040.05n 0 5559.95n 0 5560.05n {vdd})
vrun2 run2_in 0 pwl(0 0 199.95n 0 200.05n {vdd} 1439.95n {vdd} 1440.05n 0 1479.95n 0 1480.05n {vdd} 2719.95n {vdd} 2720.05n 0 3039.95n 0 3040.05n {vdd} 5559.95n {vdd} 5560.05n 0)
vrst3 rst3_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0 799.95n 0 800.05n {vdd} 839.95n {vdd} 840.05n 0 1439.95n 0 1440.05n {vdd} 1479.95n {vdd} 1480.05n 0 2079.95n 0 2080.05n {vdd} 2119.95n {vdd} 2120.05n 0 2719.95n 0 2720.05n {vdd} 3039.95n {vdd} 3040.05n 0 5559.95n 0 5560.05n {vdd})
vrun3 run3_in 0 pwl(0 0 199.95n 0 200.05n {vdd} 799.95n {vdd} 800.05n 0 839.95n 0 840.05n {vdd} 1439.95n {vdd} 1440.05n 0 1479.95n 0 1480.05n {vdd} 2079.95n {vdd} 2080.05n 0 2119.95n 0 2120.05n {vdd} 2719.95n {vdd} 2720.05n 0 3039.95n 0 3040.05n {vdd} 5559.95n {vdd} 5560.05n 0)
vrst4 rst4_in 0 pwl(0 {vdd} 199.95n {vdd} 200.05n 0 479.95n 0 480.05n {vdd} 519.95n {vdd} 520.05n 0 799.95n 0 800.05n {vdd} 839.95n {vdd} 840.05n 0 1119.95n 0 1120.05n {vdd} 1159.95n {vdd} 1160.05n 0 1439.95n 0 1440.05n {vdd} 1479.95n {vdd} 1480.05n 0 1759.95n 0 1760.05n {vdd} 1799.95n {vdd} 1800.05n 0 2079.95n 0 2080.05n {vdd} 2119.95n {vdd} 2120.05n 0 2399.95n 0 2400.05n {vdd} 2439.95n {vdd} 2440.05n 0 2719.95n 0 2720.05n {vdd} 3039.95n {vdd} 3040.05n 0 5559.95n 0 5560.05n {vdd})
vrun4 run4_in 0 pwl(0 0 199.95n 0 200.05n {vdd} 479.95n {vdd} 480.05n 0 519.95n 0 520.05n {vdd} 799.95n {vdd} 800.05n 0 839.95n 0 840.05n {vdd} 1119.95n {vdd} 1120.05n 0 1159.95n 0 1160.05n {vdd} 1439.95n {vdd} 1440.05n 0 1479.95n 0 1480.05n {vdd} 1759.95n {vdd} 1760.05n 0 1799.95n 0 1800.05n {vdd} 2079.95n {vdd} 2080.05n 0 2119.95n 0 2120.05n {vdd} 2399.95n {vdd} 2400.05n 0 2439.95n 0 2440.05n {vdd} 2719.95n {vdd} 2720.05n 0 3039.95n 0 3040.05n {vdd} 5559.95n {vdd} 5560.05n 0)
rrst1 rst1_in rst1_src 100
rrst2 rst2_in rst2_src 100
rrst3 rst3_in rst3_src 100
rrst4 rst4_in rst4_src 100
rrun1 run1_in run1_src 100
rrun2 run2_in run2_src 100
rrun3 run3_in run3_src 100
rrun4 run4_in run4_src 100
xbuf_rst1 rst1_src 0 0 vdd vdd rst1 sky130_fd_sc_hd__buf_4
xbuf_rst2 rst2_src 0 0 vdd vdd rst2 sky130_fd_sc_hd__buf_4
xbuf_rst3 rst3_src 0 0 vdd vdd rst3 sky130_fd_sc_hd__buf_4
xbuf_rst4 rst4_src 0 0 vdd vdd rst4 sky130_fd_sc_hd__buf_4
xbuf_run1 run1_src 0 0 vdd vdd run1 sky130_fd_sc_hd__buf_4
xbuf_run2 run2_src 0 0 vdd vdd run2 sky130_fd_sc_hd__buf_4
xbuf_run3 run3_src 0 0 vdd vdd run3 sky130_fd_sc_hd__buf_4
xbuf_run4 run4_src 0 0 vdd vdd run4 sky130_fd_sc_hd__buf_4

.control
save far1 far2 far3 far4

* TRIM
* Two short falls of ramp 1 and one secant step set IREF. The 10 MOhm of the source
* adds a fixed current, so a proportional step alone leaves the slope 0.3% off.
tran 0.5n 700n
meas tran trim_a when v(far1)=0.99 fall=1
meas tran trim_b when v(far1)=0.965 fall=1
let slope_first = 25 / ((trim_b - trim_a) / 10n)
let iref_first = 3.4u
let iref_second = iref_first / slope_first
set iref_first = $&iref_first
set iref_second = $&iref_second
set slope_first = $&slope_first
alterparam iref = $&iref_second
reset
tran 0.5n 700n
meas tran trim_a when v(far1)=0.99 fall=1
meas tran trim_b when v(far1)=0.965 fall=1
let slope_second = 25 / ((trim_b - trim_a) / 10n)
let iref_trimmed = $iref_second + (1 - slope_second) * ($iref_second - $iref_first) / (slope_second - $slope_first)
let iref_ua = iref_trimmed * 1e6
echo "iref_ua = $&iref_ua"
alterparam iref = $&iref_trimmed
reset

* SIGNAL PHASE AND FULL FALL
tran 0.5n 5600n
let clk = 10n
let release = 3040n

* RESTARTS
* Both levels are taken 0.5 ns before a release, while the reset switch is still closed.
* Ramp 1's restart also holds about 0.08 mV of droop of the board reference, which
* recovers through its 10 ohm and 100 nF with a 1 us time constant.
meas tran first1 find v(far1) at=199.5n
meas tran first2 find v(far2) at=199.5n
meas tran first3 find v(far3) at=199.5n
meas tran first4 find v(far4) at=199.5n
meas tran again1 find v(far1) at=2759.5n
meas tran again2 find v(far2) at=1479.5n
meas tran again3 find v(far3) at=839.5n
meas tran again4 find v(far4) at=519.5n
let restart1 = 1000 * (again1 - first1)
let restart2 = 1000 * (again2 - first2)
let restart3 = 1000 * (again3 - first3)
let restart4 = 1000 * (again4 - first4)

* SLOPES AND STARTS
* A start is the straight line through both crossings taken back to the release edge.
meas tran cross1_a when v(far1)=0.985 fall=1 td=3040n
meas tran cross1_b when v(far1)=0.765 fall=1 td=3040n
meas tran cross2_a when v(far2)=0.985 fall=1 td=3040n
meas tran cross2_b when v(far2)=0.765 fall=1 td=3040n
meas tran cross3_a when v(far3)=0.985 fall=1 td=3040n
meas tran cross3_b when v(far3)=0.765 fall=1 td=3040n
meas tran cross4_a when v(far4)=0.985 fall=1 td=3040n
meas tran cross4_b when v(far4)=0.765 fall=1 td=3040n
let slope1 = 220 / ((cross1_b - cross1_a) / clk)
let slope2 = 220 / ((cross2_b - cross2_a) / clk)
let slope3 = 220 / ((cross3_b - cross3_a) / clk)
let slope4 = 220 / ((cross4_b - cross4_a) / clk)
let start1 = 985 + slope1 * (cross1_a - release) / clk - 1000
let start2 = 985 + slope2 * (cross2_a - release) / clk - 1000
let start3 = 985 + slope3 * (cross3_a - release) / clk - 1000
let start4 = 985 + slope4 * (cross4_a - release) / clk - 1000
let mean_slope = (slope1 + slope2 + slope3 + slope4) / 4
let mismatch12 = 100 * (slope1 - slope2) / mean_slope
let mismatch13 = 100 * (slope1 - slope3) / mean_slope
let mismatch14 = 100 * (slope1 - slope4) / mean_slope
let mismatch23 = 100 * (slope2 - slope3) / mean_slope
let mismatch24 = 100 * (slope2 - slope4) / mean_slope
let mismatch34 = 100 * (slope3 - slope4) / mean_slope

* FIGURES
echo "slope1_mv_per_clk = $&slope1"
echo "slope2_mv_per_clk = $&slope2"
echo "slope3_mv_per_clk = $&slope3"
echo "slope4_mv_per_clk = $&slope4"
echo "start1_mv = $&start1"
echo "start2_mv = $&start2"
echo "start3_mv = $&start3"
echo "start4_mv = $&start4"
echo "restart1_lsb = $&restart1"
echo "restart2_lsb = $&restart2"
echo "restart3_lsb = $&restart3"
echo "restart4_lsb = $&restart4"
echo "slope_mismatch_12_pct = $&mismatch12"
echo "slope_mismatch_13_pct = $&mismatch13"
echo "slope_mismatch_14_pct = $&mismatch14"
echo "slope_mismatch_23_pct = $&mismatch23"
echo "slope_mismatch_24_pct = $&mismatch24"
echo "slope_mismatch_34_pct = $&mismatch34"
.endc
.end
