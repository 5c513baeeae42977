* rxref reference ladder
.subckt rxref vsel0 vsel1 vsel2 vsel3 vsel4 trim00 trim01 trim02 trim03 trim04 trim10 trim11 trim12 trim13 trim14 vref vr0 vr1 vdd vss

* invert the codes
xbvsel0 vsel0 vsel0_n vdd vss rxref_inv
xbvsel1 vsel1 vsel1_n vdd vss rxref_inv
xbvsel2 vsel2 vsel2_n vdd vss rxref_inv
xbvsel3 vsel3 vsel3_n vdd vss rxref_inv
xbvsel4 vsel4 vsel4_n vdd vss rxref_inv
xbtrim00 trim00 trim00_n vdd vss rxref_inv
xbtrim01 trim01 trim01_n vdd vss rxref_inv
xbtrim02 trim02 trim02_n vdd vss rxref_inv
xbtrim03 trim03 trim03_n vdd vss rxref_inv
xbtrim04 trim04 trim04_n vdd vss rxref_inv
xbtrim10 trim10 trim10_n vdd vss rxref_inv
xbtrim11 trim11 trim11_n vdd vss rxref_inv
xbtrim12 trim12 trim12_n vdd vss rxref_inv
xbtrim13 trim13 trim13_n vdd vss rxref_inv
xbtrim14 trim14 trim14_n vdd vss rxref_inv

* divide the supply into 128 units
* 2.85 x 2.25 high-poly unit near 400 ohm, 51 k in all for about 35 uA
xrc1 vss c1 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc2 c1 c2 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc3 c2 c3 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc4 c3 c4 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc5 c4 c5 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc6 c5 c6 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc7 c6 c7 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc8 c7 c8 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc9 c8 c9 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc10 c9 c10 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc11 c10 c11 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc12 c11 c12 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc13 c12 c13 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc14 c13 c14 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc15 c14 c15 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc16 c15 c16 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc17 c16 c17 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc18 c17 c18 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc19 c18 c19 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc20 c19 c20 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc21 c20 c21 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc22 c21 c22 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc23 c22 c23 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc24 c23 c24 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc25 c24 c25 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc26 c25 c26 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc27 c26 c27 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc28 c27 c28 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc29 c28 c29 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc30 c29 c30 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc31 c30 c31 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc32 c31 c32 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc33 c32 c33 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc34 c33 c34 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc35 c34 c35 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc36 c35 c36 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc37 c36 c37 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc38 c37 c38 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc39 c38 c39 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc40 c39 c40 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc41 c40 c41 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc42 c41 c42 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc43 c42 c43 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc44 c43 c44 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc45 c44 c45 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc46 c45 c46 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc47 c46 c47 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc48 c47 c48 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc49 c48 c49 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc50 c49 c50 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc51 c50 c51 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc52 c51 c52 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc53 c52 c53 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc54 c53 c54 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc55 c54 c55 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc56 c55 c56 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc57 c56 c57 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc58 c57 c58 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc59 c58 c59 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc60 c59 c60 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc61 c60 c61 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc62 c61 c62 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc63 c62 c63 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc64 c63 c64 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc65 c64 c65 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc66 c65 c66 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc67 c66 c67 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc68 c67 c68 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc69 c68 c69 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc70 c69 c70 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc71 c70 c71 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc72 c71 c72 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc73 c72 c73 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc74 c73 c74 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc75 c74 c75 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc76 c75 c76 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc77 c76 c77 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc78 c77 c78 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc79 c78 c79 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc80 c79 c80 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc81 c80 c81 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc82 c81 c82 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc83 c82 c83 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc84 c83 c84 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc85 c84 c85 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc86 c85 c86 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc87 c86 c87 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc88 c87 c88 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc89 c88 c89 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc90 c89 c90 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc91 c90 c91 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc92 c91 c92 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc93 c92 c93 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc94 c93 c94 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc95 c94 c95 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc96 c95 c96 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc97 c96 c97 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc98 c97 c98 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc99 c98 c99 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc100 c99 c100 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc101 c100 c101 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc102 c101 c102 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc103 c102 c103 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc104 c103 c104 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc105 c104 c105 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc106 c105 c106 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc107 c106 c107 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc108 c107 c108 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc109 c108 c109 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc110 c109 c110 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc111 c110 c111 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc112 c111 c112 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc113 c112 c113 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc114 c113 c114 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc115 c114 c115 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc116 c115 c116 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc117 c116 c117 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc118 c117 c118 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc119 c118 c119 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc120 c119 c120 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc121 c120 c121 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc122 c121 c122 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc123 c122 c123 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc124 c123 c124 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc125 c124 c125 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc126 c125 c126 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc127 c126 c127 vss sky130_fd_pr__res_high_po w=2.85 l=2.25
xrc128 c127 vdd vss sky130_fd_pr__res_high_po w=2.85 l=2.25

* span taps k-3 to k+3 with the fine string
* 32 high-poly segments near 6 k, about 80 times the window they span, so the coarse taps barely move
* vref is the centre tap, which equals coarse tap k because both trees carry the same current.
xrf1 wlo f1 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf9 f8 f9 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf10 f9 f10 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf11 f10 f11 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf12 f11 f12 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf13 f12 f13 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf14 f13 f14 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf15 f14 f15 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf16 f15 vref vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf17 vref f17 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf18 f17 f18 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf19 f18 f19 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf20 f19 f20 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf21 f20 f21 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf22 f21 f22 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf23 f22 f23 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf24 f23 f24 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf25 f24 f25 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf26 f25 f26 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf27 f26 f27 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf28 f27 f28 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf29 f28 f29 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf30 f29 f30 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf31 f30 f31 vss sky130_fd_pr__res_high_po w=0.69 l=12.8
xrf32 f31 whi vss sky130_fd_pr__res_high_po w=0.69 l=12.8
cw_wlo wlo vss 5f
cw_whi whi vss 5f

* pick the window ends
xmlo c9 c10 c11 c12 c13 c14 c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 vsel0 vsel1 vsel2 vsel3 vsel4 vsel0_n vsel1_n vsel2_n vsel3_n vsel4_n wlo vss rxref_mux wsw=2
xmhi c15 c16 c17 c18 c19 c20 c21 c22 c23 c24 c25 c26 c27 c28 c29 c30 c31 c32 c33 c34 c35 c36 c37 c38 c39 c40 c41 c42 c43 c44 c45 c46 vsel0 vsel1 vsel2 vsel3 vsel4 vsel0_n vsel1_n vsel2_n vsel3_n vsel4_n whi vss rxref_mux wsw=2

* pick the trims
xmtr0 wlo f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vref f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 trim00 trim01 trim02 trim03 trim04 trim00_n trim01_n trim02_n trim03_n trim04_n vr0 vss rxref_mux wsw=1
xmtr1 wlo f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 vref f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 trim10 trim11 trim12 trim13 trim14 trim10_n trim11_n trim12_n trim13_n trim14_n vr1 vss rxref_mux wsw=1

* hold the outputs
* 5 pF each holds the latch kickback to about 5 mV peak to peak on the fine string's 50 k source.
xcvref vref vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cw_vref vref vss 10f
xcvr0 vr0 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cw_vr0 vr0 vss 10f
xcvr1 vr1 vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
cw_vr1 vr1 vss 10f

.ends rxref

* invert
.subckt rxref_inv a y vdd vss
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends rxref_inv

* select 1 of 32, bit 0 at the leaves
* Every tap lies below 0.7 V, where a PMOS half would hardly conduct, so the tree
* uses NMOS switches alone and keeps the cell small enough to simulate quickly.
.subckt rxref_mux i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 i10 i11 i12 i13 i14 i15 i16 i17 i18 i19 i20 i21 i22 i23 i24 i25 i26 i27 i28 i29 i30 i31 s0 s1 s2 s3 s4 n0 n1 n2 n3 n4 o vss wsw=1
xm0_0 i0 n0 x1_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_1 i1 s0 x1_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_2 i2 n0 x1_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_3 i3 s0 x1_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_4 i4 n0 x1_2 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_5 i5 s0 x1_2 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_6 i6 n0 x1_3 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_7 i7 s0 x1_3 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_8 i8 n0 x1_4 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_9 i9 s0 x1_4 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_10 i10 n0 x1_5 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_11 i11 s0 x1_5 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_12 i12 n0 x1_6 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_13 i13 s0 x1_6 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_14 i14 n0 x1_7 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_15 i15 s0 x1_7 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_16 i16 n0 x1_8 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_17 i17 s0 x1_8 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_18 i18 n0 x1_9 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_19 i19 s0 x1_9 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_20 i20 n0 x1_10 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_21 i21 s0 x1_10 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_22 i22 n0 x1_11 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_23 i23 s0 x1_11 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_24 i24 n0 x1_12 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_25 i25 s0 x1_12 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_26 i26 n0 x1_13 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_27 i27 s0 x1_13 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_28 i28 n0 x1_14 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_29 i29 s0 x1_14 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_30 i30 n0 x1_15 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm0_31 i31 s0 x1_15 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_0 x1_0 n1 x2_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_1 x1_1 s1 x2_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_2 x1_2 n1 x2_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_3 x1_3 s1 x2_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_4 x1_4 n1 x2_2 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_5 x1_5 s1 x2_2 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_6 x1_6 n1 x2_3 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_7 x1_7 s1 x2_3 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_8 x1_8 n1 x2_4 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_9 x1_9 s1 x2_4 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_10 x1_10 n1 x2_5 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_11 x1_11 s1 x2_5 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_12 x1_12 n1 x2_6 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_13 x1_13 s1 x2_6 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_14 x1_14 n1 x2_7 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm1_15 x1_15 s1 x2_7 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_0 x2_0 n2 x3_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_1 x2_1 s2 x3_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_2 x2_2 n2 x3_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_3 x2_3 s2 x3_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_4 x2_4 n2 x3_2 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_5 x2_5 s2 x3_2 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_6 x2_6 n2 x3_3 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm2_7 x2_7 s2 x3_3 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm3_0 x3_0 n3 x4_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm3_1 x3_1 s3 x4_0 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm3_2 x3_2 n3 x4_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm3_3 x3_3 s3 x4_1 vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm4_0 x4_0 n4 o vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
xm4_1 x4_1 s4 o vss sky130_fd_pr__nfet_01v8 w={wsw} l=0.15 ad={0.29*wsw} as={0.29*wsw} pd={2*wsw+0.58} ps={2*wsw+0.58}
.ends rxref_mux
