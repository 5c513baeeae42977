* output stage control
.subckt txctl tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 oe odt vctlp vctln tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 gn4 vddq vdd vss

* buffer the tap code
xtb0 tap0 tap0_b vdd vss txctl_inv wn=0.5 wp=1
xtb1 tap1 tap1_b vdd vss txctl_inv wn=0.5 wp=1
xtb2 tap2 tap2_b vdd vss txctl_inv wn=0.5 wp=1
xtb3 tap3 tap3_b vdd vss txctl_inv wn=0.5 wp=1
xtt0 tap0_b tap0_t vdd vss txctl_inv wn=0.5 wp=1
xtt1 tap1_b tap1_t vdd vss txctl_inv wn=0.5 wp=1
xtt2 tap2_b tap2_t vdd vss txctl_inv wn=0.5 wp=1
xtt3 tap3_b tap3_t vdd vss txctl_inv wn=0.5 wp=1

* decode oe and odt
* hz is high only for oe=0 and odt=0, and it parks both switch gates off.
xoeb oe oe_b vdd vss txctl_inv wn=0.5 wp=1
xoet oe_b oe_t vdd vss txctl_inv wn=1 wp=2
xodb odt odt_b vdd vss txctl_inv wn=0.5 wp=1
xodt odt_b odt_t vdd vss txctl_inv wn=0.5 wp=1
xhz oe_t odt_t hz vdd vss txctl_nor2 wn=0.5 wp=2

* switch the coarse finger gates
xzcu0 zcu0 vctlp gp0 vddq vdd vss txctl_zpsw
xzcu1 zcu1 vctlp gp1 vddq vdd vss txctl_zpsw
xzcu2 zcu2 vctlp gp2 vddq vdd vss txctl_zpsw
xzcu3 zcu3 vctlp gp3 vddq vdd vss txctl_zpsw
xzcd0 zcd0 vctln gn0 vdd vss txctl_znsw
xzcd1 zcd1 vctln gn1 vdd vss txctl_znsw
xzcd2 zcd2 vctln gn2 vdd vss txctl_znsw
xzcd3 zcd3 vctln gn3 vdd vss txctl_znsw
xzcd4 zcd4 vctln gn4 vdd vss txctl_znsw

* decouple the control lines
* Each finger drain swings a few hundred millivolts per edge and couples into its
* gate line. A local MIM capacitor to the finger's source supply holds the line.
* 3.2 pF each, 6.4 pF on the 8-finger and 8 pF on the 16-finger pull-down lines, over
* twice the gate of each line
xdcp vctlp vddq sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgp0 gp0 vddq sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgp1 gp1 vddq sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgp2 gp2 vddq sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgp3 gp3 vddq sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdcn vctln vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgn0 gn0 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgn1 gn1 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgn2 gn2 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
xdgn3 gn3 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=80
xdgn4 gn4 vss sky130_fd_pr__cap_mim_m3_1 w=40 l=100

* estimate the leaf's own wiring
* The lines run on into the drawn output stage, whose share comes from its extraction.
cw_oe_t oe_t vss 10f
cw_hz hz vss 10f
cw_gp0 gp0 vss 10f
cw_gp1 gp1 vss 10f
cw_gp2 gp2 vss 10f
cw_gp3 gp3 vss 10f
cw_gn0 gn0 vss 10f
cw_gn1 gn1 vss 10f
cw_gn2 gn2 vss 10f
cw_gn3 gn3 vss 10f
cw_gn4 gn4 vss 10f
cw_vctlp vctlp vss 10f
cw_vctln vctln vss 10f
.ends txctl

* pull-up finger gate, vctlp or off at vddq
.subckt txctl_zpsw z vctlp g vddq vdd vss
xb z z_b vdd vss txctl_inv wn=0.5 wp=1
xt z_b z_t vdd vss txctl_inv wn=0.5 wp=1
xn vctlp z_t g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vctlp z_b g vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff g z_t vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends txctl_zpsw

* pull-down finger gate, vctln or off at ground
.subckt txctl_znsw z vctln g vdd vss
xb z z_b vdd vss txctl_inv wn=0.5 wp=1
xt z_b z_t vdd vss txctl_inv wn=0.5 wp=1
xn vctln z_t g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vctln z_b g vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff g z_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends txctl_znsw

.subckt txctl_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txctl_inv

.subckt txctl_nor2 a b y vdd vss wn=0.5 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txctl_nor2
