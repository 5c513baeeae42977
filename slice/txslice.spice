* transmitting slice
.subckt txslice d0 d1 d2 d3 d4 d5 d6 d7 ck0 ck90 ck180 ck270 rstn
+ tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4
+ zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5
+ oe odt pad cq cqb ck250 vctlp vctln vddq vdd vss

* clock receivers
xclk ck0 ck90 ck180 ck270 rstn ck ckb cq cqb rst vdd vss txclk

* serialiser
xser d0 d1 d2 d3 d4 d5 d6 d7 ck ckb rst ev od evp odp ck250 vdd vss ser8

* impedance control voltages
* One DAC pair serves every driver and termination of the byte lane, because they
* share one calibration.
xdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd vss zqdac

* output stage and pad
xctl tap0 tap1 tap2 tap3 zcu0 zcu1 zcu2 zcu3 zcd0 zcd1 zcd2 zcd3 zcd4 oe odt vctlp vctln
+ tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz gp0 gp1 gp2 gp3 gn0 gn1 gn2 gn3 gn4 vddq vdd vss txctl
xdrv ev od evp odp ck ckb tap0_t tap0_b tap1_t tap1_b tap2_t tap2_b tap3_t tap3_b oe_t hz
+ gp0 gp1 gp2 gp3 vctlp gn0 gn1 gn2 gn3 gn4 vctln pad vddq vdd vss txout
* No receiver sits on the transmitting slice's pad, so the pad cell's receiver side is open.
xpad pad rx vdd vss pad

* routing between blocks
cw_ev ev vss 4f
cw_od od vss 4f
cw_evp evp vss 4f
cw_odp odp vss 4f
cw_ck ck vss 8f
cw_rst rst vss 4f
cw_ckb ckb vss 8f
cw_vctlp vctlp vss 10f
cw_vctln vctln vss 10f
cw_out pad vss 15f
.ends txslice
