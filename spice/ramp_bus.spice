* Ramp bus, 3.2 mm of met4 a ramp with VSS shields between the lines
.subckt ramp_bus gen1 gen2 gen3 gen4 far1 far2 far3 far4 vss

* LINES
* Each line is 4 um wide in four 800 um segments (9.2 ohm each) with about 1 pF to the
* shields and substrate. The shields leave about 2 fF between neighbouring ramps.
rbus1_1 gen1 bus1_1 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus1_2 bus1_1 bus1_2 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus1_3 bus1_2 bus1_3 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus1_4 bus1_3 far1 sky130_fd_pr__res_generic_m4 W=4 L=800
cbus1_0 gen1 vss 0.125p         $ wire estimate
cbus1_1 bus1_1 vss 0.25p
cbus1_2 bus1_2 vss 0.25p
cbus1_3 bus1_3 vss 0.25p
cbus1_4 far1 vss 0.125p

rbus2_1 gen2 bus2_1 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus2_2 bus2_1 bus2_2 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus2_3 bus2_2 bus2_3 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus2_4 bus2_3 far2 sky130_fd_pr__res_generic_m4 W=4 L=800
cbus2_0 gen2 vss 0.125p         $ wire estimate
cbus2_1 bus2_1 vss 0.25p
cbus2_2 bus2_2 vss 0.25p
cbus2_3 bus2_3 vss 0.25p
cbus2_4 far2 vss 0.125p

rbus3_1 gen3 bus3_1 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus3_2 bus3_1 bus3_2 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus3_3 bus3_2 bus3_3 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus3_4 bus3_3 far3 sky130_fd_pr__res_generic_m4 W=4 L=800
cbus3_0 gen3 vss 0.125p         $ wire estimate
cbus3_1 bus3_1 vss 0.25p
cbus3_2 bus3_2 vss 0.25p
cbus3_3 bus3_3 vss 0.25p
cbus3_4 far3 vss 0.125p

rbus4_1 gen4 bus4_1 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus4_2 bus4_1 bus4_2 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus4_3 bus4_2 bus4_3 sky130_fd_pr__res_generic_m4 W=4 L=800
rbus4_4 bus4_3 far4 sky130_fd_pr__res_generic_m4 W=4 L=800
cbus4_0 gen4 vss 0.125p         $ wire estimate
cbus4_1 bus4_1 vss 0.25p
cbus4_2 bus4_2 vss 0.25p
cbus4_3 bus4_3 vss 0.25p
cbus4_4 far4 vss 0.125p

* COUPLING
ccouple12_1 bus1_1 bus2_1 0.5f          $ wire estimate over the shield
ccouple12_2 bus1_2 bus2_2 0.5f
ccouple12_3 bus1_3 bus2_3 0.5f
ccouple12_4 far1 far2 0.5f
ccouple23_1 bus2_1 bus3_1 0.5f          $ wire estimate over the shield
ccouple23_2 bus2_2 bus3_2 0.5f
ccouple23_3 bus2_3 bus3_3 0.5f
ccouple23_4 far2 far3 0.5f
ccouple34_1 bus3_1 bus4_1 0.5f          $ wire estimate over the shield
ccouple34_2 bus3_2 bus4_2 0.5f
ccouple34_3 bus3_3 bus4_3 0.5f
ccouple34_4 far3 far4 0.5f
.ends
