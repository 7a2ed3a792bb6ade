Channel, one dark column and nine dark lumped columns converting one line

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

* OTHER NINE TEST COLUMNS, DARK
xothers_pixel vdd 0 fd_others pixrst_a tx_a vboost pixel_line_x9 qsig=0 ttx={ttx}
xothers vdda vddd 0 fd_others rs_a az1_a az2_a sel1_1_a sel2_1_a sel3_1_a sel4_1_a dum1_1_a dum2_1_a dum3_1_a dum4_1_a ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp_others eq1_a column_x9
acmp_others [cmp_others] [cmpd1] to_logic
aselect1 [sel1_1 sel2_1 sel3_1 sel4_1 dum1_1 dum2_1 dum3_1 dum4_1 eq1] [sel1_1_a sel2_1_a sel3_1_a sel4_1_a dum1_1_a dum2_1_a dum3_1_a dum4_1_a eq1_a] to_analog

.control
save v(ramp1) v(ramp2) v(ramp3) v(ramp4) v(vbn) v(vbp) v(bank_cmp)
save v(cmp0) v(xcolumn0.col) v(xcolumn0.xcomparator.gr) v(xcolumn0.xcomparator.gc)
save v(cmp_others) v(xothers.col) v(xothers.xcomparator.gr) v(xothers.xcomparator.gc)
tran 1n $&line_end 0 2n
write channel.raw
rusage all
.endc
.end
