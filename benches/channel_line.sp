Channel, ten test columns converting one line

* Inputs of this run: the includes, the logic and its output order, IREF, the bright charge,
* the bias levels and each column's charges.
.include inputs.spice

* LINE TIMING
* Cycle c of the line starts at first_edge + c*clock. TX runs from clock 180 to 190, and each
* column's small reset charge leaves FD between clocks 41 and 43, after AZ2 opens at 40.
.param clock=10n settle=1.5u
.param first_edge={settle + 20n}
.param clock_on={first_edge - 6.25*clock}
.param ttx={10*clock}
.param injection_on={first_edge + 41*clock} injection_off={first_edge + 43*clock}
.csparam line_end={first_edge + 485*clock}

* KLU does not converge at the start with gmin below 1e-14. A floating 10 fF node then droops
* about 1.4 uV/us, which the line does not see.
.option gmin=1e-14 reltol=1e-4 klu

* SUPPLIES
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vboost vboost 0 {vdd + 0.8}
xbias vdda 0 vbl vcl vbn vbp bias_bank

* BIAS START
* Each bias line carries about 300 pF of gates, which its reference would take microseconds to
* settle from the transient start. Kit switches hold the lines at their operating point and open
* 1 us before the line. Their gates take the boosted level, so they pass VCL at a low supply.
vbias_hold bias_hold 0 pwl(0 {vdd + 0.8} {settle - 1u} {vdd + 0.8} {settle - 1u + 1n} 0)
vvbl_start vbl_start 0 {vbl_start}
xvbl_start vbl_start bias_hold vbl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
vvcl_start vcl_start 0 {vcl_start}
xvcl_start vcl_start bias_hold vcl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
vvbn_start vbn_start 0 {vbn_start}
xvbn_start vbn_start bias_hold vbn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1
vvbp_start vbp_start 0 {vbp_start}
xvbp_start vbp_start bias_hold vbp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1

* CLOCK, RESET AND MODE
* The clock reaches the logic alone, so it is made inside XSPICE and forces no analog time
* point. The oscillator's rising edges fall on whole multiples of the clock period; its enable
* rises in a low half, so the first edge comes six clocks before cycle 0 of the line.
vclock_control clock_control 0 1
aoscillator clock_control clock_free oscillator
.model oscillator d_osc(cntl_array=[0 2] freq_array=[100e6 100e6] duty_cycle=0.5 init_phase=180 rise_delay=1e-12 fall_delay=1e-12)
vclock_enable clock_enable_pin 0 pwl(0 0 {clock_on - 50p} 0 {clock_on + 50p} {vdd})
aclock_enable [clock_enable_pin] [clock_enable] to_logic
aclock [clock_free clock_enable] clk clock_gate
.model clock_gate d_and(rise_delay=1e-12 fall_delay=1e-12)
* The reset falls at 1 ns and holds for 1.5 us with the clock stopped, so the shared biases settle
* cheaply in the logic's reset state before the line.
vrst_n rst_n_pin 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {first_edge - 5n} 0 {first_edge - 4.9n} {vdd})
vms_en ms_en_pin 0 {vdd}
vidle idle_pin 0 0
ainputs [rst_n_pin ms_en_pin idle_pin] [rst_n ms_en idle] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* LOGIC
* The logic instance itself is in the inputs, because its output order follows the built model.
acontrols [rst1 rst2 rst3 rst4 run1 run2 run3 run4 az1 az2 pixrst tx rs bsel1 bsel2 bsel3 bsel4 bdum1 bdum2 bdum3 bdum4 beq] [rst1_a rst2_a rst3_a rst4_a run1_a run2_a run3_a run4_a az1_a az2_a pixrst_a tx_a rs_a bsel1_a bsel2_a bsel3_a bsel4_a bdum1_a bdum2_a bdum3_a bdum4_a beq_a] to_analog

* GENERATOR AND BUS
xbuf_rst1 rst1_a 0 0 vdd vdd rst1_g sky130_fd_sc_hd__buf_4
xbuf_rst2 rst2_a 0 0 vdd vdd rst2_g sky130_fd_sc_hd__buf_4
xbuf_rst3 rst3_a 0 0 vdd vdd rst3_g sky130_fd_sc_hd__buf_4
xbuf_rst4 rst4_a 0 0 vdd vdd rst4_g sky130_fd_sc_hd__buf_4
xbuf_run1 run1_a 0 0 vdd vdd run1_g sky130_fd_sc_hd__buf_4
xbuf_run2 run2_a 0 0 vdd vdd run2_g sky130_fd_sc_hd__buf_4
xbuf_run3 run3_a 0 0 vdd vdd run3_g sky130_fd_sc_hd__buf_4
xbuf_run4 run4_a 0 0 vdd vdd run4_g sky130_fd_sc_hd__buf_4
xiref vdd iref 0 iref_src current={iref}
xvstart vstart1 vstart2 vstart3 vstart4 0 vstart_ref
xgenerator vdd 0 iref vstart1 vstart2 vstart3 vstart4 rst1_g rst2_g rst3_g rst4_g run1_g run2_g run3_g run4_g gen1 gen2 gen3 gen4 ramp_generator
xbus gen1 gen2 gen3 gen4 ramp1 ramp2 ramp3 ramp4 0 ramp_bus

* OTHER 310 COLUMNS
xbank_pixel vdd 0 bank_fd pixrst_a tx_a vboost pixel_line_x310 qsig={bright_charge} ttx={ttx}
xbank vdda vddd 0 bank_fd rs_a az1_a az2_a bsel1_a bsel2_a bsel3_a bsel4_a bdum1_a bdum2_a bdum3_a bdum4_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp bank_cmp beq_a column_x310
abank [bank_cmp] [bank_cmpd] to_logic

* TEST COLUMNS
xpixel0 vdd 0 fd0 pixrst_a tx_a vboost pixel_line qsig={signal_charge0} ttx={ttx}
iplace0 fd0 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current0} {injection_off} {reset_current0} {injection_off + 100p} 0)
xcolumn0 vdda vddd 0 fd0 rs_a az1_a az2_a sel1_0_a sel2_0_a sel3_0_a sel4_0_a dum1_0_a dum2_0_a dum3_0_a dum4_0_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp0 eq0_a column
acmp0 [cmp0] [cmpd0] to_logic
aselect0 [sel1_0 sel2_0 sel3_0 sel4_0 dum1_0 dum2_0 dum3_0 dum4_0 eq0] [sel1_0_a sel2_0_a sel3_0_a sel4_0_a dum1_0_a dum2_0_a dum3_0_a dum4_0_a eq0_a] to_analog
xpixel1 vdd 0 fd1 pixrst_a tx_a vboost pixel_line qsig={signal_charge1} ttx={ttx}
iplace1 fd1 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current1} {injection_off} {reset_current1} {injection_off + 100p} 0)
xcolumn1 vdda vddd 0 fd1 rs_a az1_a az2_a sel1_1_a sel2_1_a sel3_1_a sel4_1_a dum1_1_a dum2_1_a dum3_1_a dum4_1_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp1 eq1_a column
acmp1 [cmp1] [cmpd1] to_logic
aselect1 [sel1_1 sel2_1 sel3_1 sel4_1 dum1_1 dum2_1 dum3_1 dum4_1 eq1] [sel1_1_a sel2_1_a sel3_1_a sel4_1_a dum1_1_a dum2_1_a dum3_1_a dum4_1_a eq1_a] to_analog
xpixel2 vdd 0 fd2 pixrst_a tx_a vboost pixel_line qsig={signal_charge2} ttx={ttx}
iplace2 fd2 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current2} {injection_off} {reset_current2} {injection_off + 100p} 0)
xcolumn2 vdda vddd 0 fd2 rs_a az1_a az2_a sel1_2_a sel2_2_a sel3_2_a sel4_2_a dum1_2_a dum2_2_a dum3_2_a dum4_2_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp2 eq2_a column
acmp2 [cmp2] [cmpd2] to_logic
aselect2 [sel1_2 sel2_2 sel3_2 sel4_2 dum1_2 dum2_2 dum3_2 dum4_2 eq2] [sel1_2_a sel2_2_a sel3_2_a sel4_2_a dum1_2_a dum2_2_a dum3_2_a dum4_2_a eq2_a] to_analog
xpixel3 vdd 0 fd3 pixrst_a tx_a vboost pixel_line qsig={signal_charge3} ttx={ttx}
iplace3 fd3 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current3} {injection_off} {reset_current3} {injection_off + 100p} 0)
xcolumn3 vdda vddd 0 fd3 rs_a az1_a az2_a sel1_3_a sel2_3_a sel3_3_a sel4_3_a dum1_3_a dum2_3_a dum3_3_a dum4_3_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp3 eq3_a column
acmp3 [cmp3] [cmpd3] to_logic
aselect3 [sel1_3 sel2_3 sel3_3 sel4_3 dum1_3 dum2_3 dum3_3 dum4_3 eq3] [sel1_3_a sel2_3_a sel3_3_a sel4_3_a dum1_3_a dum2_3_a dum3_3_a dum4_3_a eq3_a] to_analog
xpixel4 vdd 0 fd4 pixrst_a tx_a vboost pixel_line qsig={signal_charge4} ttx={ttx}
iplace4 fd4 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current4} {injection_off} {reset_current4} {injection_off + 100p} 0)
xcolumn4 vdda vddd 0 fd4 rs_a az1_a az2_a sel1_4_a sel2_4_a sel3_4_a sel4_4_a dum1_4_a dum2_4_a dum3_4_a dum4_4_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp4 eq4_a column
acmp4 [cmp4] [cmpd4] to_logic
aselect4 [sel1_4 sel2_4 sel3_4 sel4_4 dum1_4 dum2_4 dum3_4 dum4_4 eq4] [sel1_4_a sel2_4_a sel3_4_a sel4_4_a dum1_4_a dum2_4_a dum3_4_a dum4_4_a eq4_a] to_analog
xpixel5 vdd 0 fd5 pixrst_a tx_a vboost pixel_line qsig={signal_charge5} ttx={ttx}
iplace5 fd5 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current5} {injection_off} {reset_current5} {injection_off + 100p} 0)
xcolumn5 vdda vddd 0 fd5 rs_a az1_a az2_a sel1_5_a sel2_5_a sel3_5_a sel4_5_a dum1_5_a dum2_5_a dum3_5_a dum4_5_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp5 eq5_a column
acmp5 [cmp5] [cmpd5] to_logic
aselect5 [sel1_5 sel2_5 sel3_5 sel4_5 dum1_5 dum2_5 dum3_5 dum4_5 eq5] [sel1_5_a sel2_5_a sel3_5_a sel4_5_a dum1_5_a dum2_5_a dum3_5_a dum4_5_a eq5_a] to_analog
xpixel6 vdd 0 fd6 pixrst_a tx_a vboost pixel_line qsig={signal_charge6} ttx={ttx}
iplace6 fd6 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current6} {injection_off} {reset_current6} {injection_off + 100p} 0)
xcolumn6 vdda vddd 0 fd6 rs_a az1_a az2_a sel1_6_a sel2_6_a sel3_6_a sel4_6_a dum1_6_a dum2_6_a dum3_6_a dum4_6_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp6 eq6_a column
acmp6 [cmp6] [cmpd6] to_logic
aselect6 [sel1_6 sel2_6 sel3_6 sel4_6 dum1_6 dum2_6 dum3_6 dum4_6 eq6] [sel1_6_a sel2_6_a sel3_6_a sel4_6_a dum1_6_a dum2_6_a dum3_6_a dum4_6_a eq6_a] to_analog
xpixel7 vdd 0 fd7 pixrst_a tx_a vboost pixel_line qsig={signal_charge7} ttx={ttx}
iplace7 fd7 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current7} {injection_off} {reset_current7} {injection_off + 100p} 0)
xcolumn7 vdda vddd 0 fd7 rs_a az1_a az2_a sel1_7_a sel2_7_a sel3_7_a sel4_7_a dum1_7_a dum2_7_a dum3_7_a dum4_7_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp7 eq7_a column
acmp7 [cmp7] [cmpd7] to_logic
aselect7 [sel1_7 sel2_7 sel3_7 sel4_7 dum1_7 dum2_7 dum3_7 dum4_7 eq7] [sel1_7_a sel2_7_a sel3_7_a sel4_7_a dum1_7_a dum2_7_a dum3_7_a dum4_7_a eq7_a] to_analog
xpixel8 vdd 0 fd8 pixrst_a tx_a vboost pixel_line qsig={signal_charge8} ttx={ttx}
iplace8 fd8 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current8} {injection_off} {reset_current8} {injection_off + 100p} 0)
xcolumn8 vdda vddd 0 fd8 rs_a az1_a az2_a sel1_8_a sel2_8_a sel3_8_a sel4_8_a dum1_8_a dum2_8_a dum3_8_a dum4_8_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp8 eq8_a column
acmp8 [cmp8] [cmpd8] to_logic
aselect8 [sel1_8 sel2_8 sel3_8 sel4_8 dum1_8 dum2_8 dum3_8 dum4_8 eq8] [sel1_8_a sel2_8_a sel3_8_a sel4_8_a dum1_8_a dum2_8_a dum3_8_a dum4_8_a eq8_a] to_analog
xpixel9 vdd 0 fd9 pixrst_a tx_a vboost pixel_line qsig={signal_charge9} ttx={ttx}
iplace9 fd9 0 pwl(0 0 {injection_on} 0 {injection_on + 100p} {reset_current9} {injection_off} {reset_current9} {injection_off + 100p} 0)
xcolumn9 vdda vddd 0 fd9 rs_a az1_a az2_a sel1_9_a sel2_9_a sel3_9_a sel4_9_a dum1_9_a dum2_9_a dum3_9_a dum4_9_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp9 eq9_a column
acmp9 [cmp9] [cmpd9] to_logic
aselect9 [sel1_9 sel2_9 sel3_9 sel4_9 dum1_9 dum2_9 dum3_9 dum4_9 eq9] [sel1_9_a sel2_9_a sel3_9_a sel4_9_a dum1_9_a dum2_9_a dum3_9_a dum4_9_a eq9_a] to_analog

.control
save v(ramp1) v(ramp2) v(ramp3) v(ramp4) v(vbn) v(vbp) v(bank_cmp)
save v(cmp0) v(xcolumn0.col) v(xcolumn0.xcomparator.gr) v(xcolumn0.xcomparator.gc)
save v(cmp1) v(xcolumn1.col) v(xcolumn1.xcomparator.gr) v(xcolumn1.xcomparator.gc)
save v(cmp2) v(xcolumn2.col) v(xcolumn2.xcomparator.gr) v(xcolumn2.xcomparator.gc)
save v(cmp3) v(xcolumn3.col) v(xcolumn3.xcomparator.gr) v(xcolumn3.xcomparator.gc)
save v(cmp4) v(xcolumn4.col) v(xcolumn4.xcomparator.gr) v(xcolumn4.xcomparator.gc)
save v(cmp5) v(xcolumn5.col) v(xcolumn5.xcomparator.gr) v(xcolumn5.xcomparator.gc)
save v(cmp6) v(xcolumn6.col) v(xcolumn6.xcomparator.gr) v(xcolumn6.xcomparator.gc)
save v(cmp7) v(xcolumn7.col) v(xcolumn7.xcomparator.gr) v(xcolumn7.xcomparator.gc)
save v(cmp8) v(xcolumn8.col) v(xcolumn8.xcomparator.gr) v(xcolumn8.xcomparator.gc)
save v(cmp9) v(xcolumn9.col) v(xcolumn9.xcomparator.gr) v(xcolumn9.xcomparator.gc)
tran 1n $&line_end 0 2n
write channel.raw
rusage all
.endc
.end
