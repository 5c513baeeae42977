* zqdac impedance control DACs
.subckt zqdac zpu0 zpu1 zpu2 zpu3 zpu4 zpu5 zpd0 zpd1 zpd2 zpd3 zpd4 zpd5 vctlp vctln vdd vss

* buffer the code bits
xzpub0 zpu0 zpu0_b vdd vss zqdac_inv
xzput0 zpu0_b zpu0_t vdd vss zqdac_inv
xzpub1 zpu1 zpu1_b vdd vss zqdac_inv
xzput1 zpu1_b zpu1_t vdd vss zqdac_inv
xzpub2 zpu2 zpu2_b vdd vss zqdac_inv
xzput2 zpu2_b zpu2_t vdd vss zqdac_inv
xzpub3 zpu3 zpu3_b vdd vss zqdac_inv
xzput3 zpu3_b zpu3_t vdd vss zqdac_inv
xzpub4 zpu4 zpu4_b vdd vss zqdac_inv
xzput4 zpu4_b zpu4_t vdd vss zqdac_inv
xzpub5 zpu5 zpu5_b vdd vss zqdac_inv
xzput5 zpu5_b zpu5_t vdd vss zqdac_inv
xzpdb0 zpd0 zpd0_b vdd vss zqdac_inv
xzpdt0 zpd0_b zpd0_t vdd vss zqdac_inv
xzpdb1 zpd1 zpd1_b vdd vss zqdac_inv
xzpdt1 zpd1_b zpd1_t vdd vss zqdac_inv
xzpdb2 zpd2 zpd2_b vdd vss zqdac_inv
xzpdt2 zpd2_b zpd2_t vdd vss zqdac_inv
xzpdb3 zpd3 zpd3_b vdd vss zqdac_inv
xzpdt3 zpd3_b zpd3_t vdd vss zqdac_inv
xzpdb4 zpd4 zpd4_b vdd vss zqdac_inv
xzpdt4 zpd4_b zpd4_t vdd vss zqdac_inv
xzpdb5 zpd5 zpd5_b vdd vss zqdac_inv
xzpdt5 zpd5_b zpd5_t vdd vss zqdac_inv

* divide for vctlp, code 63 at ground
* The top resistor puts code 0 at 0.28 vdd. It is the same poly and width as a
* segment, which keeps the ratio over the corners.
* 63 segments of about 1.45 k, about 5 uA at tt
xrtopp vdd tp0 vss sky130_fd_pr__res_high_po w=0.69 l=505
xrp0 tp0 tp1 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp1 tp1 tp2 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp2 tp2 tp3 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp3 tp3 tp4 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp4 tp4 tp5 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp5 tp5 tp6 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp6 tp6 tp7 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp7 tp7 tp8 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp8 tp8 tp9 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp9 tp9 tp10 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp10 tp10 tp11 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp11 tp11 tp12 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp12 tp12 tp13 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp13 tp13 tp14 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp14 tp14 tp15 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp15 tp15 tp16 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp16 tp16 tp17 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp17 tp17 tp18 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp18 tp18 tp19 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp19 tp19 tp20 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp20 tp20 tp21 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp21 tp21 tp22 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp22 tp22 tp23 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp23 tp23 tp24 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp24 tp24 tp25 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp25 tp25 tp26 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp26 tp26 tp27 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp27 tp27 tp28 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp28 tp28 tp29 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp29 tp29 tp30 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp30 tp30 tp31 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp31 tp31 tp32 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp32 tp32 tp33 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp33 tp33 tp34 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp34 tp34 tp35 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp35 tp35 tp36 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp36 tp36 tp37 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp37 tp37 tp38 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp38 tp38 tp39 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp39 tp39 tp40 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp40 tp40 tp41 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp41 tp41 tp42 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp42 tp42 tp43 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp43 tp43 tp44 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp44 tp44 tp45 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp45 tp45 tp46 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp46 tp46 tp47 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp47 tp47 tp48 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp48 tp48 tp49 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp49 tp49 tp50 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp50 tp50 tp51 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp51 tp51 tp52 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp52 tp52 tp53 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp53 tp53 tp54 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp54 tp54 tp55 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp55 tp55 tp56 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp56 tp56 tp57 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp57 tp57 tp58 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp58 tp58 tp59 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp59 tp59 tp60 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp60 tp60 tp61 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp61 tp61 tp62 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrp62 tp62 vss vss sky130_fd_pr__res_high_po w=0.69 l=2

* divide for vctln, code 63 at vdd
* The bottom resistor puts code 0 at 0.75 vdd.
xrbotn tn0 vss vss sky130_fd_pr__res_high_po w=0.69 l=591
xrn0 tn1 tn0 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn1 tn2 tn1 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn2 tn3 tn2 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn3 tn4 tn3 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn4 tn5 tn4 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn5 tn6 tn5 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn6 tn7 tn6 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn7 tn8 tn7 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn8 tn9 tn8 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn9 tn10 tn9 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn10 tn11 tn10 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn11 tn12 tn11 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn12 tn13 tn12 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn13 tn14 tn13 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn14 tn15 tn14 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn15 tn16 tn15 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn16 tn17 tn16 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn17 tn18 tn17 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn18 tn19 tn18 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn19 tn20 tn19 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn20 tn21 tn20 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn21 tn22 tn21 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn22 tn23 tn22 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn23 tn24 tn23 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn24 tn25 tn24 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn25 tn26 tn25 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn26 tn27 tn26 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn27 tn28 tn27 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn28 tn29 tn28 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn29 tn30 tn29 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn30 tn31 tn30 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn31 tn32 tn31 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn32 tn33 tn32 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn33 tn34 tn33 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn34 tn35 tn34 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn35 tn36 tn35 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn36 tn37 tn36 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn37 tn38 tn37 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn38 tn39 tn38 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn39 tn40 tn39 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn40 tn41 tn40 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn41 tn42 tn41 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn42 tn43 tn42 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn43 tn44 tn43 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn44 tn45 tn44 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn45 tn46 tn45 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn46 tn47 tn46 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn47 tn48 tn47 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn48 tn49 tn48 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn49 tn50 tn49 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn50 tn51 tn50 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn51 tn52 tn51 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn52 tn53 tn52 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn53 tn54 tn53 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn54 tn55 tn54 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn55 tn56 tn55 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn56 tn57 tn56 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn57 tn58 tn57 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn58 tn59 tn58 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn59 tn60 tn59 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn60 tn61 tn60 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn61 tn62 tn61 vss sky130_fd_pr__res_high_po w=0.69 l=2
xrn62 vdd tn62 vss sky130_fd_pr__res_high_po w=0.69 l=2

* select the vctlp tap
xzpug0_0a tp0 zpus0_0 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_0b tp1 zpus0_0 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_1a tp2 zpus0_1 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_1b tp3 zpus0_1 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_2a tp4 zpus0_2 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_2b tp5 zpus0_2 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_3a tp6 zpus0_3 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_3b tp7 zpus0_3 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_4a tp8 zpus0_4 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_4b tp9 zpus0_4 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_5a tp10 zpus0_5 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_5b tp11 zpus0_5 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_6a tp12 zpus0_6 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_6b tp13 zpus0_6 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_7a tp14 zpus0_7 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_7b tp15 zpus0_7 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_8a tp16 zpus0_8 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_8b tp17 zpus0_8 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_9a tp18 zpus0_9 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_9b tp19 zpus0_9 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_10a tp20 zpus0_10 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_10b tp21 zpus0_10 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_11a tp22 zpus0_11 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_11b tp23 zpus0_11 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_12a tp24 zpus0_12 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_12b tp25 zpus0_12 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_13a tp26 zpus0_13 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_13b tp27 zpus0_13 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_14a tp28 zpus0_14 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_14b tp29 zpus0_14 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_15a tp30 zpus0_15 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_15b tp31 zpus0_15 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_16a tp32 zpus0_16 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_16b tp33 zpus0_16 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_17a tp34 zpus0_17 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_17b tp35 zpus0_17 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_18a tp36 zpus0_18 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_18b tp37 zpus0_18 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_19a tp38 zpus0_19 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_19b tp39 zpus0_19 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_20a tp40 zpus0_20 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_20b tp41 zpus0_20 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_21a tp42 zpus0_21 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_21b tp43 zpus0_21 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_22a tp44 zpus0_22 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_22b tp45 zpus0_22 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_23a tp46 zpus0_23 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_23b tp47 zpus0_23 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_24a tp48 zpus0_24 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_24b tp49 zpus0_24 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_25a tp50 zpus0_25 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_25b tp51 zpus0_25 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_26a tp52 zpus0_26 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_26b tp53 zpus0_26 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_27a tp54 zpus0_27 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_27b tp55 zpus0_27 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_28a tp56 zpus0_28 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_28b tp57 zpus0_28 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_29a tp58 zpus0_29 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_29b tp59 zpus0_29 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_30a tp60 zpus0_30 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_30b tp61 zpus0_30 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug0_31a tp62 zpus0_31 zpu0_b zpu0_t vdd vss zqdac_tg
xzpug0_31b vss zpus0_31 zpu0_t zpu0_b vdd vss zqdac_tg
xzpug1_0a zpus0_0 zpus1_0 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_0b zpus0_1 zpus1_0 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_1a zpus0_2 zpus1_1 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_1b zpus0_3 zpus1_1 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_2a zpus0_4 zpus1_2 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_2b zpus0_5 zpus1_2 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_3a zpus0_6 zpus1_3 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_3b zpus0_7 zpus1_3 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_4a zpus0_8 zpus1_4 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_4b zpus0_9 zpus1_4 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_5a zpus0_10 zpus1_5 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_5b zpus0_11 zpus1_5 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_6a zpus0_12 zpus1_6 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_6b zpus0_13 zpus1_6 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_7a zpus0_14 zpus1_7 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_7b zpus0_15 zpus1_7 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_8a zpus0_16 zpus1_8 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_8b zpus0_17 zpus1_8 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_9a zpus0_18 zpus1_9 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_9b zpus0_19 zpus1_9 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_10a zpus0_20 zpus1_10 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_10b zpus0_21 zpus1_10 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_11a zpus0_22 zpus1_11 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_11b zpus0_23 zpus1_11 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_12a zpus0_24 zpus1_12 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_12b zpus0_25 zpus1_12 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_13a zpus0_26 zpus1_13 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_13b zpus0_27 zpus1_13 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_14a zpus0_28 zpus1_14 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_14b zpus0_29 zpus1_14 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug1_15a zpus0_30 zpus1_15 zpu1_b zpu1_t vdd vss zqdac_tg
xzpug1_15b zpus0_31 zpus1_15 zpu1_t zpu1_b vdd vss zqdac_tg
xzpug2_0a zpus1_0 zpus2_0 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_0b zpus1_1 zpus2_0 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_1a zpus1_2 zpus2_1 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_1b zpus1_3 zpus2_1 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_2a zpus1_4 zpus2_2 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_2b zpus1_5 zpus2_2 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_3a zpus1_6 zpus2_3 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_3b zpus1_7 zpus2_3 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_4a zpus1_8 zpus2_4 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_4b zpus1_9 zpus2_4 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_5a zpus1_10 zpus2_5 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_5b zpus1_11 zpus2_5 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_6a zpus1_12 zpus2_6 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_6b zpus1_13 zpus2_6 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug2_7a zpus1_14 zpus2_7 zpu2_b zpu2_t vdd vss zqdac_tg
xzpug2_7b zpus1_15 zpus2_7 zpu2_t zpu2_b vdd vss zqdac_tg
xzpug3_0a zpus2_0 zpus3_0 zpu3_b zpu3_t vdd vss zqdac_tg
xzpug3_0b zpus2_1 zpus3_0 zpu3_t zpu3_b vdd vss zqdac_tg
xzpug3_1a zpus2_2 zpus3_1 zpu3_b zpu3_t vdd vss zqdac_tg
xzpug3_1b zpus2_3 zpus3_1 zpu3_t zpu3_b vdd vss zqdac_tg
xzpug3_2a zpus2_4 zpus3_2 zpu3_b zpu3_t vdd vss zqdac_tg
xzpug3_2b zpus2_5 zpus3_2 zpu3_t zpu3_b vdd vss zqdac_tg
xzpug3_3a zpus2_6 zpus3_3 zpu3_b zpu3_t vdd vss zqdac_tg
xzpug3_3b zpus2_7 zpus3_3 zpu3_t zpu3_b vdd vss zqdac_tg
xzpug4_0a zpus3_0 zpus4_0 zpu4_b zpu4_t vdd vss zqdac_tg
xzpug4_0b zpus3_1 zpus4_0 zpu4_t zpu4_b vdd vss zqdac_tg
xzpug4_1a zpus3_2 zpus4_1 zpu4_b zpu4_t vdd vss zqdac_tg
xzpug4_1b zpus3_3 zpus4_1 zpu4_t zpu4_b vdd vss zqdac_tg
xzpug5_0a zpus4_0 vctlp zpu5_b zpu5_t vdd vss zqdac_tg
xzpug5_0b zpus4_1 vctlp zpu5_t zpu5_b vdd vss zqdac_tg

* select the vctln tap
xzpdg0_0a tn0 zpds0_0 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_0b tn1 zpds0_0 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_1a tn2 zpds0_1 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_1b tn3 zpds0_1 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_2a tn4 zpds0_2 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_2b tn5 zpds0_2 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_3a tn6 zpds0_3 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_3b tn7 zpds0_3 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_4a tn8 zpds0_4 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_4b tn9 zpds0_4 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_5a tn10 zpds0_5 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_5b tn11 zpds0_5 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_6a tn12 zpds0_6 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_6b tn13 zpds0_6 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_7a tn14 zpds0_7 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_7b tn15 zpds0_7 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_8a tn16 zpds0_8 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_8b tn17 zpds0_8 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_9a tn18 zpds0_9 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_9b tn19 zpds0_9 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_10a tn20 zpds0_10 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_10b tn21 zpds0_10 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_11a tn22 zpds0_11 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_11b tn23 zpds0_11 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_12a tn24 zpds0_12 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_12b tn25 zpds0_12 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_13a tn26 zpds0_13 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_13b tn27 zpds0_13 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_14a tn28 zpds0_14 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_14b tn29 zpds0_14 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_15a tn30 zpds0_15 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_15b tn31 zpds0_15 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_16a tn32 zpds0_16 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_16b tn33 zpds0_16 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_17a tn34 zpds0_17 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_17b tn35 zpds0_17 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_18a tn36 zpds0_18 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_18b tn37 zpds0_18 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_19a tn38 zpds0_19 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_19b tn39 zpds0_19 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_20a tn40 zpds0_20 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_20b tn41 zpds0_20 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_21a tn42 zpds0_21 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_21b tn43 zpds0_21 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_22a tn44 zpds0_22 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_22b tn45 zpds0_22 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_23a tn46 zpds0_23 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_23b tn47 zpds0_23 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_24a tn48 zpds0_24 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_24b tn49 zpds0_24 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_25a tn50 zpds0_25 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_25b tn51 zpds0_25 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_26a tn52 zpds0_26 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_26b tn53 zpds0_26 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_27a tn54 zpds0_27 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_27b tn55 zpds0_27 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_28a tn56 zpds0_28 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_28b tn57 zpds0_28 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_29a tn58 zpds0_29 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_29b tn59 zpds0_29 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_30a tn60 zpds0_30 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_30b tn61 zpds0_30 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg0_31a tn62 zpds0_31 zpd0_b zpd0_t vdd vss zqdac_tg
xzpdg0_31b vdd zpds0_31 zpd0_t zpd0_b vdd vss zqdac_tg
xzpdg1_0a zpds0_0 zpds1_0 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_0b zpds0_1 zpds1_0 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_1a zpds0_2 zpds1_1 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_1b zpds0_3 zpds1_1 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_2a zpds0_4 zpds1_2 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_2b zpds0_5 zpds1_2 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_3a zpds0_6 zpds1_3 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_3b zpds0_7 zpds1_3 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_4a zpds0_8 zpds1_4 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_4b zpds0_9 zpds1_4 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_5a zpds0_10 zpds1_5 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_5b zpds0_11 zpds1_5 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_6a zpds0_12 zpds1_6 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_6b zpds0_13 zpds1_6 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_7a zpds0_14 zpds1_7 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_7b zpds0_15 zpds1_7 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_8a zpds0_16 zpds1_8 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_8b zpds0_17 zpds1_8 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_9a zpds0_18 zpds1_9 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_9b zpds0_19 zpds1_9 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_10a zpds0_20 zpds1_10 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_10b zpds0_21 zpds1_10 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_11a zpds0_22 zpds1_11 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_11b zpds0_23 zpds1_11 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_12a zpds0_24 zpds1_12 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_12b zpds0_25 zpds1_12 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_13a zpds0_26 zpds1_13 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_13b zpds0_27 zpds1_13 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_14a zpds0_28 zpds1_14 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_14b zpds0_29 zpds1_14 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg1_15a zpds0_30 zpds1_15 zpd1_b zpd1_t vdd vss zqdac_tg
xzpdg1_15b zpds0_31 zpds1_15 zpd1_t zpd1_b vdd vss zqdac_tg
xzpdg2_0a zpds1_0 zpds2_0 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_0b zpds1_1 zpds2_0 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_1a zpds1_2 zpds2_1 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_1b zpds1_3 zpds2_1 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_2a zpds1_4 zpds2_2 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_2b zpds1_5 zpds2_2 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_3a zpds1_6 zpds2_3 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_3b zpds1_7 zpds2_3 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_4a zpds1_8 zpds2_4 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_4b zpds1_9 zpds2_4 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_5a zpds1_10 zpds2_5 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_5b zpds1_11 zpds2_5 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_6a zpds1_12 zpds2_6 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_6b zpds1_13 zpds2_6 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg2_7a zpds1_14 zpds2_7 zpd2_b zpd2_t vdd vss zqdac_tg
xzpdg2_7b zpds1_15 zpds2_7 zpd2_t zpd2_b vdd vss zqdac_tg
xzpdg3_0a zpds2_0 zpds3_0 zpd3_b zpd3_t vdd vss zqdac_tg
xzpdg3_0b zpds2_1 zpds3_0 zpd3_t zpd3_b vdd vss zqdac_tg
xzpdg3_1a zpds2_2 zpds3_1 zpd3_b zpd3_t vdd vss zqdac_tg
xzpdg3_1b zpds2_3 zpds3_1 zpd3_t zpd3_b vdd vss zqdac_tg
xzpdg3_2a zpds2_4 zpds3_2 zpd3_b zpd3_t vdd vss zqdac_tg
xzpdg3_2b zpds2_5 zpds3_2 zpd3_t zpd3_b vdd vss zqdac_tg
xzpdg3_3a zpds2_6 zpds3_3 zpd3_b zpd3_t vdd vss zqdac_tg
xzpdg3_3b zpds2_7 zpds3_3 zpd3_t zpd3_b vdd vss zqdac_tg
xzpdg4_0a zpds3_0 zpds4_0 zpd4_b zpd4_t vdd vss zqdac_tg
xzpdg4_0b zpds3_1 zpds4_0 zpd4_t zpd4_b vdd vss zqdac_tg
xzpdg4_1a zpds3_2 zpds4_1 zpd4_b zpd4_t vdd vss zqdac_tg
xzpdg4_1b zpds3_3 zpds4_1 zpd4_t zpd4_b vdd vss zqdac_tg
xzpdg5_0a zpds4_0 vctln zpd5_b zpd5_t vdd vss zqdac_tg
xzpdg5_0b zpds4_1 vctln zpd5_t zpd5_b vdd vss zqdac_tg

* hold the outputs
* 1.8 pF each against the kick of the finger gates
xcp vctlp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcn vctln vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
cw_vctlp vctlp vss 20f
cw_vctln vctln vss 20f
.ends zqdac

* transmission gate, on while en is high
.subckt zqdac_tg a y en enb vdd vss
xn a en y vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp a enb y vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zqdac_tg

.subckt zqdac_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends zqdac_inv
