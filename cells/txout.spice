* txout output stage
.subckt txout ev od evp odp ck ckb tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss

* buffer the data inputs
* The post streams get one inversion less than the main streams. The muxes then
* hand over X[n] inverted and X[n-1] true, and a single selector stage gives each
* branch its polarity at equal delay.
* 2/4 and 4/8 because the drawn mux block's wiring left the ev_t edge reaching the
* mux after ck at ss_hot with 1/2 and 2/4.
xinev ev ev_b vdd vss txout_inv wn=2 wp=4
xinod od od_b vdd vss txout_inv wn=2 wp=4
xinevp evp evp_b vdd vss txout_inv wn=2 wp=4
xinodp odp odp_b vdd vss txout_inv wn=2 wp=4
xbfev ev_b ev_t vdd vss txout_inv wn=4 wp=8
xbfod od_b od_t vdd vss txout_inv wn=4 wp=8

* select ev and evp while ck is high
xmxne ev_t ck ckb xn_b vdd vss txout_tinv wn=6 wp=12
xmxno od_t ckb ck xn_b vdd vss txout_tinv wn=6 wp=12
xmxpe evp_b ck ckb xp_t vdd vss txout_tinv wn=6 wp=12
xmxpo odp_b ckb ck xp_t vdd vss txout_tinv wn=6 wp=12

* build the 33, 8, 4, 2 and 1 unit branches
xb33 xn_b xp_t vss vdd oe_t hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss txout_branch units=33
xb8 xn_b xp_t tap3_t tap3_b oe_t hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss txout_branch units=8
xb4 xn_b xp_t tap2_t tap2_b oe_t hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss txout_branch units=4
xb2 xn_b xp_t tap1_t tap1_b oe_t hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss txout_branch units=2
xb1 xn_b xp_t tap0_t tap0_b oe_t hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss txout_branch units=1
.ends txout

* branch of identical units
* Predriver sizes scale with the unit count plus four units for the drawn wiring of
* the predriver row and the feed into the array, and stop at the minimum width.
.subckt txout_branch xn_b xp_t tap tap_b oe hz gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln pad vddq vdd vss units=1

* pick X[n] or the inverted X[n-1]
* Held at 1 um N and 2 um P at least, because the 1-unit branch's minimum selector
* gave its d node a 106 to 119 ps time constant at the slow corners.
xsmain xn_b tap_b tap d vdd vss txout_tinv wn={max(1, 5*(units+4)/33)} wp={max(2, 10*(units+4)/33)}
xspost xp_t tap tap_b d vdd vss txout_tinv wn={max(1, 5*(units+4)/33)} wp={max(2, 10*(units+4)/33)}

* drive the pull-up switches
* fanout about four into 16 um switches per unit
* The pad's fall follows the pull-up turning off, because the far-end termination
* pulls the pad low by itself. The off edge (pu1 up, pu2 down, pug up) is therefore
* the one that sets the pad's rise against fall skew at both slow corners.
* The off-edge widths are centred between ss_hot and ss_cold. A 0.4 um change of
* the NAND PMOS, with the others in proportion, moves the skew by about 10 ps.
xpu1 d oe pu1 vdd vss txout_nand2 wn={max(0.84, 6*(units+4)/33)} wp={max(0.84, 5.7*(units+4)/33)}
xpu2 pu1 pu2 vdd vss txout_inv wn={max(0.42, 10.8*(units+4)/33)} wp={max(0.84, 24*(units+4)/33)}
xpu3 pu2 pug vdd vss txout_inv wn={max(0.42, 40*(units+4)/33)} wp={max(0.84, 104*(units+4)/33)}

* drive the pull-down switches
* The off edge (pd1 down, pd2 up, pdg down) trails the pull-up's on edge and so
* shapes the pad's rise. Its widths set the skew at ss_hot against ss_cold.
xpd1 d oe hz pd1 vdd vss txout_aoi21 wn={max(0.84, 5.65*(units+4)/33)} wp={max(0.84, 10*(units+4)/33)}
xpd2 pd1 pd2 vdd vss txout_inv wn={max(0.42, 10*(units+4)/33)} wp={max(0.84, 18.85*(units+4)/33)}
xpd3 pd2 pdg vdd vss txout_inv wn={max(0.42, 22.65*(units+4)/33)} wp={max(0.84, 80*(units+4)/33)}

* attach the units
xunit pad pug pdg gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln vddq vss txout_unit units={units}
.ends txout_branch

* one 2.4 k unit pair
* Each device takes m={units} because ngspice drops an m given on the subckt
* instance of these kit devices.
.subckt txout_unit pad pug pdg gp0 gp1 gp2 vctlp gn0 gn1 gn2 vctln vddq vss units=1

* place the pull-up fingers at vddq
* The control fingers sit at the supply and the switch sits between them and the
* ballast. With the switch at the supply, each edge swung the finger sources by
* about a volt and the kick on the control lines took over 500 ps to settle.
* Low-Vt fingers keep the overdrive at ss_cold, where the standard PMOS leaves
* under 0.8 V.
* base finger plus 1, 2 and 4, code 1 at ff_cold and 6 at ss_hot
xcp0 up1 vctlp vddq vddq sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 m={units}
xcp1 up1 gp0 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=2.3 l=0.35 ad=0.667 as=0.667 pd=5.18 ps=5.18 m={units}
xcp2 up1 gp1 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=4.6 l=0.35 ad=1.334 as=1.334 pd=9.78 ps=9.78 m={units}
xcp3 up1 gp2 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 ad=2.668 as=2.668 pd=18.98 ps=18.98 m={units}
* switch about a tenth of the unit
xsp up2 pug up1 vddq sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 m={units}

* add the ballasts at the pad
* 1.45 k each, 60% of the unit
xrp up2 pad vss sky130_fd_pr__res_high_po w=1 l=3.3 m={units}
xrn pad dn2 vss sky130_fd_pr__res_high_po w=1 l=3.3 m={units}

* place the pull-down fingers at ground
* The fingers are 0.5 um long to stay in triode with about 0.45 V across them at
* ff_cold, where a short channel saturates.
* switch about a twentieth of the unit
xsn dn2 pdg dn1 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 m={units}
* base finger plus 1, 2 and 4, code 1 at ff_cold and 6 at ss_hot
xcn0 dn1 vctln vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}
xcn1 dn1 gn0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m={units}
xcn2 dn1 gn1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={units}
xcn3 dn1 gn2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={units}
.ends txout_unit

.subckt txout_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txout_inv

* tri-state inverter, drives while en is high
.subckt txout_tinv a en en_b y vdd vss wn=1 wp=2
xn1 n1 a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 y en n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp2 y en_b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txout_tinv

.subckt txout_nand2 a b y vdd vss wn=1 wp=1
xn1 y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xn2 n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txout_nand2

* y = not(a and b or c)
.subckt txout_aoi21 a b c y vdd vss wn=1 wp=1
xna y a n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb p1 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc y c p1 vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={4*wp+0.58} ps={4*wp+0.58}
.ends txout_aoi21
