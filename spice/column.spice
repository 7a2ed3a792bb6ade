* one column: follower, comparator, selector and their input buffers
.subckt column vdda vddd vss fd rs_in az1_in az2_in sel1_in sel2_in sel3_in sel4_in
+ dum1_in dum2_in dum3_in dum4_in ramp1 ramp2 ramp3 ramp4 vbl vcl vbn vbp cmp_out eq_in

* CONTROL BUFFERS
xbuf_rs rs_in vss vss vddd vddd rs sky130_fd_sc_hd__buf_2
xbuf_az1 az1_in vss vss vddd vddd az1 sky130_fd_sc_hd__buf_2
xbuf_az2 az2_in vss vss vddd vddd az2 sky130_fd_sc_hd__buf_2
xbuf_eq eq_in vss vss vddd vddd eq sky130_fd_sc_hd__buf_2
xbuf_sel1 sel1_in vss vss vddd vddd sel1 sky130_fd_sc_hd__buf_2
xbuf_sel2 sel2_in vss vss vddd vddd sel2 sky130_fd_sc_hd__buf_2
xbuf_sel3 sel3_in vss vss vddd vddd sel3 sky130_fd_sc_hd__buf_2
xbuf_sel4 sel4_in vss vss vddd vddd sel4 sky130_fd_sc_hd__buf_2
xbuf_dum1 dum1_in vss vss vddd vddd dum1 sky130_fd_sc_hd__buf_2
xbuf_dum2 dum2_in vss vss vddd vddd dum2 sky130_fd_sc_hd__buf_2
xbuf_dum3 dum3_in vss vss vddd vddd dum3 sky130_fd_sc_hd__buf_2
xbuf_dum4 dum4_in vss vss vddd vddd dum4 sky130_fd_sc_hd__buf_2

* FOLLOWER
xfollower vdda vss fd rs vbl col vcl pixel_follower
ccol col vss 1.5p              $ wire estimate, 231 unselected pixels and the column line

* COMPARATOR
xcomparator vdda vss col rin az1 az2 vbp vbn cmp eq comparator
xbuf_cmp cmp vss vss vddd vddd cmp_out sky130_fd_sc_hd__buf_2

* SELECTOR
xselector vdda vss ramp1 ramp2 ramp3 ramp4 sel1 sel2 sel3 sel4 dum1 dum2 dum3 dum4 rin ramp_selector
.ends
