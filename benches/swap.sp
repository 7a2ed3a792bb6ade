Ramp swap step and dummy match, 310 bright columns moving up at each selection instant

.include $ROOT/spice/vstart.spice
.include $ROOT/spice/iref.spice
.include $ROOT/spice/ramp_bus.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/pixel.spice
.include $ROOT/spice/column.spice
.include $ROOT/build/lumped/column_x310.spice

* The dummy gates and the auto-zeroed comparator gates float.
.option gmin=1e-15
.option reltol=1e-5

* TIMING
* Release of the signal phase, then a hold and one long fall of all four ramps.
.param clk=10n
.param t0=900n
.param t1='t0 + 132*clk'
.param e=50p
.param qbright=6f                 $ overexposed, so the bank stays far from its crossing over the whole span
.param iref=2.9u

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vboost vboost 0 {vdd + 0.8}
xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref
xiref vdd iref 0 iref_src current={iref}
xbias vdda 0 vbl vcl vbn vbp bias_bank

* GENERATOR AND BUS
xgen vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1 rst2 rst3 rst4 run1 run2 run3 run4 gen1 gen2 gen3 gen4
+ ramp_generator
xbus gen1 gen2 gen3 gen4 ramp1 ramp2 ramp3 ramp4 0 ramp_bus

* BRIGHT COLUMN, 310-FOLD
* Zero-volt sense sources on its ramp pins give the charge that its path and dummies draw.
xpixel_bank vdd 0 fd_bank pixrst_in tx_in vboost pixel_x310 qsig={qbright} ttx=200n
xbank vdda vddd 0 fd_bank rs_bank az_bank az_bank bsel1 bsel2 bsel3 bsel4 bdum1 bdum2 bdum3 bdum4
+ bank1 bank2 bank3 bank4 vbl vcl vbn vbp bank_cmp eq_bank column_x310
vsense1 ramp1 bank1 0
vsense2 ramp2 bank2 0
vsense3 ramp3 bank3 0
vsense4 ramp4 bank4 0
cbank_cmp bank_cmp 0 {5f*310}     $ wire estimate to the synchronisers

* TEST COLUMN ON RAMP 1
* Overexposed like the bank, it gives the dummy match of one column: its path on ramp 1
* against its dummies on ramps 2 to 4.
xpixel vdd 0 fd pixrst_in tx_in vboost pixel qsig={qbright} ttx=200n
xcolumn vdda vddd 0 fd rs_col az_col az_col tsel1 tsel2 tsel3 tsel4 tdum1 tdum2 tdum3 tdum4
+ column1 column2 column3 column4 vbl vcl vbn vbp cmp eq_col column
vtsense1 ramp1 column1 0
vtsense2 ramp2 column2 0
vtsense3 ramp3 column3 0
vtsense4 ramp4 column4 0
ccmp cmp 0 5f                     $ wire estimate to the synchroniser

* RAMP CONTROLS
* Signal-phase pattern from t0 up to ramp clock 112, then all four ramps hold for 20 clocks
* and fall together from t1.
vrst1 rst1_in 0 pwl(0 {vdd} {t0-e} {vdd} {t0+e} 0 {t0+112*clk-e} 0 {t0+112*clk+e} {vdd}
+ {t1-e} {vdd} {t1+e} 0)
vrst2 rst2_in 0 pwl(0 {vdd} {t0-e} {vdd} {t0+e} 0 {t0+112*clk-e} 0 {t0+112*clk+e} {vdd}
+ {t1-e} {vdd} {t1+e} 0)
vrst3 rst3_in 0 pwl(0 {vdd} {t0-e} {vdd} {t0+e} 0 {t0+60*clk-e} 0 {t0+60*clk+e} {vdd}
+ {t0+64*clk-e} {vdd} {t0+64*clk+e} 0 {t0+112*clk-e} 0 {t0+112*clk+e} {vdd} {t1-e} {vdd} {t1+e} 0)
vrst4 rst4_in 0 pwl(0 {vdd} {t0-e} {vdd} {t0+e} 0 {t0+28*clk-e} 0 {t0+28*clk+e} {vdd}
+ {t0+32*clk-e} {vdd} {t0+32*clk+e} 0 {t0+60*clk-e} 0 {t0+60*clk+e} {vdd}
+ {t0+64*clk-e} {vdd} {t0+64*clk+e} 0 {t0+92*clk-e} 0 {t0+92*clk+e} {vdd}
+ {t0+96*clk-e} {vdd} {t0+96*clk+e} 0 {t0+112*clk-e} 0 {t0+112*clk+e} {vdd} {t1-e} {vdd} {t1+e} 0)
vrun1 run1_in 0 pwl(0 0 {t0-e} 0 {t0+e} {vdd} {t0+112*clk-e} {vdd} {t0+112*clk+e} 0
+ {t1-e} 0 {t1+e} {vdd})
vrun2 run2_in 0 pwl(0 0 {t0-e} 0 {t0+e} {vdd} {t0+112*clk-e} {vdd} {t0+112*clk+e} 0
+ {t1-e} 0 {t1+e} {vdd})
vrun3 run3_in 0 pwl(0 0 {t0-e} 0 {t0+e} {vdd} {t0+60*clk-e} {vdd} {t0+60*clk+e} 0
+ {t0+64*clk-e} 0 {t0+64*clk+e} {vdd} {t0+112*clk-e} {vdd} {t0+112*clk+e} 0 {t1-e} 0 {t1+e} {vdd})
vrun4 run4_in 0 pwl(0 0 {t0-e} 0 {t0+e} {vdd} {t0+28*clk-e} {vdd} {t0+28*clk+e} 0
+ {t0+32*clk-e} 0 {t0+32*clk+e} {vdd} {t0+60*clk-e} {vdd} {t0+60*clk+e} 0
+ {t0+64*clk-e} 0 {t0+64*clk+e} {vdd} {t0+92*clk-e} {vdd} {t0+92*clk+e} 0
+ {t0+96*clk-e} 0 {t0+96*clk+e} {vdd} {t0+112*clk-e} {vdd} {t0+112*clk+e} 0 {t1-e} 0 {t1+e} {vdd})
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

* PIXEL AND COMPARATOR CONTROLS
* The pixels reset until 300 ns and transfer from 550 ns. AZ1 and AZ2 open at 500 ns with the ramps held,
* and EQ clears the trip history in the 14th and 13th clocks before the first signal release, as
* the sequencer drives it, and in the fourth and third clocks before the later one.
vpixrst pixrst_in 0 pwl(0 {vdd} {300n-e} {vdd} {300n+e} 0)
vtx tx_in 0 pwl(0 0 {550n-e} 0 {550n+e} {vdd} {750n-e} {vdd} {750n+e} 0)
vrs rs_in 0 {vdd}
vaz az_in 0 pwl(0 {vdd} {500n-e} {vdd} {500n+e} 0)
veq eq_in 0 pwl(0 0 {t0-14*clk-e} 0 {t0-14*clk+e} {vdd} {t0-12*clk-e} {vdd} {t0-12*clk+e} 0
+ {t1-4*clk-e} 0 {t1-4*clk+e} {vdd} {t1-2*clk-e} {vdd} {t1-2*clk+e} 0)
rrs_col rs_in rs_col 100
raz_col az_in az_col 100
req_col eq_in eq_col 100
rrs_bank rs_in rs_bank {100/310}
raz_bank az_in az_bank {100/310}
req_bank eq_in eq_bank {100/310}

* SELECTOR CONTROLS
* Every path and dummy is on until 400 ns to set the dummy gates at VSTART. The bright column
* then leaves ramp 4, 3 and 2 at ramp clocks 26, 50 and 98, and each released dummy returns
* while RST holds its ramp (clocks 28, 60 and the hold).
vbsel1 bsel1_in 0 pwl(0 {vdd} {400n-e} {vdd} {400n+e} 0 {t0+98*clk-e} 0 {t0+98*clk+e} {vdd})
vbsel2 bsel2_in 0 pwl(0 {vdd} {400n-e} {vdd} {400n+e} 0 {t0+50*clk-e} 0 {t0+50*clk+e} {vdd}
+ {t0+98*clk-e} {vdd} {t0+98*clk+e} 0)
vbsel3 bsel3_in 0 pwl(0 {vdd} {400n-e} {vdd} {400n+e} 0 {t0+26*clk-e} 0 {t0+26*clk+e} {vdd}
+ {t0+50*clk-e} {vdd} {t0+50*clk+e} 0)
vbsel4 bsel4_in 0 pwl(0 {vdd} {t0+26*clk-e} {vdd} {t0+26*clk+e} 0)
vbdum1 bdum1_in 0 pwl(0 {vdd} {t0+98*clk-e} {vdd} {t0+98*clk+e} 0)
vbdum2 bdum2_in 0 pwl(0 {vdd} {t0+50*clk-e} {vdd} {t0+50*clk+e} 0 {t0+114*clk-e} 0 {t0+114*clk+e} {vdd})
vbdum3 bdum3_in 0 pwl(0 {vdd} {t0+26*clk-e} {vdd} {t0+26*clk+e} 0 {t0+60*clk-e} 0 {t0+60*clk+e} {vdd})
vbdum4 bdum4_in 0 pwl(0 {vdd} {400n-e} {vdd} {400n+e} 0 {t0+28*clk-e} 0 {t0+28*clk+e} {vdd})
rbsel1 bsel1_in bsel1 {100/310}
rbsel2 bsel2_in bsel2 {100/310}
rbsel3 bsel3_in bsel3 {100/310}
rbsel4 bsel4_in bsel4 {100/310}
rbdum1 bdum1_in bdum1 {100/310}
rbdum2 bdum2_in bdum2 {100/310}
rbdum3 bdum3_in bdum3 {100/310}
rbdum4 bdum4_in bdum4 {100/310}
vpreset preset_in 0 pwl(0 {vdd} {400n-e} {vdd} {400n+e} 0)
vhigh high_in 0 {vdd}
rtsel1 high_in tsel1 100
rtsel2 preset_in tsel2 100
rtsel3 preset_in tsel3 100
rtsel4 preset_in tsel4 100
rtdum1 preset_in tdum1 100
rtdum2 high_in tdum2 100
rtdum3 high_in tdum3 100
rtdum4 high_in tdum4 100

.control
save ramp1 ramp2 ramp3 ramp4 vsense1#branch vsense2#branch vsense3#branch vsense4#branch
+ vtsense1#branch vtsense2#branch vtsense3#branch vtsense4#branch

* TRIM
* One proportional step sets IREF for 1 mV per clock on ramp 1 between 0.99 and 0.975 V,
* close enough for the levels of the selection instants. The run is long enough for a ramp at
* 0.5 mV per clock, because at ff with passives high 300 ns was too short.
tran 0.5n 1500n
meas tran trim_a when v(ramp1)=0.99 fall=1 td=900n
meas tran trim_b when v(ramp1)=0.975 fall=1 td=900n
let slope_first = 15 / ((trim_b - trim_a) / 10n)
let iref_trimmed = 2.9u / slope_first
let iref_ua = iref_trimmed * 1e6
echo "iref_ua = $&iref_ua"
alterparam iref = $&iref_trimmed
reset

* Ends 300 clocks after t1.
tran 0.5n 5220n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata swap.txt v(ramp1) v(ramp2) v(ramp3) v(ramp4) i(vsense1) i(vsense2) i(vsense3) i(vsense4)
+ i(vtsense1) i(vtsense2) i(vtsense3) i(vtsense4)
.endc
.end
