Resistance of the path from each ramp to the comparator's coupling capacitor

.include $ROOT/spice/bias.spice

* The dummy gates float between line presets and would leak through the default gmin.
.option gmin=1e-15

* SUPPLIES AND BIASES
vdd vdd 0 {vdd}
xbias vdd 0 vbl vcl vbn vbp bias_gen

* COLUMN INPUT
vcol col_src 0 0.75
rcol col_src col 10k             $ follower output resistance
ccol col 0 1.5p                  $ wire estimate, column line

* RAMPS
* Each ramp rests at its level through the reset switch and strap, and the run moves the
* selected one over the span.
vramp1 ramp1_src 0 1.0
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

* SELECTOR CONTROLS
vsel1 sel1_in 0 {vdd}
vsel2 sel2_in 0 0
vsel3 sel3_in 0 0
vsel4 sel4_in 0 0
vdum1 dum1_in 0 0
vdum2 dum2_in 0 {vdd}
vdum3 dum3_in 0 {vdd}
vdum4 dum4_in 0 {vdd}
xbuf_sel1 sel1_in 0 0 vdd vdd sel1 sky130_fd_sc_hd__buf_2
xbuf_sel2 sel2_in 0 0 vdd vdd sel2 sky130_fd_sc_hd__buf_2
xbuf_sel3 sel3_in 0 0 vdd vdd sel3 sky130_fd_sc_hd__buf_2
xbuf_sel4 sel4_in 0 0 vdd vdd sel4 sky130_fd_sc_hd__buf_2
xbuf_dum1 dum1_in 0 0 vdd vdd dum1 sky130_fd_sc_hd__buf_2
xbuf_dum2 dum2_in 0 0 vdd vdd dum2 sky130_fd_sc_hd__buf_2
xbuf_dum3 dum3_in 0 0 vdd vdd dum3 sky130_fd_sc_hd__buf_2
xbuf_dum4 dum4_in 0 0 vdd vdd dum4 sky130_fd_sc_hd__buf_2

* COMPARATOR IN AUTO-ZERO
* AZ1 and AZ2 are closed so that the gates sit at their stored levels. The path sees no DC current, so
* its resistance does not depend on the comparator's state.
vaz az_in 0 {vdd}
veq eq_in 0 0
xbuf_az az_in 0 0 vdd vdd az sky130_fd_sc_hd__buf_2
xbuf_eq eq_in 0 0 vdd vdd eq sky130_fd_sc_hd__buf_2

* SELECTOR AND COMPARATOR
* A test current into RIN flows back through the selected path alone, since the coupling
* capacitor blocks it on the comparator side.
xselector vdd 0 ramp1 ramp2 ramp3 ramp4 sel1 sel2 sel3 sel4 dum1 dum2 dum3 dum4 rin ramp_selector
itest 0 rin 0
xcomparator vdd 0 col rin az az vbp vbn cmp eq comparator
xload cmp 0 0 vdd vdd cmp_out sky130_fd_sc_hd__buf_2

.control
save ramp1 ramp2 ramp3 ramp4 rin

* SWEEP
* For each ramp in turn, SEL on and DUM off, and its level from 1.00 to 0.74 V in 10 mV steps.
* Two operating points with 10 nA into and out of RIN give the path's resistance from the
* change of v(ramp) - v(rin). Taking the difference cancels leakage and the switches' curvature.
let supply = @vdd[dc]
let levels = 27
let test_current = 10n
let drop = vector(levels)
let worst = vector(4)
let top = vector(4)
let bottom = vector(4)
let ramp = 1
while ramp le 4
  alter vsel1 dc = 0
  alter vsel2 dc = 0
  alter vsel3 dc = 0
  alter vsel4 dc = 0
  alter vdum1 dc = $&supply
  alter vdum2 dc = $&supply
  alter vdum3 dc = $&supply
  alter vdum4 dc = $&supply
  alter vsel$&ramp dc = $&supply
  alter vdum$&ramp dc = 0
  let resistance = vector(levels)
  let k = 0
  while k lt levels
    let level = 1.0 - 0.01 * k
    alter vramp$&ramp dc = $&level
    alter itest dc = $&test_current
    op
    let drop[k] = v(ramp$&ramp) - v(rin)
    alter itest dc = -$&test_current
    op
    let resistance[k] = ((v(ramp$&ramp) - v(rin)) - drop[k]) / (2 * test_current) / 1000
    destroy all
    let k = k + 1
  end
  alter vramp$&ramp dc = 1.0
  alter itest dc = 0
  let index = ramp - 1
  let worst[index] = vecmax(resistance)
  let top[index] = resistance[0]
  let bottom[index] = resistance[levels - 1]
  let this = worst[index]
  echo "rin_path_ramp{$&ramp}_kohm = $&this"
  let ramp = ramp + 1
end

* RESULTS
* A path that did not solve gives no figure.
if vecmin(worst) le 0
  echo "rin_path: a path gave no positive resistance"
  quit 1
end
let rin_path_kohm = vecmax(worst)
let rin_top_kohm = vecmax(top)
let rin_bottom_kohm = vecmax(bottom)
echo "rin_top_kohm = $&rin_top_kohm"
echo "rin_bottom_kohm = $&rin_bottom_kohm"
echo "rin_path_kohm = $&rin_path_kohm"
.endc
.end
