* dqsdly strobe delay line

* delay stage with two load slots
.subckt dqsdly_stage in out n0 p0 n1 p1 vdd vss
xmn drive in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp drive in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
* about 6.5 k, most of the stage resistance
* Poly and gate oxide spread far less over the corners than the transistors do, so the step is set
* by this resistor and the gate loads below. That keeps the ss to ff step ratio near 1.5.
xr drive out vss sky130_fd_pr__res_high_po w=0.5 l=9

* gate loads, one code unit a slot
* A slot is on when its NMOS side is low and its PMOS side high. The PMOS half takes its charge
* near the top rail and the NMOS half near the bottom, so rising and falling edges slow alike.
xc0n n0 out n0 vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
xc0p p0 out p0 vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
xc1n n1 out n1 vss sky130_fd_pr__nfet_01v8 w=0.44 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
xc1p p1 out p1 vdd sky130_fd_pr__pfet_01v8 w=0.44 l=0.5 ad=0.13 as=0.13 pd=1.46 ps=1.46
.ends dqsdly_stage

* side nets of one code bit
* Every load on the bit draws its channel charge through these drivers. Narrow ones shared that
* impedance between stages and nearly doubled the step at the code 31 to 32 carry, so they are wide.
.subckt dqsdly_bit in nside pside vdd vss
xm1n mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm1p mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm2n pside mid vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2p pside mid vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm3n nside pside vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3p nside pside vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends dqsdly_bit

* input buffer
.subckt dqsdly_input in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends dqsdly_input

.subckt dqsdly dqs dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd vss

* code bits
xb0 dly0 n0 p0 vdd vss dqsdly_bit
xb1 dly1 n1 p1 vdd vss dqsdly_bit
xb2 dly2 n2 p2 vdd vss dqsdly_bit
xb3 dly3 n3 p3 vdd vss dqsdly_bit
xb4 dly4 n4 p4 vdd vss dqsdly_bit
xb5 dly5 n5 p5 vdd vss dqsdly_bit
cw_n4 n4 vss 3f
cw_p4 p4 vss 3f
cw_n5 n5 vss 5f
cw_p5 p5 vss 5f

* input buffer
xin dqs a0 vdd vss dqsdly_input

* delay stages
* Bit 5 has one slot on every stage and the lower bits share the second slots. Each bit is split
* evenly between odd and even nodes, so its delay falls equally on rising and falling edges.
xs0 a0 a1 n5 p5 n4 p4 vdd vss dqsdly_stage
xs1 a1 a2 n5 p5 n4 p4 vdd vss dqsdly_stage
xs2 a2 a3 n5 p5 n3 p3 vdd vss dqsdly_stage
xs3 a3 a4 n5 p5 n3 p3 vdd vss dqsdly_stage
xs4 a4 a5 n5 p5 n4 p4 vdd vss dqsdly_stage
xs5 a5 a6 n5 p5 n4 p4 vdd vss dqsdly_stage
xs6 a6 a7 n5 p5 n2 p2 vdd vss dqsdly_stage
xs7 a7 a8 n5 p5 n2 p2 vdd vss dqsdly_stage
xs8 a8 a9 n5 p5 n4 p4 vdd vss dqsdly_stage
xs9 a9 a10 n5 p5 n4 p4 vdd vss dqsdly_stage
xs10 a10 a11 n5 p5 n3 p3 vdd vss dqsdly_stage
xs11 a11 a12 n5 p5 n3 p3 vdd vss dqsdly_stage
xs12 a12 a13 n5 p5 n4 p4 vdd vss dqsdly_stage
xs13 a13 a14 n5 p5 n4 p4 vdd vss dqsdly_stage
xs14 a14 a15 n5 p5 n1 p1 vdd vss dqsdly_stage
xs15 a15 a16 n5 p5 n1 p1 vdd vss dqsdly_stage
xs16 a16 a17 n5 p5 n4 p4 vdd vss dqsdly_stage
xs17 a17 a18 n5 p5 n4 p4 vdd vss dqsdly_stage
xs18 a18 a19 n5 p5 n3 p3 vdd vss dqsdly_stage
xs19 a19 a20 n5 p5 n3 p3 vdd vss dqsdly_stage
xs20 a20 a21 n5 p5 n4 p4 vdd vss dqsdly_stage
xs21 a21 a22 n5 p5 n4 p4 vdd vss dqsdly_stage
xs22 a22 a23 n5 p5 n2 p2 vdd vss dqsdly_stage
xs23 a23 a24 n5 p5 n2 p2 vdd vss dqsdly_stage
xs24 a24 a25 n5 p5 n4 p4 vdd vss dqsdly_stage
xs25 a25 a26 n5 p5 n4 p4 vdd vss dqsdly_stage
xs26 a26 a27 n5 p5 n3 p3 vdd vss dqsdly_stage
xs27 a27 a28 n5 p5 n3 p3 vdd vss dqsdly_stage
xs28 a28 a29 n5 p5 n4 p4 vdd vss dqsdly_stage
xs29 a29 a30 n5 p5 n4 p4 vdd vss dqsdly_stage
xs30 a30 a31 n5 p5 n0 p0 vdd vss dqsdly_stage
* spare load held off to match the other nodes
xs31 a31 a32 n5 p5 vdd vss vdd vss dqsdly_stage

* edge restore
* The PMOS is wide to square the duty cycle of the slow last node.
xrn b a32 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp b a32 vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.75 as=0.75 pd=5.78 ps=5.78

* phase split
* The pass gate stands in for the inverter of the other branch to keep ckr and ckf aligned.
xpn c1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpp c1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xtn b vdd c2 vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xtp b vss c2 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* clock drivers
xdrn ckr c1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrp ckr c1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdfn ckf c2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdfp ckf c2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ckr ckr vss 20f
cw_ckf ckf vss 20f
.ends dqsdly
