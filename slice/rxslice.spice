* receiving slice
.subckt rxslice pad dqs dly0 dly1 dly2 dly3 dly4 dly5 rrst cal
+ vsel0 vsel1 vsel2 vsel3 vsel4 trim00 trim01 trim02 trim03 trim04
+ trim10 trim11 trim12 trim13 trim14 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4
+ oe odt vctlp vctln rq0 rq1 rq2 rq3 rck vref vddq vdd vss

* pad and termination
xpad pad rx vdd vss pad
xodtctl vss vss vss vss zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 oe odt vctlp vctln
+ tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 gn4 vddq vdd vss txctl
xodt vss vss vss vss vss vdd tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz
+ gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout

* reference and strobe delay
xref vsel0 vsel1 vsel2 vsel3 vsel4 trim00 trim01 trim02 trim03 trim04
+ trim10 trim11 trim12 trim13 trim14 vref vr0 vr1 vdd vss rxref
xdly dqs dly0 dly1 dly2 dly3 dly4 dly5 ckr ckf vdd vss dqsdly

* samplers on both strobe edges
xsr rx vr0 vref cal ckr q0 vdd vss slicer
xsf rx vr1 vref cal ckf q1 vdd vss slicer

* demultiplexer
xdmx q0 q1 ckr ckf rrst rq0 rq1 rq2 rq3 rck vdd vss demux

* routing between blocks
cw_out pad vss 15f
cw_rx rx vss 10f
cw_vctlp vctlp vss 10f
cw_vctln vctln vss 10f
cw_vref vref vss 10f
cw_vr0 vr0 vss 10f
cw_vr1 vr1 vss 10f
cw_q0 q0 vss 4f
cw_q1 q1 vss 4f
.ends rxslice
