* strobe path
.subckt strobe_tx cq cqb zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 vctlp vctln padt padc vddq vdd vss

* true and complement transmitters
* Data inputs are tied so that each mux toggles every half period, and the post
* inputs hold the inverted level of the previous half, as ser8 sends them, so that the
* unused tap path stays quiet.
xtruectl vss vss vss vss zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 vdd vss vctlp vctln
+ true_tap0_t true_tap0_b true_tap1_t true_tap1_b true_tap2_t true_tap2_b true_tap3_t true_tap3_b
+ true_oe_t true_hz true_gp0 true_gp1 true_gp2 true_gp3 true_gn0 true_gn1 true_gn2 true_gn3 true_gn4 vddq vdd vss txctl
xtrue vdd vss vdd vss cq cqb
+ true_tap0_t true_tap0_b true_tap1_t true_tap1_b true_tap2_t true_tap2_b true_tap3_t true_tap3_b
+ true_oe_t true_hz true_gp0 true_gp1 true_gp2 true_gp3 vctlp true_gn0 true_gn1 true_gn2 true_gn3 true_gn4 vctln padt vddq vdd vss txout
xcompctl vss vss vss vss zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 vdd vss vctlp vctln
+ comp_tap0_t comp_tap0_b comp_tap1_t comp_tap1_b comp_tap2_t comp_tap2_b comp_tap3_t comp_tap3_b
+ comp_oe_t comp_hz comp_gp0 comp_gp1 comp_gp2 comp_gp3 comp_gn0 comp_gn1 comp_gn2 comp_gn3 comp_gn4 vddq vdd vss txctl
xcomp vss vdd vss vdd cq cqb
+ comp_tap0_t comp_tap0_b comp_tap1_t comp_tap1_b comp_tap2_t comp_tap2_b comp_tap3_t comp_tap3_b
+ comp_oe_t comp_hz comp_gp0 comp_gp1 comp_gp2 comp_gp3 vctlp comp_gn0 comp_gn1 comp_gn2 comp_gn3 comp_gn4 vctln padc vddq vdd vss txout
xpadt padt rxt vdd vss pad
xpadc padc rxc vdd vss pad
cw_outt padt vss 15f
cw_outc padc vss 15f
cw_vctlp vctlp vss 10f
cw_vctln vctln vss 10f
.ends strobe_tx

.subckt strobe_rx padt padc dqs vddl vdd vss

* pads and receiver amplifier
xpadt padt coret vdd vss pad
xpadc padc corec vdd vss pad
xamp coret corec dqs vdd vss dqsamp
cw_coret coret vss 25f
cw_corec corec vss 25f

* fifteen other slices' delay lines as load
* Each spare line keeps its input buffer and first stage, which set its load on
* dqs. They run from their own supply (vddl) because their energy belongs to the
* other fifteen slices of the byte lane.
xload1 dqs vddl vss strobe_spare
xload2 dqs vddl vss strobe_spare
xload3 dqs vddl vss strobe_spare
xload4 dqs vddl vss strobe_spare
xload5 dqs vddl vss strobe_spare
xload6 dqs vddl vss strobe_spare
xload7 dqs vddl vss strobe_spare
xload8 dqs vddl vss strobe_spare
xload9 dqs vddl vss strobe_spare
xload10 dqs vddl vss strobe_spare
xload11 dqs vddl vss strobe_spare
xload12 dqs vddl vss strobe_spare
xload13 dqs vddl vss strobe_spare
xload14 dqs vddl vss strobe_spare
xload15 dqs vddl vss strobe_spare
.ends strobe_rx

.subckt strobe_spare dqs vdd vss
xin dqs a0 vdd vss dqsdly_input
xs0 a0 a1 vdd vss vdd vss vdd vss dqsdly_stage
.ends strobe_spare
