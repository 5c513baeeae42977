* ser8 serialiser
.subckt ser8 d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst ev od evp odp ck250 vdd vss

* take reset as retimed
* rst comes from the retimer in txclk, launched on falling ck, and is a full-period path to the
* dividers' falling edge. A synchroniser here would let each slice pick its own edge.
xrstb rst rstb vdd vss ser8_inv

* divide ck by 2 and 4
xdiv2 halfb half ckb ck rst rstb vdd vss ser8_dffr
xhalfb half halfb vdd vss ser8_inv
xdiv4 quarternext quarter ckb ck rst rstb vdd vss ser8_dffr
xquarterb quarter quarterb vdd vss ser8_inv
xtoggle quarter quarterb half halfb quarternext vdd vss ser8_mux

* decode load cycle
xloadb half quarter loadb vdd vss ser8_nand2
* 0.84/1.68 for the selects of six muxes
xload loadb load vdd vss ser8_inv wn=0.84 wp=1.68

* buffer 250 MHz clock
xclk250n quarter clk250n vdd vss ser8_inv
* 1.5/3 for the logic pin and eight capture flops
xclk250 clk250n ck250 vdd vss ser8_inv wn=1.5 wp=3

* capture d words
xcap0 d0 cap0 ck250 vdd vss ser8_dfflocal
xcap1 d1 cap1 ck250 vdd vss ser8_dfflocal
xcap2 d2 cap2 ck250 vdd vss ser8_dfflocal
xcap3 d3 cap3 ck250 vdd vss ser8_dfflocal
xcap4 d4 cap4 ck250 vdd vss ser8_dfflocal
xcap5 d5 cap5 ck250 vdd vss ser8_dfflocal
xcap6 d6 cap6 ck250 vdd vss ser8_dfflocal
xcap7 d7 cap7 ck250 vdd vss ser8_dfflocal

* shift even bits
* The word loads two cycles after its capture, midway between two ck250 edges.
xeven2m cap6 cap4 load loadb even2d vdd vss ser8_mux
xeven2 even2d even2 ckb ck vdd vss ser8_dff
xeven1m even2 cap2 load loadb even1d vdd vss ser8_mux
xeven1 even1d even1 ckb ck vdd vss ser8_dff
xeven0m even1 cap0 load loadb even0d vdd vss ser8_mux
xeven0 even0d evenq ckb ck vdd vss ser8_dff

* shift odd bits
xodd2m cap7 cap5 load loadb odd2d vdd vss ser8_mux
xodd2 odd2d odd2 ckb ck vdd vss ser8_dff
xodd1m odd2 cap3 load loadb odd1d vdd vss ser8_mux
xodd1 odd1d odd1 ckb ck vdd vss ser8_dff
xodd0m odd1 cap1 load loadb odd0d vdd vss ser8_mux
xodd0 odd0d odd0 ckb ck vdd vss ser8_dff

* launch every stream on rising ck
* The post streams leave inverted, so that txout passes all four through the same
* retimer and mux. odp is the complement of ev, and evp the inverted odd bit before od.
xevenr evenq evr ev odp ck ckb vdd vss ser8_dffpair
xoddr odd0 oddq od ck ckb vdd vss ser8_dffout
xevenp oddq evpq evp ck ckb vdd vss ser8_dffinv

* estimate wires
cw_ck ck vss 10f
cw_ckb ckb vss 10f
cw_ck250 ck250 vss 10f
cw_load load vss 5f
cw_loadb loadb vss 5f
cw_rst rst vss 10f
cw_ev ev vss 10f
cw_od od vss 10f
cw_evp evp vss 10f
cw_odp odp vss 10f
cw_d0 d0 vss 5f
cw_d1 d1 vss 5f
cw_d2 d2 vss 5f
cw_d3 d3 vss 5f
cw_d4 d4 vss 5f
cw_d5 d5 vss 5f
cw_d6 d6 vss 5f
cw_d7 d7 vss 5f
.ends ser8

* flop on rising c
.subckt ser8_dff d q c cb vdd vss
xin d m cb c vdd vss ser8_tg
xmaster m mb vdd vss ser8_inv
xmhold mb m c cb vdd vss ser8_tinv
xpass mb s c cb vdd vss ser8_tg
* 0.64/1.26 for the next mux and flop
xslave s q vdd vss ser8_inv wn=0.64 wp=1.26
xshold q s cb c vdd vss ser8_tinv
.ends ser8_dff

* flop with local clock phases
* Each capture flop makes its own clock pair from ck250, which keeps the two phases within
* one light inverter of each other. A shared inverter lagged by about 40 ps and let falling
* data through after the edge.
.subckt ser8_dfflocal d q clock vdd vss
xcn clock cn vdd vss ser8_inv
xcp cn cp vdd vss ser8_inv
xin d m cn cp vdd vss ser8_tg
xmaster m mb vdd vss ser8_inv
xmhold mb m cp cn vdd vss ser8_tinv
xpass mb s cp cn vdd vss ser8_tg
xslave s q vdd vss ser8_inv
xshold q s cn cp vdd vss ser8_tinv
.ends ser8_dfflocal

* flop with output driver
.subckt ser8_dffout d q o c cb vdd vss
xin d m cb c vdd vss ser8_tg
xmaster m mb vdd vss ser8_inv
xmhold mb m c cb vdd vss ser8_tinv
xpass mb s c cb vdd vss ser8_tg
xslave s q vdd vss ser8_inv
xshold q s cb c vdd vss ser8_tinv
* 1/2 from the storage node for the txout retimer input and its wire
xdrive s o vdd vss ser8_inv wn=1 wp=2
.ends ser8_dffout

* flop with true and complement drivers
.subckt ser8_dffpair d q o ob c cb vdd vss
xin d m cb c vdd vss ser8_tg
xmaster m mb vdd vss ser8_inv
xmhold mb m c cb vdd vss ser8_tinv
xpass mb s c cb vdd vss ser8_tg
* 0.84/1.68 for the complement's driver
xslave s q vdd vss ser8_inv wn=0.84 wp=1.68
xshold q s cb c vdd vss ser8_tinv
xdrive s o vdd vss ser8_inv wn=1 wp=2
xdriveb q ob vdd vss ser8_inv wn=1 wp=2
.ends ser8_dffpair

* flop with inverted output driver
.subckt ser8_dffinv d q ob c cb vdd vss
xin d m cb c vdd vss ser8_tg
xmaster m mb vdd vss ser8_inv
xmhold mb m c cb vdd vss ser8_tinv
xpass mb s c cb vdd vss ser8_tg
xslave s q vdd vss ser8_inv wn=0.84 wp=1.68
xshold q s cb c vdd vss ser8_tinv
xdriveb q ob vdd vss ser8_inv wn=1 wp=2
.ends ser8_dffinv

* flop with reset to zero
.subckt ser8_dffr d q c cb r rb vdd vss
xin d m cb c vdd vss ser8_tg
xmaster m rb mb vdd vss ser8_nand2
xmhold mb m c cb vdd vss ser8_tinv
xpass mb s c cb vdd vss ser8_tg
xslave s r q vdd vss ser8_nor2
xshold q s cb c vdd vss ser8_tinv
.ends ser8_dffr

* mux passing a1 while s is high
.subckt ser8_mux a0 a1 s sb y vdd vss
xpass0 a0 y sb s vdd vss ser8_tg
xpass1 a1 y s sb vdd vss ser8_tg
.ends ser8_mux

* transmission gate on while c is high
.subckt ser8_tg a b c cb vdd vss
xn a c b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a cb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ser8_tg

* clocked inverter driving while en is high
.subckt ser8_tinv a y en enb vdd vss
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends ser8_tinv

.subckt ser8_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends ser8_inv

.subckt ser8_nand2 a b y vdd vss
xn1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends ser8_nand2

.subckt ser8_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends ser8_nor2
