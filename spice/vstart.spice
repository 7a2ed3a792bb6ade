* VSTART reference, off-chip source to four on-chip straps
.subckt vstart_ref vstart1 vstart2 vstart3 vstart4 vss

* BOARD
vref source vss 1.0
rsource source board 10
cboard board vss 100n
lbond board pad 1n
cpad pad vss 1p                 $ pad and ESD, estimate

* STRAPS
* One met4 strap a ramp, 2 um by 900 um (21 ohm), so that a reset on one ramp
* draws no current through another ramp's strap.
rstrap1 pad vstart1 sky130_fd_pr__res_generic_m4 W=2 L=900
rstrap2 pad vstart2 sky130_fd_pr__res_generic_m4 W=2 L=900
rstrap3 pad vstart3 sky130_fd_pr__res_generic_m4 W=2 L=900
rstrap4 pad vstart4 sky130_fd_pr__res_generic_m4 W=2 L=900
cstrap1 vstart1 vss 0.3p        $ wire estimate
cstrap2 vstart2 vss 0.3p        $ wire estimate
cstrap3 vstart3 vss 0.3p        $ wire estimate
cstrap4 vstart4 vss 0.3p        $ wire estimate

* DECOUPLING AT THE GENERATOR
* Without it the bond wire and the pad ring near 3.4 GHz each time a reset switch opens, lightly
* damped, and a ramp's reset draws its charge through the bond wire. Each strap ends in its own
* 20 pF, so the strap damps the ring and the reset charge comes from beside the switch.
xdecap1 vstart1 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap2 vstart2 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap3 vstart3 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
xdecap4 vstart4 vss sky130_fd_pr__cap_mim_m3_1 W=100 L=100 MF=1 m=1
.ends
