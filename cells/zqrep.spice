* zqrep calibration replica
.subckt zqrep vctlp vctln zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 zsel zck rzq zcmp vddq vdd vss

* switch the coarse finger gates
xzcu0 zcu0 vctlp gp0 vddq vdd vss zqrep_zpsw
xzcu1 zcu1 vctlp gp1 vddq vdd vss zqrep_zpsw
xzcu2 zcu2 vctlp gp2 vddq vdd vss zqrep_zpsw
xzcu3 zcu3 vctlp gp3 vddq vdd vss zqrep_zpsw
xzcd0 zcd0 vctln gn0 vdd vss zqrep_znsw
xzcd1 zcd1 vctln gn1 vdd vss zqrep_znsw
xzcd2 zcd2 vctln gn2 vdd vss zqrep_znsw
xzcd3 zcd3 vctln gn3 vdd vss zqrep_znsw
xzcd4 zcd4 vctln gn4 vdd vss zqrep_znsw
cw_gp0 gp0 vss 20f
cw_gp1 gp1 vss 20f
cw_gp2 gp2 vss 20f
cw_gp3 gp3 vss 20f
cw_gn0 gn0 vss 20f
cw_gn1 gn1 vss 20f
cw_gn2 gn2 vss 20f
cw_gn3 gn3 vss 20f
cw_gn4 gn4 vss 20f
cw_vctlp vctlp vss 30f
cw_vctln vctln vss 30f

* decode zsel
* The unit switch gates swing rail to rail like the driver's last predriver stage,
* so the replica's switches carry the same on-resistance as the driver's.
xselb zsel sel_b vdd vss zqrep_inv wn=0.5 wp=1
xselt sel_b sel_t vdd vss zqrep_inv wn=1 wp=2
cw_sel_b sel_b vss 10f
cw_sel_t sel_t vss 10f

* pull up into rzq while zsel is low
* Two units against rzq null at VDD/3, where the pull-up sits between its pad levels of
* VDD/4 and 3VDD/8, so the V/I's bend is split across the window rather than put all on
* one side of VDD/2.
xrepa rzq sel_t vss gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss zqrep_unit units=2
cw_rzq rzq vss 50f

* pull down against the pull-up while zsel is high
* Four pull-down units under two pull-up units null at VDD/3 too, so the pull-up keeps the
* operating point that it was calibrated at, and the pull-down nulls between VDD/4 and VDD/2.
xrepbu mid sel_b vss gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss zqrep_unit units=2
xrepbd mid vddq sel_t gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss zqrep_unit units=4
cw_mid mid vss 10f

* divide vddq for the two nulls
* The pull-up nulls at VDD/3 on three equal legs, which hold their ratio with the resistor
* heads at every corner. The pull-down nulls 1.2% lower (0.3293 of vddq, 49.1 ohm at VDD/3),
* because at ff_cold its V/I spans 9.2 ohm from VDD/10 to VDD/2, and a null at 50 ohm there
* puts VDD/2 above 55 ohm. Both dividers sit on vddq because the replica divides vddq, so the
* nulls do not move when vddq and vdd differ. About 40 k each, 45 uA from 1.8 V.
xrtop vddq third2 vss sky130_fd_pr__res_high_po w=1 l=40
xrmid third2 third vss sky130_fd_pr__res_high_po w=1 l=40
xrbot third vss vss sky130_fd_pr__res_high_po w=1 l=40
xrdtop vddq pdtap vss sky130_fd_pr__res_high_po w=1 l=82.68
xrdbot pdtap vss vss sky130_fd_pr__res_high_po w=1 l=40
cw_third third vss 10f
cw_pdtap pdtap vss 10f

* select the compared node
xtgan rzq sel_b cin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgap rzq sel_t cin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgbn mid sel_t cin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgbp mid sel_b cin vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_cin cin vss 10f

* hold both inputs
* Each input gets the same 0.8 pF, and the taps pass a selector like the compared
* node's, so what kick reaches the inputs is common mode.
xccin cin vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xtgun third sel_b ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgup third sel_t ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtgdn pdtap sel_t ref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtgdp pdtap sel_b ref vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcref ref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
cw_ref ref vss 10f

* preamplify
* The preamp keeps the StrongARM's kick off the inputs, whose source impedances
* differ (400 ohm at rzq, 9 k at the taps), and gives the latch some gain.
* 8 x 0.5 low-Vt pair, long enough for an offset of a few millivolts and with
* overdrive left at the 0.57 V common mode (VDD/3) at ss_cold
* 20 k loads and a 4 k tail
xpin ampn cin ptail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpref ampp ref ptail vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xrptail ptail vss vss sky130_fd_pr__res_high_po w=1 l=12
xrampn vdd ampn vss sky130_fd_pr__res_high_po w=1 l=60
xrampp vdd ampp vss sky130_fd_pr__res_high_po w=1 l=60
cw_ampn ampn vss 5f
cw_ampp ampp vss 5f

* buffer the clock
xckb zck ck_b vdd vss zqrep_inv wn=0.5 wp=1
xckt ck_b ck_t vdd vss zqrep_inv wn=2 wp=4
cw_ck_t ck_t vss 10f

* sense the preamp while ck_t is high
* ampp rises with cin, and its side pulls da down to set q.
xtail tail ck_t vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp da1 ampp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn db1 ampn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* regenerate
xcna da db da1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcnb db da db1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpa da db vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcpb db da vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge while ck_t is low
* The inner nodes are precharged too, so no charge from the last decision is left
* to bias the next one.
xpra da ck_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb db ck_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpra1 da1 ck_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprb1 db1 ck_t vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_da da vss 3f
cw_db db vss 3f

* buffer both sides with equal loads
* The NAND latch first sat on da and db directly, and its state loaded them
* unequally, which moved the threshold by 2.8 mV at ss_cold.
xbfa da set vdd vss zqrep_inv wn=0.5 wp=1
xbfb db reset vdd vss zqrep_inv wn=0.5 wp=1
cw_set set vss 2f
cw_reset reset vss 2f

* hold the decision
xsrq reset qb q vdd vss zqrep_nor2 wn=0.5 wp=2
xsrqb set q qb vdd vss zqrep_nor2 wn=0.5 wp=2
cw_q q vss 3f
cw_qb qb vss 3f

* drive zcmp
* qb gets an equal inverter load so that the latch is symmetric.
xoutb q zcmp_b vdd vss zqrep_inv wn=0.5 wp=1
xoutd qb qb_load vdd vss zqrep_inv wn=0.5 wp=1
xout zcmp_b zcmp vdd vss zqrep_inv wn=1 wp=2
cw_zcmp zcmp vss 20f
.ends zqrep

* replica unit and switches
* The replica must match the output stage device for device, so these are copies of
* txout_unit, txctl_zpsw and txctl_znsw that keep the cell standing alone.
* tests/test_cells.py compares them. The block runs sweep zqrep_unit, because the
* extracted txout holds no unit subcircuit.
* unit pair, as txout_unit
.subckt zqrep_unit pad pug pdg gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln vddq vss units=1
* place the pull-up fingers at vddq
xcp0 up1 vctlp vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={4*units}
xcp1 up1 gp0 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={units}
xcp2 up1 gp1 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={2*units}
xcp3 up1 gp2 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={4*units}
xcp4 up1 gp3 vddq vddq sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.35 ad=0.3335 as=0.3335 pd=2.88 ps=2.88 m={8*units}
xsp up2 pug up1 vddq sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={4*units}
cw_up1 up1 vss {8.9*units*1f}
cw_up2 up2 vss {5.4*units*1f}
* add the ballasts at the pad
xrp up2 pad vss sky130_fd_pr__res_high_po w=1 l=3.3 m={units}
xrn pad dn2 vss sky130_fd_pr__res_high_po w=1 l=3.45 m={units}
* place the pull-down fingers at ground
xsn dn2 pdg dn1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 m={4*units}
xcn0 dn1 vctln vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={5*units}
xcn1 dn1 gn0 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={units}
xcn2 dn1 gn1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={2*units}
xcn3 dn1 gn2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={4*units}
xcn4 dn1 gn3 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={8*units}
xcn5 dn1 gn4 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m={16*units}
cw_dn1 dn1 vss {19.7*units*1f}
cw_dn2 dn2 vss {4.5*units*1f}
.ends zqrep_unit

* pull-up finger gate, as txctl_zpsw
.subckt zqrep_zpsw z vctlp g vddq vdd vss
xb z z_b vdd vss zqrep_inv wn=0.5 wp=1
xt z_b z_t vdd vss zqrep_inv wn=0.5 wp=1
xn vctlp z_t g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vctlp z_b g vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff g z_t vddq vddq sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zqrep_zpsw

* pull-down finger gate, as txctl_znsw
.subckt zqrep_znsw z vctln g vdd vss
xb z z_b vdd vss zqrep_inv wn=0.5 wp=1
xt z_b z_t vdd vss zqrep_inv wn=0.5 wp=1
xn vctln z_t g vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp vctln z_b g vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff g z_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends zqrep_znsw

.subckt zqrep_inv a y vdd vss wn=0.5 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends zqrep_inv

.subckt zqrep_nor2 a b y vdd vss wn=0.5 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp1 p1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xp2 y b p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends zqrep_nor2
