* pad and ESD clamps
.subckt pad pad rx vdd vss

* ESD clamps
* Gate-grounded NMOS and gate-tied PMOS, twelve 10 um fingers each at L=0.5. The
* kit's pw2nd and pd2nw junction diodes were dropped here because their model
* made every lane transient with the lossy line stall on timestep control.
xesdn pad vss vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.5 nf=12 ad=39 as=39 pd=90 ps=90
xesdp pad vdd vdd vdd sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=39 as=39 pd=90 ps=90

* pad metal
* Trimmed so that pad, clamps and metal come to 200 fF at tt with the pad at VDD/4.
cw_pad pad vss 64f

* series resistor to the receiver, 4.8 ohm at tt
* Only the receiver's gates sit behind it. The driver and the termination join the bond
* pad ahead of it, because the replica holds no copy of it and 4 to 6 ohm on top of a
* calibrated 50 ohm leg puts the pad's V/I above 55 ohm. txout's ballasts guard its drains.
xrpad pad rx sky130_fd_pr__res_generic_po w=8 l=0.8

.ends pad
