* NIARA phase detector

* The clip point is ten stage delays after the first edge: the chain starts one reset delay
* late, which the tracking pulse also carries. Six stage delays make one VCO period.
.subckt pfd ref fb vctrl vbn b0 b1 b2 b3 up dn up_trk dn_trk clip near vdd vss

* detector and window
Xcore ref fb up dn vdd vss pfd_core
Xwin up dn ch10_p ch2_p ch0_p ch0_n up_trk dn_trk clip near vdd vss pfd_window

* replica chain
Xs1 ch0_p ch0_n ch1_p ch1_n vctrl vbn vdd vss ring_stage
Xs2 ch1_p ch1_n ch2_p ch2_n vctrl vbn vdd vss ring_stage
Xs3 ch2_p ch2_n ch3_p ch3_n vctrl vbn vdd vss ring_stage
Xs4 ch3_p ch3_n ch4_p ch4_n vctrl vbn vdd vss ring_stage
Xs5 ch4_p ch4_n ch5_p ch5_n vctrl vbn vdd vss ring_stage
Xs6 ch5_p ch5_n ch6_p ch6_n vctrl vbn vdd vss ring_stage
Xs7 ch6_p ch6_n ch7_p ch7_n vctrl vbn vdd vss ring_stage
Xs8 ch7_p ch7_n ch8_p ch8_n vctrl vbn vdd vss ring_stage
Xs9 ch8_p ch8_n ch9_p ch9_n vctrl vbn vdd vss ring_stage
Xs10 ch9_p ch9_n ch10_p ch10_n vctrl vbn vdd vss ring_stage

* One more stage loads the last as the next ring stage would. Its outputs go nowhere.
Xload ch10_p ch10_n load_p load_n vctrl vbn vdd vss ring_stage

* band capacitors on every stage
Xb1 ch1_p ch1_n b0 b1 b2 b3 vdd vss band_bank
Xb2 ch2_p ch2_n b0 b1 b2 b3 vdd vss band_bank
Xb3 ch3_p ch3_n b0 b1 b2 b3 vdd vss band_bank
Xb4 ch4_p ch4_n b0 b1 b2 b3 vdd vss band_bank
Xb5 ch5_p ch5_n b0 b1 b2 b3 vdd vss band_bank
Xb6 ch6_p ch6_n b0 b1 b2 b3 vdd vss band_bank
Xb7 ch7_p ch7_n b0 b1 b2 b3 vdd vss band_bank
Xb8 ch8_p ch8_n b0 b1 b2 b3 vdd vss band_bank
Xb9 ch9_p ch9_n b0 b1 b2 b3 vdd vss band_bank
Xb10 ch10_p ch10_n b0 b1 b2 b3 vdd vss band_bank

.ends pfd
