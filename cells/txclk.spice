* txclk clock receivers
.subckt txclk ck0 ck90 ck180 ck270 ck ckb cq cqb vdd vss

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

* estimate wires
cw_ck0 ck0 vss 5f
cw_ck90 ck90 vss 5f
cw_ck180 ck180 vss 5f
cw_ck270 ck270 vss 5f
cw_ck ck vss 15f
cw_ckb ckb vss 15f
cw_cq cq vss 20f
cw_cqb cqb vss 20f
.ends txclk

.subckt txclk_inv a y vdd vss wn=0.42 wp=0.84
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends txclk_inv
