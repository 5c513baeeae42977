* txout output stage
.subckt txout ev od evp odp ck ckb tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss

* gate the clock while oe is low
* The enable latch is open while ck is low, so both NANDs switch only while their
* clock input holds them high. ck_g is ck through a NAND and an inverter and ckb_g is
* ckb through an inverter and a NAND, so each edge of the pair passes one rising and
* one falling stage of the same kind. A NOR on ckb left ckb_g 56 ps behind ck_g at
* ss_hot. The gate stops with ck_g low and ckb_g high.
xenl oe_t en_l ck ckb vdd vss txout_latch
xgck ck en_l ck_n vdd vss txout_nand2 wn=8.5 wp=9.5
xick ckb ck_i vdd vss txout_inv wn=5.75 wp=15.5
* Each line carries about 125 to 135 fF of drawn wire and 110 fF of mux and retimer
* gates. ck_g's rise and ckb_g's fall open the even half, so their drivers' pull-up and
* pull-down set the even bit's length. With xgck's NMOS at 8, xick's PMOS at 13.5 and
* xbck's at 22.5 the first drawing's even bit was 9 ps short at ss_cold, and the
* strobe's high pulse was lost at dly 63. At 8.5, 15.5 and 24 it was 504 ps.
xbck ck_n ck_g vdd vss txout_inv wn=13.5 wp=24
* On the island ckb_g carries 10 fF more than ck_g. xbckb at 22.6/35.4 puts the even
* bit at 499.5 ps at ss_cold; 21/37 took it to 494.8 ps and the pad skew to +17.2 ps.
xbckb ck_i en_l ckb_g vdd vss txout_nand2 wn=22.6 wp=35.4

* retime the four streams
* ev and evp wait in latches that open while ck is low, so ser8's launch on the rising
* edge has the whole period before the mux selects them. od and odp pass flops on the
* rising edge and are selected half a period later. ser8 launches on ck while the
* retimers close on ck_g, which trails ck by the clock gate's delay, so each retimer
* takes its stream through two inverters (0.42/0.84, then 1.5/3 to drive the clocked
* input) to hold it past the closing edge: 135 ps of hold at ff_cold on the island.
xrev ev ev_r ck_g ckb_g vdd vss txout_retime_latch
xrevp evp evp_r ck_g ckb_g vdd vss txout_retime_latch
xrod od od_r ck_g ckb_g vdd vss txout_retime_flop
xrodp odp odp_r ck_g ckb_g vdd vss txout_retime_flop

* annotate the bundle's wiring
* Each cw_ line holds the sum of the extraction's capacitors on its net, coupling
* included, from the drawing of commit 6bf1d81.
cw_ck_g ck_g vss 124.3f
cw_ckb_g ckb_g vss 134.3f
cw_ev_r ev_r vss 70.1f
cw_od_r od_r vss 72.8f
cw_evp_r evp_r vss 70.2f
cw_odp_r odp_r vss 75.6f
cw_ev ev vss 2.7f
cw_od od vss 2.7f
cw_evp evp vss 2.7f
cw_odp odp vss 2.6f
cw_ck ck vss 11.8f
cw_ckb ckb vss 13.5f
cw_en_l en_l vss 24.1f
cw_ck_n ck_n vss 12.8f
cw_ck_i ck_i vss 16.3f

* build the 33, 8, 4, 2 and 1 unit branches
xb33 ev_r od_r evp_r odp_r ck_g ckb_g vss vdd oe_t hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout_branch units=33
xb8 ev_r od_r evp_r odp_r ck_g ckb_g tap3_t tap3_b oe_t hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout_branch units=8
xb4 ev_r od_r evp_r odp_r ck_g ckb_g tap2_t tap2_b oe_t hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout_branch units=4
xb2 ev_r od_r evp_r odp_r ck_g ckb_g tap1_t tap1_b oe_t hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout_branch units=2
xb1 ev_r od_r evp_r odp_r ck_g ckb_g tap0_t tap0_b oe_t hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout_branch units=1
cw_oe_t oe_t vss 96.5f
cw_hz hz vss 78.5f

* annotate the pad strap and the control and tap lines, from the same extraction
cw_pad pad vss 373.7f
cw_gp0 gp0 vss 111.8f
cw_gp1 gp1 vss 150.6f
cw_gp2 gp2 vss 170f
cw_gp3 gp3 vss 310.6f
cw_vctlp vctlp vss 131.4f
cw_gn0 gn0 vss 123.7f
cw_gn1 gn1 vss 148.9f
cw_gn2 gn2 vss 199.2f
cw_gn3 gn3 vss 298.9f
cw_gn4 gn4 vss 493.4f
cw_vctln vctln vss 174.6f
cw_tap0_t tap0_t vss 13.2f
cw_tap0_b tap0_b vss 14.8f
cw_tap1_t tap1_t vss 14.5f
cw_tap1_b tap1_b vss 15.6f
cw_tap2_t tap2_t vss 13.8f
cw_tap2_b tap2_b vss 12.2f
cw_tap3_t tap3_t vss 14.1f
cw_tap3_b tap3_b vss 11.3f
.ends txout

* latch transparent while c is low, inverted output
* A clocked inverter takes the stream in, so m is driven from the latch's own supply.
* Through a transmission gate, m charged from ser8's 5 kohm output and the extracted
* latch opened 480 ps before ev_r moved at ss_cold.
.subckt txout_retime_latch d y c cb vdd vss
xdelay d da vdd vss txout_inv wn=0.42 wp=0.84
xdelay2 da db vdd vss txout_inv wn=1.5 wp=3
xin db m cb c vdd vss txout_tinv wn=2 wp=4
xinv m mb vdd vss txout_inv wn=3 wp=6
xhold mb m c cb vdd vss txout_tinv wn=0.42 wp=0.84
* 12/24 for the bundle's wire and five mux inputs, about 180 fF drawn
xout mb y vdd vss txout_inv wn=12 wp=24
* extraction of commit 6bf1d81, mean of xrev and xrevp
cw_da da vss 3.9f
cw_db db vss 4.9f
cw_m m vss 9.6f
cw_mb mb vss 10.2f
.ends txout_retime_latch

* flop on rising c, inverted output
* The slave's clocked inverter drives the output stage straight from m, so ck_g reaches
* od_r through two stages. The transmission-gate slave behind the 0.84 um master took
* 470 ps from ck_g to od_r on the extraction at ss_cold.
.subckt txout_retime_flop d y c cb vdd vss
xdelay d da vdd vss txout_inv wn=0.42 wp=0.84
xdelay2 da db vdd vss txout_inv wn=1.5 wp=3
xin db m cb c vdd vss txout_tinv wn=1 wp=2
xmaster m mb vdd vss txout_inv wn=0.84 wp=1.68
xmhold mb m c cb vdd vss txout_tinv wn=0.42 wp=0.84
xpass m s c cb vdd vss txout_tinv wn=4 wp=8
xslave s q vdd vss txout_inv wn=0.42 wp=0.84
xshold q s cb c vdd vss txout_tinv wn=0.42 wp=0.84
xout s y vdd vss txout_inv wn=12 wp=24
* extraction of commit 6bf1d81, mean of xrod and xrodp
cw_da da vss 3.9f
cw_db db vss 4.4f
cw_m m vss 11.9f
cw_mb mb vss 4.4f
cw_s s vss 15.5f
cw_q q vss 4.4f
.ends txout_retime_flop

* enable latch, transparent while c is low
.subckt txout_latch d q c cb vdd vss
xin d m cb c vdd vss txout_tg wn=0.42 wp=0.42
xinv m mb vdd vss txout_inv wn=0.42 wp=0.84
xhold mb m c cb vdd vss txout_tinv wn=0.42 wp=0.84
xout mb q vdd vss txout_inv wn=1 wp=2
* extraction of commit 6bf1d81
cw_m m vss 8.7f
cw_mb mb vss 6.3f
.ends txout_latch

* branch of identical units
* Sizes scale with the unit count plus four units for the wiring of the predriver and
* the feed into the array. The mux and the first two predriver stages of the 1, 2, 4
* and 8-unit branches are sized as for 11 units, because d's own wiring on the island
* (16 to 18 fF) is the same in every small branch. A front of 12/33 (as for 8 units)
* put xb8's d at 114 ps at the slow corners and 15/33 at 110 ps, for 0.2% UI more jitter.
.subckt txout_branch ev_r od_r evp_r odp_r ck_g ckb_g tap tap_b oe hz gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss units=1
.param front={(max(units, 11)+4)/33} last={(units+4)/33}

* select the pair of the tap bit
* Each stream reaches its mux through wire alone and only d switches at full rate.
xmux ev_r od_r evp_r odp_r ck_g ckb_g tap tap_b d vdd vss txout_cmux wn={8*front} wp={24*front}
+ wae={36.6*(units == 33) + 18.9*(units == 8) + 17.8*(units == 4) + 17.5*(units == 2) + 18*(units == 1)}
+ wao={32.5*(units == 33) + 17.3*(units == 8) + 16.9*(units == 4) + 15.8*(units == 2) + 15.6*(units == 1)}

* drive the pull-up switches
* The pad's fall follows the pull-up turning off, because the far-end termination
* pulls the pad low by itself. The off edge (pu1 up, pu2 down, pug up) therefore sets
* the pad's rise against fall skew at both slow corners. Scaling the off-edge devices
* by 1.3 moves the skew by about 36 ps at ss_hot and ss_cold alike, while the pull-down's
* off edge moves it half as much again at ss_cold as at ss_hot. On the island the
* off edge stands at 0.928 of its one-ended size (xpu1's PMOS, xpu2's NMOS, xpu3's PMOS).
xpu1 d oe pu1 vdd vss txout_nand2 wn={4.8*front} wp={4.94*front}
xpu2 pu1 pu2 vdd vss txout_inv wn={9.35*front} wp={19.2*front}
xpu3 pu2 pug vdd vss txout_inv wn={max(0.42, 32*last)} wp={max(0.84, 90.05*last)}

* drive the pull-down switches
* The off edge (pd1 down, pd2 up, pdg down) trails the pull-up's on edge and so shapes
* the pad's rise.
xpd1 d oe hz pd1 vdd vss txout_aoi21 wn={5.42*front} wp={10*front}
xpd2 pd1 pd2 vdd vss txout_inv wn={8*front} wp={14.48*front}
xpd3 pd2 pdg vdd vss txout_inv wn={max(0.42, 17.36*last)} wp={max(0.84, 64*last)}

* annotate the branch's wiring
* Extraction of commit 6bf1d81, for the 33, 8, 4, 2 and 1 unit branches in turn.
cw_d d vss {(units == 33 ? 26.5 : units == 8 ? 18 : units == 4 ? 16.6 : units == 2 ? 16 : 16)*1f}
cw_pu1 pu1 vss {(units == 33 ? 13 : units == 8 ? 9.6 : units == 4 ? 9 : units == 2 ? 8.4 : 8)*1f}
cw_pu2 pu2 vss {(units == 33 ? 20.5 : units == 8 ? 11.3 : units == 4 ? 9.4 : units == 2 ? 8.3 : 8)*1f}
cw_pd1 pd1 vss {(units == 33 ? 16.4 : units == 8 ? 9.3 : units == 4 ? 8.8 : units == 2 ? 9.8 : 9.2)*1f}
cw_pd2 pd2 vss {(units == 33 ? 18.6 : units == 8 ? 10.3 : units == 4 ? 8.9 : units == 2 ? 7.6 : 6.7)*1f}
cw_pug pug vss {(units == 33 ? 152.1 : units == 8 ? 49.8 : units == 4 ? 23.3 : units == 2 ? 27.5 : 13.5)*1f}
cw_pdg pdg vss {(units == 33 ? 127.1 : units == 8 ? 43.7 : units == 4 ? 20.6 : units == 2 ? 22 : 9.9)*1f}

* attach the units
xunit pad pug pdg gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss txout_unit units={units}
.ends txout_branch

* clocked 2:1 mux with static pair select
* The tap bit enables one tri-state inverter of each half, so the node before each
* transmission gate is always driven. Clocked inverters with the clock device at d left
* the off side's inner node floating, and its charge moved d's edges by 25 ps with the
* previous bits at ss_cold. The gates' PMOS are 2.5 times the NMOS, down from 3.5, to take
* clock off ck_g and ckb_g, and the tri-state PMOS are 3 times the NMOS to give d back the
* rise that the smaller gates took.
.subckt txout_cmux ev_r od_r evp_r odp_r ck_g ckb_g tap tap_b d vdd vss wn=1 wp=2 wae=5 wao=5
xse ev_r a_e tap_b tap vdd vss txout_tinv wn={wn} wp={wp}
xsep evp_r a_e tap tap_b vdd vss txout_tinv wn={wn} wp={wp}
xso od_r a_o tap_b tap vdd vss txout_tinv wn={wn} wp={wp}
xsop odp_r a_o tap tap_b vdd vss txout_tinv wn={wn} wp={wp}
xte a_e d ck_g ckb_g vdd vss txout_tg wn={wn} wp={2.5*wn}
xto a_o d ckb_g ck_g vdd vss txout_tg wn={wn} wp={2.5*wn}
* each half's inner node, in fF, given by the branch from the extraction
cw_a_e a_e vss {wae*1f}
cw_a_o a_o vss {wao*1f}
.ends txout_cmux

* one 2.4 k unit pair
* Every device is drawn as fingers of one size (1.15 um P and 0.5 um N control fingers,
* 4 and 2 um switch fingers), so the schematic, the replica and the drawing share
* model bins. Each device takes m because ngspice drops an m given on the subckt
* instance of these kit devices.
.subckt txout_unit pad pug pdg gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss units=1

* place the pull-up fingers at vddq
* The control fingers sit at the supply and the switch sits between them and the
* ballast. With the switch at the supply, each edge swung the finger sources by about
* a volt and the kick on the control lines took over 500 ps to settle. Low-Vt fingers
* keep the overdrive at ss_cold, where the standard PMOS leaves under 0.8 V.
* A base of four fingers keeps one coarse step within a sixth of the unit's control
* conductance, so the fine range spans about two coarse steps at the lowest code.
* base of 4 fingers plus 1, 2, 4 and 8
xcp0 up1 vctlp vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={4*units}
xcp1 up1 gp0 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={units}
xcp2 up1 gp1 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={2*units}
xcp3 up1 gp2 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={4*units}
xcp4 up1 gp3 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={8*units}
* switch about a tenth of the unit
xsp up2 pug up1 vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={4*units}
cw_up1 up1 vss {8.9*units*1f}
cw_up2 up2 vss {5.4*units*1f}

* add the ballasts at the pad
* 1.45 k for the pull-up, 60% of the unit. The pull-down's is 1.5 k, which takes the
* control device's share down and with it the bend of the V/I at the low-resistor corners.
xrp up2 pad vss sky130_fd_pr__res_high_po w=1 l=3.3 m={units}
xrn pad dn2 vss sky130_fd_pr__res_high_po w=1 l=3.45 m={units}

* place the pull-down fingers at ground
* Low-Vt fingers 1 um long stay deeper in triode than standard ones at 0.5 um. The
* calibrated pull-down spreads 5.9 ohm over its three pad levels at ss, 1.71 V, -40 C
* with low passives, against 10.6 ohm on the standard fingers.
* The 0.5 um fingers need a fifth code bit to reach ss_hot from a base of five fingers.
* switch about a twentieth of the unit
xsn dn2 pdg dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*units}
* base of 5 fingers plus 1, 2, 4, 8 and 16
xcn0 dn1 vctln vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={5*units}
xcn1 dn1 gn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units}
xcn2 dn1 gn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={2*units}
xcn3 dn1 gn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={4*units}
xcn4 dn1 gn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={8*units}
xcn5 dn1 gn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={16*units}
cw_dn1 dn1 vss {19.7*units*1f}
cw_dn2 dn2 vss {4.5*units*1f}
.ends txout_unit

.subckt txout_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txout_inv

* transmission gate, on while c is high
.subckt txout_tg a b c cb vdd vss wn=0.42 wp=0.42
xn a c b vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a cb b vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txout_tg

* tri-state inverter, drives while en is high
.subckt txout_tinv a y en en_b vdd vss wn=1 wp=2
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
