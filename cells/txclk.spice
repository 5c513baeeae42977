* txclk clock receivers and reset retimer
.subckt txclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd vss

* receive data clock pair
* 1.2/2.7 sets the switching point that gives the least duty-cycle error over the corners
xrck0 ck0 nck0 vdd vss txclk_inv wn=1.2 wp=2.7
xrck180 ck180 nck180 vdd vss txclk_inv wn=1.2 wp=2.7
* 5/10 for ser8, the txout mux clock and wire, about 90 fF
xdck nck0 ck vdd vss txclk_inv wn=5 wp=10
xdckb nck180 ckb vdd vss txclk_inv wn=5 wp=10

* receive strobe clock pair
* 0.9/2.02 and 3.4/6.8 give the delay of the data pair under the lighter strobe load
xrck90 ck90 nck90 vdd vss txclk_inv wn=0.9 wp=2.02
xrck270 ck270 nck270 vdd vss txclk_inv wn=0.9 wp=2.02
xdcq nck90 cq vdd vss txclk_inv wn=3.4 wp=6.8
xdcqb nck270 cqb vdd vss txclk_inv wn=3.4 wp=6.8

* couple complementary nodes
* Weak back-to-back inverters make each pair cross at one instant, which averages the
* rise and fall delays of the two chains and removes most of their duty-cycle error.
xkck nck0 nck180 vdd vss txclk_inv wn=0.42 wp=0.84
xkckb nck180 nck0 vdd vss txclk_inv wn=0.42 wp=0.84
xkcq nck90 nck270 vdd vss txclk_inv wn=0.42 wp=0.84
xkcqb nck270 nck90 vdd vss txclk_inv wn=0.42 wp=0.84

* retime reset release on falling ck
* rstn sets both flops at once, so rst asserts without a clock. The release passes two
* falling edges of ck, which keeps running while ser8 holds its dividers, and reaches the
* dividers a full period later on the edge they clock on. Launched on rising ck, rst took
* 530 ps at ss_cold and landed 25 ps after the dividers' edge.
xrset rstn set vdd vss txclk_inv
xrsetb set setb vdd vss txclk_inv
xsync1 vss sync1 ckb ck set setb vdd vss txclk_dffs
xsync2 sync1 sync2 ckb ck set setb vdd vss txclk_dffs

* drive reset along the spine
* 1/2 then 8/16 for sixteen ser8 reset inputs and about 250 fF of spine
xrdrive1 sync2 nrst vdd vss txclk_inv wn=1 wp=2
xrdrive2 nrst rst vdd vss txclk_inv wn=8 wp=16

* estimate wires
cw_ck0 ck0 vss 5f
cw_ck90 ck90 vss 5f
cw_ck180 ck180 vss 5f
cw_ck270 ck270 vss 5f
cw_ck ck vss 15f
cw_ckb ckb vss 15f
cw_cq cq vss 20f
cw_cqb cqb vss 20f
cw_rstn rstn vss 5f
cw_sync sync1 vss 2f
.ends txclk

* flop on rising c with set to one
.subckt txclk_dffs d q c cb st stb vdd vss
xin d m cb c vdd vss txclk_tg
xmaster m st mb vdd vss txclk_nor2
xmhold mb m c cb vdd vss txclk_tinv
xpass mb s c cb vdd vss txclk_tg
xslave s stb q vdd vss txclk_nand2
xshold q s cb c vdd vss txclk_tinv
.ends txclk_dffs

* transmission gate on while c is high
.subckt txclk_tg a b c cb vdd vss
xn a c b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp a cb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends txclk_tg

* clocked inverter driving while en is high
.subckt txclk_tinv a y en enb vdd vss
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp2 y enb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y en z vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn1 z a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends txclk_tinv

.subckt txclk_nand2 a b y vdd vss
xn1 y a x vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xn2 x b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xp2 y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends txclk_nand2

.subckt txclk_nor2 a b y vdd vss
xn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xn2 y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp1 x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xp2 y b x vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends txclk_nor2

.subckt txclk_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txclk_inv
