* bench pixel
* The VRST source, the boosted reset driver and the transfer current are
* behavioural bench-side idealisations. The FD capacitor and the reset switch
* are kit devices.
.subckt pixel vdd vss fd pixrst_in tx_in vboost qsig=0 ttx=200n

* FLOATING DIFFUSION
xcfd fd vss sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1    $ 5 fF, the follower gate adds its own

* RESET TO VRST
vrst vdd vrst 0.35
rrst vrst vrst_pix 100
brst_drive rst_drive vss v = v(vboost,vss) * (0.5 + 0.5*tanh((v(pixrst_in,vss) - 0.5*v(vdd,vss))/0.02))
rrst_gate rst_drive rst_gate 2k
xrst vrst_pix rst_gate fd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* CHARGE TRANSFER
* Removes qsig from FD while TX is high for ttx, so the bench sets ttx to its TX pulse width.
btransfer fd vss i = qsig/ttx * (0.5 + 0.5*tanh((v(tx_in,vss) - 0.5*v(vdd,vss))/0.02))
.ends

* bench pixel of the line decks, whose TX comes from the logic
* A TX edge from the logic can land up to a time step late, so a transfer current that ran for
* the whole pulse would move a charge that follows the simulator. The pinned photodiode empties
* instead: each pulse moves qsig, at a rate that completes it in nine tenths of ttx.
.subckt pixel_line vdd vss fd pixrst_in tx_in vboost qsig=0 ttx=200n

* FLOATING DIFFUSION
xcfd fd vss sky130_fd_pr__cap_mim_m3_1 W=1.6 L=1.6 MF=1 m=1    $ 5 fF, the follower gate adds its own

* RESET TO VRST
vrst vdd vrst 0.35
rrst vrst vrst_pix 100
brst_drive rst_drive vss v = v(vboost,vss) * (0.5 + 0.5*tanh((v(pixrst_in,vss) - 0.5*v(vdd,vss))/0.02))
rrst_gate rst_drive rst_gate 2k
xrst vrst_pix rst_gate fd vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69

* CHARGE TRANSFER
* moved holds the charge of the present pulse, 1 V a femtocoulomb, and clears while TX is low.
brate rate vss v = qsig/(0.9*ttx) * (0.5 + 0.5*tanh((v(tx_in,vss) - 0.5*v(vdd,vss))/0.02))
+ * (0.5 + 0.5*tanh((qsig - 1e-15*v(moved,vss))/(1e-3*qsig + 1e-21)))
btransfer fd vss i = v(rate,vss)
bmoved vss moved i = v(rate,vss)
cmoved moved vss 1f
bclear moved vss i = v(moved,vss)/1meg * (0.5 - 0.5*tanh((v(tx_in,vss) - 0.5*v(vdd,vss))/0.02))
.ends
